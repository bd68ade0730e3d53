# Dummy buffer lost vdum above 0.95 V

The first unity-gain buffer had an nfet_01v8_lvt pair of 10/1 and a pfet_01v8 mirror load of 4/1 on a 20 uA tail. In a scratch DC sweep at ff_cold with VDD at 1.71 V and both pump currents steered to the dummy node (icp = 14), vdum fell behind vctrl by 53 mV at 1.0 V and by 368 mV at 1.35 V. At ss_hot it was 240 mV behind at 1.35 V.

The diode side of the pfet_01v8 mirror sits about one threshold below VDD, which was low enough to push the input device on the vctrl side into triode once vctrl passed about 0.95 V.

We changed the load to pfet_01v8_lvt 8/2 and widened the pair to 20/1 for more gain. The same sweep now tracks within 18 mV from 0.5 to 1.3 V at ss_hot, ff_cold and tt, and within 26 mV at 1.4 V. The remaining error comes mostly from the finite gain of a single stage, and it leaves vdum about 5 mV below vctrl in lock at 0.95 V, which is part of the net charge the cp bench reports.
