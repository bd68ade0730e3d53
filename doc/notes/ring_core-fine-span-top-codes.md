# ring_core: fine span collapses at the top codes

The ring_core block bench shows the fine span under the specification's 1.5 code steps at code 63 in both bands at tt, ss_hot and ff_cold (0.88 fast and 1.04 slow at tt), and at code 32 at ss_hot (1.10 fast, 1.24 slow). At code 32 at tt it is 1.78 and 1.63. All figures are from the schematic.

The cause is headroom in the tails at high total current. The low level of each phase falls to about 0.23 V at code 63, the tail node of each SCL inverter drops with it, and the unit tail with the fine current (35 uA at 70 uA of ifine, against 10 uA for a code unit) leaves saturation first. The extra fine current then mostly fails to arrive, while the code steps are compressed less. A fine tail four times wider with the same density was tried in a static scratch deck at tt and gained only 2 MHz at code 63.

Not fixed yet. The candidates are less unit current with a lower-swing load, so that the top codes stay out of compression, or a fine tail that shares the ib_ring density and takes its range from the v2i ratio instead.
