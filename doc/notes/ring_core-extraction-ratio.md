# ring_core: extraction ratio of the drawn delay cell

The delay cell is extracted with `signoff extract` and put in place of the four schematic cells of the ring core's netlist. The stage-to-stage wires are not drawn yet, so every phase gets an estimate instead of the schematic's wire loads: 4 fF to VSS on each wire and 2 fF across each pair. The four cells are mirrored about a central cross, so the four wires are equal. Each one runs about 35 um of 0.4 um metal3 (the pin offsets of 9 to 11 um, plus two crossings of the channel), which is 3 fF at 0.08 fF/um, rounded up. The pair runs side by side at 0.5 um spacing. The figures below therefore come from the extracted cell with estimated top-level wires, not from a drawn ring core. The top level's own extraction on hand was flat and drawn around the first cut, so it gave no better figure for these wires.

Both sides run the ring bench's band edges (code 0 at vlo and code 63 at vhi of each band) in scratch configurations outside CI. The bench's windows are lengthened to ten typical periods, because the extracted ring at code 63 was still settling inside the normal windows and printed no value.

## Attempt 1: the first cut

The first cut (layout commit 954de32, 78 x 188 um) drew the pairs and loads as rows of two-finger units and ran the ring's nets in one channel shared with the supply and tail tracks. It was measured on the schematic after the "X2 sizes" merge.

### Ratio

| Band, code | ss_hot schematic (MHz) | ss_hot extracted (MHz) | Ratio | ss_cold schematic (MHz) | ss_cold extracted (MHz) | Ratio |
|---|---|---|---|---|---|---|
| Slow, 0 | 164.3 | 86.4 | 0.53 | 171.5 | 86.2 | 0.50 |
| Slow, 63 | 901.2 | 560.5 | 0.62 | 936.2 | 579.4 | 0.62 |
| Fast, 0 | 238.4 | 117.6 | 0.49 | 229.5 | 109.7 | 0.48 |
| Fast, 63 | 1182.5 | 737.0 | 0.62 | 1247.8 | 769.2 | 0.62 |

The fast band's top reaches 737 MHz at ss_hot and 769 MHz at ss_cold. Both are below the 880 MHz that finding X1 of the design review asks for, and below the range row's 800 MHz, so the ring must be resized as X1 describes. Code 0 loses more than code 63 (a ratio of 0.48 to 0.53 against 0.62), so the range of each band widens while its top falls.

### Wiring capacitance by net

Totals of the extracted cell's capacitors on each net, in fF. They include the coupling between the source and drain strips inside the generator devices (about 2 fF on each ring net), which the schematic leaves out.

| Net | Total | To VDD and VSS | To its partner | To the other ring nets | To other nets |
|---|---|---|---|---|---|
| midp | 22.4 | 9.5 | 2.3 | 3.0 | 7.6 |
| midn | 23.4 | 9.8 | 2.3 | 2.0 | 9.4 |
| outp | 16.9 | 6.9 | 1.8 | 3.1 | 5.1 |
| outn | 16.5 | 8.7 | 1.8 | 1.9 | 4.1 |
| latch | 14.9 | 5.8 | | 2.8 | 6.2 |
| tail1 | 30.1 | 6.4 | | 8.2 | 15.6 |
| tail2 | 27.7 | 7.1 | | 12.8 | 7.8 |

The schematic carries 1.5 fF on midp and midn with 0.75 fF across, and the wire loads of the ring core's phases, against 17 to 23 fF here. In scratch runs of the schematic at ss_hot (before the "X2 sizes" merge), 8 fF to VSS and 2.5 fF across on every ring net gave a fast top of 1024 MHz, 12 fF and 4 fF gave 900 MHz with the slow band's code 0 not oscillating, and 20 fF and 7 fF stopped the slow band at both codes. The extra capacitance on the tail and latch nets, alone, did not slow the ring.

### Layout steps

- A first cut routed every row in its own channels and joined them by metal4 spines. It put about 33 fF on each ring net, and the slow band did not oscillate at ss_hot. The long spines of midp, midn, outp and outn over other rows' tracks caused most of it.
- The load row was then drawn upside down onto the pair row's drain channel. The ring's nets lived in that one channel with short risers, the gates that they drive rose into it, and they needed no spine. The pairs and loads became ABBA arrays of two taller units a device, which shortened those tracks by a third.
- The band switches moved beside the cascodes, which took tail1 and latch off a spine that crossed the second inverter's tail array.

