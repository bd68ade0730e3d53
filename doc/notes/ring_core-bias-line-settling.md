# ring_core: slow settling of the ib_ring line after a code step

In the first cut every tail mirror hung on the ib_ring diode, about 1.5 pF against the 1/gm of one diode at 20 uA. A code step kicks the line through the drain capacitance of the switched mirrors, and in the ring_core block bench at tt the frequency was still 2% off 3 ns after a step from code 16 to code 32.

The tails now hang on their own line (tail_bias), with a diode of 40 fingers at 160 uA. A copy of the ib_ring diode feeds 20 uA into a PMOS diode, whose 1:8 copy feeds the tail diode, so ib_ring itself sees only two small gates. The two branches take 180 uA, or 0.32 mW.

A first version at 80 uA (a 4x NMOS copy and a 1:1 PMOS mirror) needed 6.5 ns, or 4.8 periods, to come within 0.5% at tt. At 160 uA the block bench gives, for a step from code 16 to code 32 at 45 uA of ifine:

| Corner | Error in periods 1, 2, 3 after the step | Within 0.5% after |
|---|---|---|
| tt | 6.1%, 1.6%, 0.50% | 4.5 ns, 3.3 periods |
| ss_hot | 1.3%, 0.48%, 0.16% | 3.0 ns, 2.1 periods |
| ff_cold | 6.1%, 1.6%, 0.39% | 3.3 ns, 2.5 periods |

The first period contains the step itself. The bench still measures each code from 6 ns after a step.
