# Ring: band edges at the crossings ss_cold and ff_hot

The ring bench (`signoff sim signoff/ring_core.toml ring`) reads the four band edges on the
schematic of the ring core, loaded by its scl2cmos and div2 and fed from the bias and v2i. Code 0
is held at the lower window threshold and code 63 at the upper one, in each band. At the three
corners of the specification every edge holds, but at both crossings two edges are missed:

| Corner | Slow code 0 (MHz) | Slow code 63 (MHz) | Fast code 0 (MHz) | Fast code 63 (MHz) | Least margin |
|---|---|---|---|---|---|
| limit | at most 400 | at least 600 | at most 550 | at least 800 | at least 0% |
| tt | 319.8 | 917.1 | 374.1 | 985.3 | 20.0% |
| ss_hot | 316.7 | 790.3 | 373.0 | 858.9 | 7.4% |
| ff_cold | 351.9 | 1067.5 | 407.3 | 1138.0 | 12.0% |
| ss_cold | 190.8 | 629.3 | 233.5 | 686.0 | -14.2% |
| ff_hot | 461.1 | 1161.8 | 565.8 | 1262.2 | -15.3% |

The ring runs faster when hot at both process corners: code 0 of the slow band gives 190.8 MHz
at ss_cold against 316.7 at ss_hot, and 351.9 at ff_cold against 461.1 at ff_hot (at 1.71 V
there, against 1.89 V at ff_cold). The corners of the specification pair the slow process with
heat and the fast process with cold, so the process and the temperature pull the edges in
opposite directions and partly cancel. At the crossings they add up. At ss_cold the fast band
tops out at 686 MHz, 14.2% short of 800 MHz, and at ff_hot the slow band starts at 461 MHz, 15.3%
over 400 MHz (the fast band's 565.8 MHz is 2.9% over 550 MHz).

We have not yet taken apart how much of the temperature slope comes from the bias current and
how much from the ring cells themselves. Either the ring's frequency must be made flatter in
temperature, for example with a bias current that falls with heat, or the bands must be widened
so that both crossings fit. Until then the row's schematic item stands in `signoff/pending`.
The figures come from one run of the ring bench at each corner on the schematic, at 14 to 19 s
of CPU each.
