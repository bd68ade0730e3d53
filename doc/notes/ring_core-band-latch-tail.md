# ring_core: band latch tail scaled with the code

The first cut gave the band latch its own copy of the code tails at a quarter of the inverter current. In a static scratch deck at tt the slow band then collapsed at the top codes (code 63 at 0.54 of the fast band, and below code 0 once the unit current was doubled), because the latch current adds to the load of the first inverter and drives its diode loads into deep saturation.

The latch tail is a fixed mirror of half of I0. A fixed tail equal to I0 stopped the ring at code 0 in the slow band, since the input pair could no longer overturn the latch. With I0 at 14 units of 8 uA, tails of 5, 7, 9 and 11 units were compared in scratch decks at ss_hot. The slow-band span at code 63 was 1.48, 1.50, 1.45 and 1.38 steps with 5.5 um loads, so we kept 7 units (56 uA a cell). The block bench shows the slow band at 0.85 of the fast band at code 0 and 0.93 at code 63 at tt.
