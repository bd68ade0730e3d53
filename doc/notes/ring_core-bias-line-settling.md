# ring_core: slow settling of the ib_ring line after a code step

The gates of every tail mirror hang on the ib_ring diode, about 1.5 pF against the 1/gm of one diode at 20 uA, so the line settles with a time constant of several nanoseconds. A code step kicks it through the drain capacitance of the switched mirrors. In the ring_core block bench at tt, 3 ns after a step from code 16 to code 32, the frequency read 877 MHz against 861 MHz once settled, which is 2% off and several periods long.

The bench now waits 15 ns after each code or band step. The design does not yet settle within a couple of periods. A buffered reference (a larger diode fed from a current multiplier, or a follower on the gate line) is the likely fix, at the cost of about 0.3 mW.
