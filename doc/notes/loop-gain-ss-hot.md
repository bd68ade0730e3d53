# Loop gain at ss_hot

The plan sets the pump at 140 uA for N = 16 against a Kv of 63 MHz/V. The schematic ring, read
between the window thresholds at the preset code, gives 45 MHz/V at tt, 73 MHz/V at ff_cold and
only 19 to 21 MHz/V at ss_hot, where 800 MHz lies near code 48 and the tails compress.

With a 10 uA pump unit (140 uA at icp = 14) the loop bench locked at tt in 0.90 us and at
ff_cold in 0.56 us, but at ss_hot it locked in 1.74 us, over the 1.6 us of the locked rows. Once
the v2i slope was raised for the fine span, the ss_hot loop was still settling at the end of the
2.4 us run. Its phase error crossed zero at 0.6 us, undershot to -0.71 ns and came back slowly
(-0.24 ns at the end), the response of a loop whose crossover lies close to the filter zero.

The bias block's ib_cp output went from 10 to 15 uA (M33 and M34 at 15 fingers), so the pump unit
is 15 uA and icp = 14 gives 210 uA. That puts Icp Kv at tt close to the plan's product. Setting
icp from the searched code and the measured Kv, as the plan does, is part of the logic and not
built yet. The loop run after the hand-over went from 2.4 to 3.0 us, so that a slow corner still
settles inside the run.

With the 15 uA unit, in the sign-off run of `.ci/run`, the loop bench locked in 0.50 us at tt,
0.38 us at ff_cold and 1.78 us at ss_hot, with 17.5, 10.3 and 11.6 ps of static phase error.
ss_hot still misses the locked rows' 1.6 us, and stays open until the pump code follows Kv.
