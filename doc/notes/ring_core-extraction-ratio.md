# ring_core: extraction ratio of the drawn delay cell

The delay cell drawn by its layout script (commit 954de32, 78 x 188 um) was extracted with `signoff extract` and put in place of the four schematic cells of the ring core's netlist. The stage-to-stage wires are not drawn yet, so every phase gets an estimate instead of the schematic's wire loads: 4 fF to VSS on each wire and 2 fF across each pair. The four cells are mirrored about a central cross, so the four wires are equal. Each one runs about 35 um of 0.4 um metal3 (the pin offsets of 9 to 11 um, plus two crossings of the channel), which is 3 fF at 0.08 fF/um, rounded up. The pair runs side by side at 0.5 um spacing. The figures below therefore come from the extracted cell with estimated top-level wires, not from a drawn ring core.

Both sides ran the ring bench's band edges (code 0 at vlo and code 63 at vhi of each band) in scratch configurations outside CI, on the schematic after the "X2 sizes" merge. The bench's windows were lengthened to ten typical periods, because the extracted ring at code 63 was still settling inside the normal windows and printed no value.

## Ratio

| Band, code | ss_hot schematic (MHz) | ss_hot extracted (MHz) | Ratio | ss_cold schematic (MHz) | ss_cold extracted (MHz) | Ratio |
|---|---|---|---|---|---|---|
| Slow, 0 | 164.3 | 86.4 | 0.53 | 171.5 | 86.2 | 0.50 |
| Slow, 63 | 901.2 | 560.5 | 0.62 | 936.2 | 579.4 | 0.62 |
| Fast, 0 | 238.4 | 117.6 | 0.49 | 229.5 | 109.7 | 0.48 |
| Fast, 63 | 1182.5 | 737.0 | 0.62 | 1247.8 | 769.2 | 0.62 |

The fast band's top reaches 737 MHz at ss_hot and 769 MHz at ss_cold. Both are below the 880 MHz that finding X1 of the design review asks for, and below the range row's 800 MHz, so the ring must be resized as X1 describes. Code 0 loses more than code 63 (a ratio of 0.48 to 0.53 against 0.62), so the range of each band widens while its top falls.

## Wiring capacitance by net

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

## Layout steps

- A first cut routed every row in its own channels and joined them by metal4 spines. It put about 33 fF on each ring net, and the slow band did not oscillate at ss_hot. The long spines of midp, midn, outp and outn over other rows' tracks caused most of it.
- The load row is now drawn upside down onto the pair row's drain channel. The ring's nets then live in that one channel with short risers, the gates that they drive rise into it, and they need no spine. The pairs and loads became ABBA arrays of two taller units a device, which shortened those tracks by a third.
- The band switches moved beside the cascodes, which took tail1 and latch off a spine that crossed the second inverter's tail array.