## Attempt 2: one compact core

The second cut keeps the bias rows of the first and redraws the high-speed part as one core in the bottom right corner of a 78 x 179 um cell. The nfet row (pairs, latch) lies below, the pfet row (loads, cross-coupled pairs, keeper) above, and the four ring nets run on metal3 tracks between them. Pair sources fall to the tail1, latch and tail2 straps under the nfets, and load sources rise to a VDD strap over the pfets that also ties the n-tap. The straps reach their spines left of the core, so no supply, bias or tail line runs along or over a ring track.

- The pairs are single 6 x 2 um devices and the loads single 8 x 2 um devices, as in the schematic, with the ring net on the inner strips and the sources outward. The two halves of each pair and load sit side by side with dummies at the row ends. An interdigitated pattern would need two drain straps per device and longer tracks, so short nets were chosen over common-centroid matching.
- The latch sits under the crosses, and LN's drain shares X2's riser to midn.
- Metal1 covers a third of each pair and load strip (the ring net's at the end it leaves by, the source's in the middle), which cuts the coupling between the strips.
- From the bottom the tracks are outn (9.11 um), midp (10.01 um), outp (10.91 um) and midn (12.05 um), so no net runs beside its partner. The ring pins keep their offsets. The bias pins on the top edge moved, as listed in the layout script.

### Wiring capacitance by net

Totals of the extracted cell's capacitors on each net, in fF, at layout commit 3b53354, counted as in attempt 1.

| Net | Total | To VDD and VSS | To its partner | To the other ring nets | To other nets |
|---|---|---|---|---|---|
| midp | 11.6 | 4.4 | 1.1 | 2.4 | 3.7 |
| midn | 12.7 | 5.1 | 1.1 | 2.5 | 3.9 |
| outp | 9.6 | 3.5 | 1.2 | 2.9 | 2.0 |
| outn | 8.8 | 3.6 | 1.2 | 2.0 | 1.9 |
| latch | 20.1 | 3.4 | | 1.2 | 15.5 |
| tail1 | 26.1 | 4.0 | | 2.1 | 20.0 |
| tail2 | 28.1 | 5.9 | | 3.5 | 18.7 |

The outputs meet the aim of 8 to 10 fF, while midp and midn stay 2 to 3 fF above it. Their tracks run 15 to 20 um, from the first inverter to the second pair's gates, and most of the rest is coupling inside the devices to the gates and tails. The tail and latch nets carry more than before because their straps run side by side under the core, which the ring does not notice.

### Ratio

Run 2a used layout commit ac6339b, whose core is the one above, on the schematic before the resize merge. That is the schematic of attempt 1, so its schematic columns are attempt 1's.

| Band, code | ss_hot schematic (MHz) | ss_hot extracted (MHz) | Ratio | ss_cold schematic (MHz) | ss_cold extracted (MHz) | Ratio |
|---|---|---|---|---|---|---|
| Slow, 0 | 164.3 | 130.2 | 0.79 | 171.5 | 129.3 | 0.75 |
| Slow, 63 | 901.2 | 719.4 | 0.80 | 936.2 | 746.6 | 0.80 |
| Fast, 0 | 238.4 | 179.3 | 0.75 | 229.5 | 164.4 | 0.72 |
| Fast, 63 | 1182.5 | 933.9 | 0.79 | 1247.8 | 972.0 | 0.78 |

Run 2b used layout commit 3b53354 on the schematic after the resize merge (review X1: 1.2 times the tail current, wider cascodes and band switches), with both sides run again.

| Band, code | ss_hot schematic (MHz) | ss_hot extracted (MHz) | Ratio | ss_cold schematic (MHz) | ss_cold extracted (MHz) | Ratio |
|---|---|---|---|---|---|---|
| Slow, 0 | 202.1 | 158.6 | 0.78 | 213.4 | 158.6 | 0.74 |
| Slow, 63 | 1046.0 | 835.4 | 0.80 | 1115.7 | 888.1 | 0.80 |
| Fast, 0 | 290.6 | 216.3 | 0.74 | 282.0 | 199.7 | 0.71 |
| Fast, 63 | 1358.0 | 1077.4 | 0.79 | 1461.8 | 1143.0 | 0.78 |

