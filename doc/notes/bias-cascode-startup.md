# bias: start-up stalled on the cascode bias

Once the mirrors were cascoded, the start-up transistor that pulls pg towards nb no longer started the core on its own. The cascode gate vcp is biased from the core, so with the core off it sits near VDD minus a threshold and the cascodes block the current that the start-up asks for.

In a scratch transient of the schematic at ss, -40 C and 1.71 V, ib_ring stayed near 0.1 uA for several microseconds after en rose before the loop found its way up. With the project's simulator settings the same case took 0.30 us to reach 14 uA, against 0.10 us with the fix.

The fix is a third start-up transistor (M10) that pulls vcp down towards nb while su1 is high. It turns off with the other two once the core runs. The bias bench gives a start-up time (startup_ns) of 163 ns at tt, 193 ns at ss_hot and 122 ns at ff_cold, from the schematic, and a 20 us supply ramp with en tied high started at every corner and crossing tried.
