# v2i: fine span short at ss_hot in the oscillator bench

The osc bench, with the bias block's own currents and the v2i between the window thresholds,
read a least fine span of 1.41 code steps at ss_hot (fast band, code 56), under the
specification's 1.5, while the ring_core block bench, fed from ideal currents, read 1.59. At
ss_hot the v2i's slope over the window is 88 uA/V against 99 at tt, and ib_ring is 19 uA, so the
fine current spans fewer code units.

The output mirror of the v2i went from 9:4 to 10:4 of its load (M8, 20 um in 10 fingers), which
raises the slope and the fine span by about 11% at every corner. ifine at vmid moves from 45 to
50 uA, a quarter of a code step.