At code 63 the ratio rose from 0.62 to between 0.78 and 0.80, and at code 0 from between 0.48 and 0.53 to between 0.71 and 0.79.

| Top of band, extracted | ss_hot (MHz) | ss_cold (MHz) |
|---|---|---|
| Fast, run 2a (schematic before the resize) | 933.9 | 972.0 |
| Slow, run 2a | 719.4 | 746.6 |
| Fast, run 2b (schematic after the resize) | 1077.4 | 1143.0 |
| Slow, run 2b | 835.4 | 888.1 |

The fast band's top clears the range row's 800 MHz and the 880 MHz of finding X1 at both corners, even before the resize. The stage-to-stage wires are still the estimate, so these tops hold only while the drawn wires stay within 4 fF and 2 fF.

### Layout steps

- Devices generated with a gate contact on top only come out lower than those with contacts at both ends, by 0.31 um for an nfet and 0.19 um for a pfet. In the first try this left the latch gates unconnected and the keeper's strip vias against its gate contact. The script now places such devices higher by the same amount.
- The first compact core (commit fa6cf95) left a gap in the pfet row above the latch and drew metal1 over every strip. It put 11.3 to 15.9 fF on the ring nets and reached 882 MHz at the fast band's top at ss_hot (917 MHz at ss_cold) on the schematic before the resize. Moving the latch under the crosses and cutting the strip metal1 to a third gave the figures above.

## The drawn ring core

