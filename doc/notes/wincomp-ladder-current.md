# Ladder current set by hold settling

The hold mux charges C1 and C2 (31.2 pF) from a ladder tap, so the settling time constant can never be shorter than the Thevenin resistance of the tap times 31.2 pF. A string of about 20 kohm, which is what a 0.2 mW budget for wincomp allows, has about 5 kohm at vmid. By hand this gives about 650 ns to settle a 0.25 V step to 5 mV, which is a whole search trial.

With a 9 kohm string and lvt hold switches the lpf bench gave 459 ns at ss_hot (schematic). Switches of 40/0.15 and 80/0.35 on an 8 kohm string still needed 347 ns at ss_hot, so the string, not the switch, sets the floor.

We use a 7.5 kohm string: 362 ns at ss_hot and 261 ns at tt for 0.25 V steps, and 475 ns at ss_hot for the 1 V step from 0 V. The cost is the string current of 240 uA at 1.8 V. The wincomp bench reads 0.47 mW at tt, 0.36 mW at ss_hot and 0.61 mW at ff_cold (schematic), against the 0.2 mW that the power budget carries for this block.
