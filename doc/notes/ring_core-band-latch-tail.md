# ring_core: band latch tail scaled with the code

The first cut gave the band latch its own copy of the code tails at a quarter of the inverter current. In a static scratch deck at tt the slow band then collapsed at the top codes (code 63 at 0.54 of the fast band, and below code 0 once the unit current was doubled), because the latch current adds to the load of the first inverter and drives its diode loads into deep saturation.

The latch tail is now a fixed mirror of 4 units (40 uA a cell) behind the band switch. A fixed tail of 8 units, equal to I0, stopped the ring at code 0 in the slow band, since the input pair could no longer overturn the latch. With 4 units the ring_core block bench shows the slow band at 0.86 of the fast band at code 0 and 0.93 at code 63 at tt, and both bands oscillate at tt, ss_hot and ff_cold.