The ring core's second cut (the compact cell, the resized schematic and the top level's short
phase wiring) was run through one `signoff run signoff/ring_core.toml` outside CI, on the merge of
branch top into main (commit 83ac380 with the extraction's configuration added). Its ring bench
reads the extracted ring core, with its parallel devices merged, fed and loaded by the
schematics of bias, v2i, scl2cmos and div2. The schematic column is the ring bench on the same
schematic with its wire-load estimates (the ring core's note on the resize, commit c62c735).

| Corner | Edge | Schematic (MHz) | Extracted (MHz) | Ratio |
|---|---|---|---|---|
| tt | slow 0 / slow 63 | 240.6 / 1235.0 | 188.9 / 962.4 | 0.79 / 0.78 |
| tt | fast 0 / fast 63 | 318.6 / 1612.6 | 241.7 / 1239.7 | 0.76 / 0.77 |
| ss_hot | slow 0 / slow 63 | 202.1 / 1045.5 | 163.9 / 817.5 | 0.81 / 0.78 |
| ss_hot | fast 0 / fast 63 | 290.6 / 1357.7 | 226.2 / 1054.5 | 0.78 / 0.78 |
| ff_cold | slow 0 / slow 63 | 265.8 / 1412.3 | 198.4 / 1093.8 | 0.75 / 0.77 |
| ff_cold | fast 0 / fast 63 | 337.3 / 1838.7 | 249.5 / 1398.4 | 0.74 / 0.76 |
| ss_cold | slow 0 / slow 63 | 213.4 / 1115.4 | 168.4 / 871.1 | 0.79 / 0.78 |
| ss_cold | fast 0 / fast 63 | 282.1 / 1461.3 | 214.5 / 1122.6 | 0.76 / 0.77 |
| ff_hot | slow 0 / slow 63 | 292.3 / 1401.4 | 231.7 / 1101.7 | 0.79 / 0.79 |
| ff_hot | fast 0 / fast 63 | 395.6 / 1819.7 | 304.9 / 1423.0 | 0.77 / 0.78 |

The least band-edge margin on the extracted ring core is 52.8, 31.8, 50.4, 40.3 and 42.1% at
tt, ss_hot, ff_cold, ss_cold and ff_hot, so extracted_band_edges is met at all five corners. The
fast band's top at ss_hot and ss_cold, 1054.5 and 1122.6 MHz, clears the 880 MHz of finding X1.
Because the schematic's wire loads (1.5 fF on the mid nodes, 4 to 7 fF a phase) are lighter than
the drawn ones, the ratio against the bare schematic is lower than the 0.76 to 0.81 shown here.

Each phase carries 18.5 to 20.4 fF in the extraction, of which 4.7 to 5.3 fF is top-level wiring
(2.5 to 2.8 fF to VSS and 1.8 to 2.0 fF to its partner) and the rest the cells' own pins (the
ring core's note on its phase wiring). The phase pins lie on the stage links inside the quad, so
the wire from them to the converters belongs to the level above.

The osc bench's Kv and fine span over every code, the jitter estimate by source, the loop and the
pump were not run on the extracted ring on that commit; the section below has them on the final
layout.

## The drawn ring core with its strong code drivers, in every bench

The final layout adds the strong code drivers (the ring core's note on its code drivers) and
matches the schematic as xschem writes it, with no wire-load estimates. Since commit 8b167bc
signoff/pll.toml names the ring core's layout, so the osc, loop, pump and model benches simulate
the merged extraction. The schematic columns below are the last runs on the schematic with its
wire-load estimates (osc bench on commit 83ac380, model bench on c62c735); the extracted columns
are one `signoff sim signoff/pll.toml BENCH --corner CORNER` a corner outside CI, the osc bench
at ss_hot and ff_cold and the model bench on commit c05ba12, the osc bench at tt on fd4c72f
(whose ring and osc bench are the same as c05ba12's).

### Ring core configuration

One `signoff run signoff/ring_core.toml` on commit 4f6c0f3, outside CI, passed drc, lvs, pex,
extracted_band_edges at all five corners and its layout fault (SIGNOFF PASS, area 279,786 um2):

| Corner | Slow 0 (MHz) | Slow 63 (MHz) | Fast 0 (MHz) | Fast 63 (MHz) | Least margin (%) |
|---|---|---|---|---|---|
| tt | 188.9 | 969.1 | 241.6 | 1248.9 | 52.8 |
| ss_hot | 163.9 | 825.3 | 226.2 | 1064.0 | 33.0 |
| ff_cold | 198.4 | 1099.4 | 249.5 | 1406.5 | 50.4 |
| ss_cold | 168.4 | 876.1 | 214.5 | 1128.7 | 41.1 |
| ff_hot | 231.7 | 1110.8 | 304.9 | 1435.2 | 42.1 |

### Oscillator bench

The band edges at code 0 (vctrl at the window's lower threshold) and code 63 (upper threshold):

| Corner | Edge | Schematic (MHz) | Extracted (MHz) | Ratio |
|---|---|---|---|---|
| tt | slow 0 / slow 63 | 240.6 / 1244.4 | 189.0 / 985.6 | 0.79 / 0.79 |
| tt | fast 0 / fast 63 | 318.7 / 1624.5 | 241.6 / 1270.8 | 0.76 / 0.78 |
| ss_hot | slow 0 / slow 63 | 202.1 / 1054.3 | 163.9 / 837.0 | 0.81 / 0.79 |
| ss_hot | fast 0 / fast 63 | 290.6 / 1367.4 | 226.2 / 1078.7 | 0.78 / 0.79 |
| ff_cold | slow 0 / slow 63 | 265.8 / 1422.4 | 198.4 / 1121.2 | 0.75 / 0.79 |
| ff_cold | fast 0 / fast 63 | 337.3 / 1851.6 | 249.5 / 1434.8 | 0.74 / 0.77 |

| Figure | Schematic tt / ss_hot / ff_cold | Extracted tt / ss_hot / ff_cold |
|---|---|---|
| Least fine span (code steps) | 2.54 / 2.05 / 2.94 | 2.33 / 1.83 / 2.74 |
| Code step ratio (printed) | 1.67 / 2.19 / 1.47 | 2.27 / 2.81 / 2.07 |
| Kv from 400 to 800 MHz (MHz/V) | 95.5-130.8 / 77.2-103.4 / 117.3-155.2 | 74.7-96.8 / 57.8-73.9 / 91.5-118.9 |

Kv falls with the frequency, to 0.76 to 0.78 of the schematic's. The least fine span falls by 7
to 11%, and the code step ratio rises by about 0.6, because the extracted ring's steps just after
the carries are smaller than its smooth law's (the ring core's note on the carry glitch).

### Jitter by source

The model bench's jitter estimate, 10 kHz to 25 MHz at 800 MHz, N = 16, with the split of the
ring's share among its devices (the jitter estimate's document, "Split by source"):

| Source (ps rms) | Schematic tt | Extracted tt | Schematic ss_hot | Extracted ss_hot | Extracted ff_cold |
|---|---|---|---|---|---|
| Total (jitter_rms_ps) | 9.58 | 8.46 | 11.45 | 9.90 | 8.09 |
| Ring | 9.42 | 8.35 | 11.34 | 9.82 | 7.97 |
| of which switching pairs, loads and latch | 6.11 | 5.40 | 8.02 | 6.94 | 5.03 |
| of which tails and cascodes | 5.59 | 4.60 | 6.62 | 5.46 | 4.00 |
| of which replica and swing reference | 4.49 | 4.32 | 4.42 | 4.27 | 4.55 |
| of which fine line | 1.19 | 0.91 | 1.09 | 0.89 | 0.98 |
| of which bias | 0.20 | 0.18 | 0.29 | 0.26 | 0.16 |
| V2I | 1.51 | 1.07 | 1.16 | 0.91 | 1.21 |
| Pump | 0.76 | 0.74 | 0.90 | 0.87 | 0.59 |
| Loop filter | 0.44 | 0.32 | 0.48 | 0.34 | 0.31 |
| Reference | 0.25 | 0.25 | 0.21 | 0.21 | 0.27 |
| Free ring white at 1 MHz (dBc/Hz) | -92.6 | -94.3 | -91.6 | -93.6 | -95.3 |

The schematic's ff_cold split was not taken (its total was 8.28 ps). The extracted estimate runs
at code 32, 40 and 28 at tt, ss_hot and ff_cold, with the loop at 1.26 to 3.16 MHz of bandwidth
and 60.3 to 63.3 degrees of phase margin over every band, code and N. It is 1.1 to 1.6 ps lower
than the schematic's, with the free ring's white level 1.7 to 2.0 dB lower; the cause of that
drop was not split out further.

### Wiring capacitance by net

Totals of the merged extraction's capacitors on each net (the layout of commit 4f6c0f3), in fF,
with the part of it to VDD and VSS, summed from the extracted netlist by a one-off count that is
not part of the project. The schematic as drawn now carries no wire loads; the estimates it
carried before are given where it had one.

| Net | Total | To VDD and VSS | Schematic's estimate before |
|---|---|---|---|
| ph0p, ph1p, ph2p, ph3p | 19.3 to 20.4 | 8.0 to 8.3 | 4 to 7 |
| ph0n, ph1n, ph2n, ph3n | 18.5 to 19.1 | 7.9 to 8.5 | 4 to 7 |
| x?_midp, x?_midn | 11.6 to 12.7 | 4.4 to 5.1 | 1.5, with 0.75 across |
| ifine | 357.9 | 105.0 | none |
| vbp | 483.0 | 232.2 | none |
| swing_top | 72.3 | 25.3 | none |
| swing_ref | 306.2 | 250.6 | none |
| vtail | 3901.8 | 2901.7 | none |
| ib_ring, ib_v2i | 147.4, 143.3 | 57.2, 50.8 | none |
| band, band_n | 350.1, 361.9 | 141.5, 72.3 | none |
| code0_on to code5_on | 380.5 to 424.9 | 55.7 to 72.4 | none |
| code0_b to code5_b | 394.7 to 410.6 | 56.2 to 190.3 | none |

The filtered lines (vtail, swing_ref) and the bias lines gain only settling time from their
wiring. The code lines' 0.4 pF is why the code drivers end in a strong inverter. The ring answers
a step of vctrl about 3 ns late and then with a time constant of about 10 ns, through the fine
line and the replica's loop, which the loop model does not carry yet (the design note on the loop
bench's preset fit).

## The final layout in CI

The final layout (commit e7459dd: the fine line's spine 4 um from every other spine) ran in the
sign-off run of `.ci/run` on a clean clone of 91e8db8. Its band edges are 189.1 / 985.7 and
241.9 / 1270.8 MHz at tt, 164.0 / 837.0 and 226.4 / 1078.6 at ss_hot and 198.6 / 1121.6 and
249.7 / 1436.7 at ff_cold (slow 0 / slow 63 and fast 0 / fast 63), 0.74 to 0.81 of the
schematic's with its wire-load estimates as in the table above, with least fine spans of 2.64,
2.33 and 2.69 code steps. The jitter estimate there is 8.76, 10.20 and 8.33 ps, the switching
group 5.59, 7.14 and 5.19 ps, the tails 4.76, 5.64 and 4.11 and the replica 4.47, 4.39 and 4.69
(the jitter estimate's document, "Extracted ring core"); against the schematic's 9.58 and 11.45 ps
at tt and ss_hot it is 0.8 and 1.3 ps lower.
