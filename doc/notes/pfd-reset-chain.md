# Reset pulse too long with a three-inverter delay

The first reset path was the NAND4, the enable NAND and three inverters at L = 0.5 um. The pfd bench at tt gave up and dn pulses of 840 ps at zero offset, more than three times the intended reset delay.

The NAND4 and the enable NAND already give most of the delay, so the chain was cut to one inverter at minimum length, sized to drive rstb into the four flop gates. The pulses at zero offset are now 302 to 312 ps at tt, 247 to 254 ps at ff_cold and 382 to 404 ps at ss_hot.
