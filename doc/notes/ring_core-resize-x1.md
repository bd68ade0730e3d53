# ring_core: resize for the extracted speed (review X1)

The first drawn delay cell runs the ring at 0.62 of its schematic at code 63 once extracted, which leaves the fast band's top at 737 MHz at ss_hot and 769 MHz at ss_cold (the extraction-ratio note on branch cell). Finding X1 asks for 880 MHz at both. We therefore raised every tail of the ring by 1.2 times at the same overdrive and the same swing, so the ring runs faster in proportion and the tails keep their headroom.

Every figure here comes from the schematic, none from a layout. "Before" is commit 148063c (the X2 stack and sizes), "after" is c62c735.

## The change

| Device | Before | After | Reason |
|---|---|---|---|
| Cell tail units (delay_cell M11, M13 to M18, M37, M39 to M44) | nfet_01v8 0.5/3 | 0.6/3 | 1.2 times the current at the mirror's 0.45 V overdrive |
| Replica tail units (ring_core M52, M54 to M59) | nfet_01v8 0.5/3.75 | 0.6/3.73 | as the cells; L trimmed so that the replica's current matches the cells' |
| Cascodes (delay_cell M7, M8, M60; ring_core M78) | nfet_01v8_lvt 6/0.3, nf 2 | 7.2/0.3, nf 2 | the same Vgs at 1.2 times the current |
| Band switches (delay_cell M9, M10) | nfet_01v8_lvt 4/0.15 | 7/0.15 | M8 keeps its Vds over Vdsat |
| ifine diode (ring_core M47) | 1/2, mult 6 | 1/2, mult 5 | each fine tail takes a fifth of ifine, so the fine span keeps its share of the code |

Every mult is unchanged but M47's. The mirrors of ib_ring and ib_v2i (M41, M44), the swing reference (M48 and its resistors), the replica amplifier, the V2I and the bias stay, so vtail, the swing and the V2I's current are as before. The pairs, loads, cross-coupled devices and latch are unchanged, so the ring nets carry the same device load. For the layout, the tail arrays grow by 0.1 um a unit, the cascodes by 1.2 um a unit and the band switches by 3 um; nothing else moves.

We took this lever because the others cost the tightest row. A lower swing raises the jitter, which stood at 11.72 ps at ss_hot against 12. A smaller mirror ratio (M41 and M44 at 10 units) raises the unit's overdrive, so the bit-5 tail, with 44 mV of Vds over Vdsat, would have gone into triode at code 63 as the review foresaw. Smaller loads or pairs need the layout redrawn in the ring nets' channel.

## Wire-load estimate

