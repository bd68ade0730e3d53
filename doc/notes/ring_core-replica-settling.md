# ring_core: benches read the ring before vbp settles

The ring bench of the third cut first read the fast band's code 63 at 561 MHz at tt, where a
scratch run held at code 63 gave 1417 MHz. The bench steps from code 0 to 63 and reads two
periods and 6 ns later. The amplifier slews vbp across the band at its tail current over the
capacitance on vbp, about 15 ns, and until then the loads are still those of code 0.

The ring bench now waits 30 ns more at the second code, which read 1406.6 MHz, and the osc bench
leaves at least 4 ns out after each one-code step, where two periods at the top of a band would
leave a fifth of the step out of the window.
