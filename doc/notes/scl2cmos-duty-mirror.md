# scl2cmos duty cycle from the mirror path

With M9 and M10 matched, the scl2cmos bench at tt gave a duty cycle of 51.4% at 800 MHz and 52.3% at 1.4 GHz, and 50.7 to 52.7% over the input window. The falling edge of o1 passes through two mirrors (M5 to M7, then M9 to M10) and the rising edge through one (M6 to M8), so o1 falls late and clk stays high too long.

M10 was made 5% wider than M9 (8.4 um against 8 um). This gives 50.9% at 800 MHz and 51.3% at 1.4 GHz, with 49.4 to 51.8% over the window, at tt. A wider M10 (9 um) centred the nominal case but spread the window to 47.2 to 50.8%, because the static imbalance grows at small swing.