The ring was judged on a scratch copy of its netlist with estimated wiring: midp, midn, outp and outn of every cell get 10 fF to VSS and 3 fF across (in place of the schematic's 1.5 fF and 0.75 fF on the mid nodes), and the stage-to-stage phases keep the top level's 4 fF to VSS and 2 fF across (7 fF and 3.5 fF on ph3). This stands for the second layout attempt, which aims at 8 to 10 fF a ring net. Attempts 1 to 3 ran the ring bench there with ten typical periods a window, since at ss_cold the slow band's code 63 gave too few edges inside the normal five; attempt 0 ran with five, so that edge was not read.

On the sizes before the change this estimate gives 895.2 MHz at ss_hot and 919.8 MHz at ss_cold for the fast band's top, against 737.0 and 769.2 MHz from the first extracted cell, whose ring nets carry 16.5 to 23.4 fF. The estimate is therefore a target for the redrawn cell, not a reading of the first one.

## Attempts

Ring bench on the wire-load estimate, in MHz (slow code 0 at vlo, slow code 63 at vhi, fast code 0 at vlo, fast code 63 at vhi), and the held ring's swing ratio at ss_hot, fast band, code 63.

| Attempt | Change | Corner | Slow 0 | Slow 63 | Fast 0 | Fast 63 | First inverter's swing over the replica's |
|---|---|---|---|---|---|---|---|
| 0 | sizes of 148063c | ss_hot | 115.3 | 672.7 | 168.7 | 895.2 | 0.994 |
| 0 | | ss_cold | 115.2 | not read | 159.8 | 919.8 | |
| 1 | tails 0.6/3 and replica 0.6/3.75, cascodes 7.2/0.3, band switches 5/0.15, ifine diode 5 | ss_hot | 140.3 | 785.0 | 205.5 | 1031.4 | 1.023 |
| 2 | 1 with band switches 7/0.15 | ss_cold | 143.7 | 806.3 | 199.9 | 1090.2 | 1.023 |
| 3 | 2 with the replica unit 0.6/3.73 (c62c735) | ss_hot | 141.7 | 788.6 | 209.2 | 1040.6 | 1.006 |
| 3 | | ss_cold | 144.4 | 813.2 | 201.2 | 1098.8 | |

Attempt 1 left the band switches' share unit M8 with 4.8 mV over Vdsat, and attempt 2 restored 20 mV. Both left the cells' swing 2.3% above the replica's, because the replica's 0.6/3.75 unit carried 0.5 to 0.7% less than the cell's 0.6/3 one at every code (at 0.5 um width it carried 0.3% more). The loads sit in saturation at code 63, so that small current difference shows as a large swing difference. A length of 3.73 brings the replica within 0.2% of the cells' current and the swing ratio to 1.003 to 1.008 at ss_hot and 0.998 at tt.

On the estimate the fast band's top rises by 16.2% at ss_hot and 19.5% at ss_cold, to 18% and 25% over 880 MHz. Applied to the first extracted cell, the same gain would give about 857 MHz at ss_hot and 919 MHz at ss_cold, so the resize meets X1 on the first cell's wiring at ss_cold but not at ss_hot, where it still clears the 800 MHz row. The ss_hot margin rests on the redrawn cell reaching the estimate's wiring.

## Headroom

Held ring, fast band, code 63, 70 uA of ifine, ss_hot (held bench of ebdc77a, with --schematic). Headroom is Vds less Vdsat, in mV.

| | Before (148063c) | Attempt 1 | Attempt 2 | After (c62c735) |
|---|---|---|---|---|
| Pair current, first inverter / replica per inverter (uA) | 250.5 / 251.2 | 302.6 / 300.7 | 302.6 / 300.7 | 302.6 / 302.2 |
| Swing, first inverter / replica (V) | 0.470 / 0.472 | 0.485 / 0.474 | 0.485 / 0.474 | 0.477 / 0.474 |
| Bit-5 tail, first / second / replica | 44.5 / 45.7 / 30.0 | 47.2 / 48.5 / 32.4 | 47.6 / 48.5 / 32.4 | 47.6 / 48.5 / 31.7 |
| Cascode, first (M7) / second (M60) / replica (M78) | 89.4 / 89.0 / 89.7 | 70.3 / 69.9 / 72.3 | 70.2 / 69.9 / 72.3 | 70.7 / 70.4 / 71.9 |
| Share unit M8 | 15.5 | 4.8 | 20.1 | 20.6 |
| Load, first inverter | 123.3 | 108.4 | 108.5 | 100.4 |

The tails keep their headroom because their overdrive is unchanged. The cascodes lose about 19 mV, since the pairs' Vgs rises with the current and pulls tail1 and tail2 down. At tt the same point gives 244 mV on the bit-5 tail and 148 mV on the cascodes.

## Rows after the change

Schematic netlists as signed off (their own wire loads, not the estimate) unless the bench says "estimate".

| Figure (bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Fast band, code 63 at vhi (MHz) (osc) | 1624.5 | 1367.4 | 1851.6 | |
| Fast band, code 63 at vhi (MHz) (osc, estimate) | | 1047.7 | | 1104.9 |
| Slow band, code 0 at vlo (MHz) (osc) | 240.6 | 202.1 | 265.8 | |
| Fast band, code 0 at vlo (MHz) (osc) | 318.7 | 290.6 | 337.3 | |
| Least fine span (code steps) (osc) | 2.54 | 2.05 | 2.94 | |
| Least fine span (code steps) (osc, estimate) | | 1.89 | | 2.57 |
| Code step ratio, printed (osc) | 1.67 | 2.19 | 1.47 | |
| Code step ratio, printed (osc, estimate) | | 2.54 | | 1.88 |
| Kv from 400 to 800 MHz (MHz/V) (osc) | 95.5 to 130.8 | 77.2 to 103.4 | 117.3 to 155.2 | |
| Power at 800 MHz (mW) (loop) | 14.22 | | | |
| Least phase margin (deg) (model) | 61.0 | 62.1 | 60.0 | |
| Least and greatest bandwidth (MHz) (model) | 1.86, 3.20 | 1.32, 2.52 | 2.35, 3.76 | |
| Drift peak time error (ns), slips and flags (model) | 0.944, 0, 0 | 1.034, 0, 0 | 0.627, 0, 0 | |
| Cold start (us) (model) | 6.96 | 6.98 | 6.96 | |
| Jitter estimate (ps rms) (model) | 9.58 | 11.45 | 8.28 | |

Power rises from 12.42 to 14.22 mW at tt, which leaves 1.78 mW under the 16 mW row for the duty-cycle corrector. The code step ratio stays at the X2 stack's 2.2 at ss_hot, where the carry glitch of the X2 note causes it, but rises from 1.55 to 1.67 at tt and to 2.54 at ss_hot on the wire-load estimate; it is printed, not a row, and was not chased here. Kv rises by about 20% with the fine current, so the pump table of pll_icp, fitted to the old ring, gives a loop about 20% wider; the model's bandwidths stay within 1 to 5 MHz.

## Jitter by source

Model bench, N = 16, fast band, in ps rms from 10 kHz to 25 MHz, on c62c735.

| Corner | Total | Ring | V2I | Pump | Filter | Reference | Free ring white at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 9.58 | 9.42 | 1.51 | 0.76 | 0.44 | 0.25 | -92.6 |
| ss_hot | 11.45 | 11.34 | 1.16 | 0.90 | 0.48 | 0.21 | -91.6 |
| ff_cold | 8.28 | 8.09 | 1.57 | 0.63 | 0.40 | 0.29 | -94.0 |

Against the X2 stack (10.97, 11.72 and 9.30 ps at tt, ss_hot and ff_cold) the estimate falls by 1.4 ps at tt and 1.0 ps at ff_cold but only 0.27 ps at ss_hot, which keeps 4.6% under the 12 ps row. It falls because the ring carries 1.2 times the current at the same swing and its tails have 1.2 times the gate area at the same overdrive.

The split of the ring's share among its devices stopped on both stacks since X2, because the noise bench's groups did not place the cascodes M60 and M78. They now go with the tails and the replica (caa8e74). The noise bench on each model bench's parameter file then splits the ring's share as below (split error 0.76% at tt and 0.06% at ss_hot).

| Group | tt (ps) | ss_hot (ps) |
|---|---|---|
| Switching pairs, loads and latch | 6.11 | 8.02 |
| Tails and cascodes | 5.59 | 6.62 |
| Replica and swing reference | 4.49 | 4.42 |
| Fine line | 1.19 | 1.09 |
| Bias | 0.20 | 0.29 |
| Filter resistors | 0.00 | 0.00 |
| Rest | 0.08 | 0.10 |
| Groups together (rss) | 9.49 | 11.35 |

The switching devices lead. They are unchanged by this resize, so the next step in jitter is the cell's own width and current, as the jitter estimate's document says.

## Ring core alone

Least band-edge margin of the ring core's own configuration (ring bench, ring_core.toml, on the schematic of c62c735), against 50.9, 47.7 and 44.6% at tt, ss_hot and ff_cold on 148063c:

| Corner | Slow 0 (MHz) | Slow 63 (MHz) | Fast 0 (MHz) | Fast 63 (MHz) | Margin (%) |
|---|---|---|---|---|---|
| tt | 240.6 | 1235.0 | 318.6 | 1612.6 | 39.8 |
| ss_hot | 202.1 | 1045.5 | 290.6 | 1357.7 | 47.2 |
| ff_cold | 265.8 | 1412.3 | 337.3 | 1838.7 | 33.6 |
| ss_cold | 213.4 | 1115.4 | 282.1 | 1461.3 | 46.6 |
| ff_hot | 292.3 | 1401.4 | 395.6 | 1819.7 | 26.9 |

The bottoms rise with the tops, so the least margin now lies at ff_hot, where the fast band's code 0 reads 395.6 MHz against its 550 MHz limit.

## Open

- The noise split at ff_cold was not run on c62c735.
- The code step ratio, a printed figure, reads 1.67 at tt and 2.19 at ss_hot on the schematic, and 2.54 at ss_hot on the wire-load estimate.
- The fast band's top at ss_hot reaches 880 MHz only if the redrawn cell keeps its ring nets near the estimate's wiring. On the first extracted cell's wiring it would read about 857 MHz.

## The pump fault after the resize

The sign-off run of `.ci/run` on commit 66e86bd no longer caught the planted pump fault (one UP
steering switch driven by the wrong phase). With it the pump bench reads a reference spur of
-67.0, -59.8 and -51.6 dBc at tt, ss_hot and ff_cold, against -84.2, -80.2 and -82.0 without it,
so the fault still shows, but inside the row's -35 dBc. Before the resize the same fault left no
spur at ss_hot. The resized ring runs the loop at 5 pump units at every corner with a higher Kv,
and the faulty loop now settles. No fix is made yet: the fault stands in signoff/pending as a
listed miss until a row or an own test of the pump catches it. The pump's steering check now
catches it (note "Pump: steering check").
