# ring_core: third cut held back from the design

The third cut of the ring core draws the tails as "lithe-strobe architecture", section "Tails
and noise", gives them: every inverter of the four delay cells has its own base tail and six
binary code tails of one unit device, steered into VDD when off, on a coarse line vtail behind
7.4 MOhm of res_xhigh_po with about 18 pF of tail gate (a corner near 1.2 kHz) and an lvt
transmission gate on filt_fast across it. The V2I's tails sit on vtail, the replica runs at twice
an inverter's scale on the same code, and only the swing reference is filtered. The delay cell
is its own schematic, placed four times. The cut and its design notes are kept on the branch
recorded in the history at commit de8247a and, with the replica fix below, be34df5 (`doc/notes/ring_core-third-cut.md` there), and the
schematic of the design is still the second cut.

The cut takes the jitter estimate from 131.8 ps to 12.6 ps at tt, but it was not merged, because
the model bench misreads it at ss_hot and the whole CI would no longer fit its time.

## Runs on the merged tree

The cut was merged with the loop, pump and logic changes of this tree on a scratch branch, and
each bench ran once with `signoff sim` at each corner, on the schematic:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Fast band, code 0 at vlo and code 63 at vhi (MHz) | at most 550, at least 800 | 262.8, 1431.0 | 213.8, 1141.8 | 321.4, 1784.1 |
| Slow band, code 0 at vlo and code 63 at vhi (MHz) | at most 400, at least 600 | 202.6, 1146.2 | 154.5, 918.3 | 253.8, 1429.0 |
| Least fine span (code steps) | at least 1.5 | 2.66 | 1.96 | 2.92 |
| Lock time (us) | at most 1.6 | 0.817 | 1.137 | 0.597 |
| Static phase error (ps) | at most 150 | 34.3 | 53.8 | 21.3 |
| Model against the transistor run (% of step) | at most 20 | 16.2 | 4.2 | 14.6 |
| Power in lock (mW) | at most 16 at tt | 7.68 | 6.88 | 8.93 |
| Least phase margin (deg) | at least 50 | 62.1 | **49.2** | 60.5 |
| Least and greatest bandwidth (MHz) | 1 to 5 | 1.84, 2.60 | **0.49**, 1.95 | 2.30, 3.33 |
| Jitter estimate (ps rms) | at most 12 | 12.59 | 13.66 | 10.68 |
| Reference spur (dBc) | at most -35 | -83.8 | | |

The tt figures of the osc bench come from the cut's own branch, and the pump bench ran at tt
alone. The jitter by source at tt is 8.06 ps from the replica and its amplifier, 6.82 ps from
the switching pairs, loads, cross pairs and latch, 6.41 ps from the cells' tails, 1.20 ps from
the fine line and 0.22 ps from the bias line behind the filter, against the plan's 2, 4, 3 and
1 ps.

## Why the model misses at ss_hot

The least phase margin at ss_hot falls at N = 10, fast band, code 14, where the model's fit
gives Kv = 24.7 MHz/V, while the osc bench at the same corner reads 66.8 to 85.6 MHz/V over every
code. The ring is right and the fit is wrong. The model's ring decks step the code inside one
transient (0, 12, 24, 30, 36, 48, 63) and read each code after max(2 periods, 6 ns). At ss_hot
the replica's amplifier (16/1.5 um pair on 67 uA, 6 pF on vbp) slews and rings after a step of
12 codes: in the run at vhi the ring read 259.9 MHz at code 0 and then 538, 491, 429, 460 and
494 MHz over the 12 ns at code 12. The osc bench's one-code steps settle within its 6 ns. The
fit error at the held-out code rose to 3.09% at ss_hot against 0.12% at tt.

The fault is the circuit's, since the logic's search steps the code by up to 32 at once. The
fix is a replica loop that settles a large step without ringing (more amplifier current, less
capacitance on vbp or a damping compensation), kept quiet enough for the jitter budget. A longer
settle in the fit decks alone would cost about 200 s of CPU a model bench run.

## Replica step fixed on the branch

On the cut's branch the replica's amplifier then got twice the tail current (133 uA at tt), a
smaller capacitor on vbp (about 4.2 pF) and one square of res_high_po_1p41 in series with it,
whose zero damps the loop (schematic at commit b3d338d, `doc/notes/ring_core-replica-step.md`
there). The fit decks' reading after a 12-code step at ss_hot went from 8.63% to 0.04% off the
settled frequency. One `signoff sim` of the model bench a corner on that schematic gave:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Least phase margin (deg) | 62.1 | 63.5 | 60.5 |
| Least and greatest bandwidth (MHz) | 1.81, 2.61 | 1.34, 1.96 | 2.30, 3.34 |
| Jitter estimate (ps rms) | 12.85 | 14.14 | 10.62 |
| Ring fit error at the held-out code (%) | 0.07 | 0.25 | |

The loop bench at tt and ss_hot gave 0.737 and 0.797 us of lock, 31.2 and 40.9 ps of static
phase error and 17.7 and 10.7% against the transistor run, and the ring bench kept 36.3 to
52.9% of band-edge margin at its five corners. The loop bench at ff_cold, the pump bench and the
osc bench at tt and ff_cold were not run on that schematic, and none of these runs was made on
the merged tree. The jitter row is still missed at tt and ss_hot, and the agreement at tt rose
to 17.7% because the loop bench's five-point preset curve has a knee near the new lock voltage.

## Time

On the merged tree the osc bench took 484 to 561 s of CPU a corner, the loop bench 450 to 580 s
and the model bench 579 to 640 s, against 417 to 479, 335 to 441 and 511 to 559 s with the
second cut. With the filter fault, which reruns the model bench at every corner, that puts the
whole CI at about 75 minutes on two cores, the bound of the specification's CI time.

## Merged

The cut was then merged with the replica fix, and its replica was raised to twelve times an
inverter for noise (design note "ring_core: replica noise"). The bench cuts of the design note on
bench time took back part of the time. The merged tree needed four more repairs, each run once:

- The jitter split placed no group on the vbp capacitor's series resistor, which the replica fix
  had added, so the split printed nan. The resistor now sits in the replica group.
- The ring-top table of the div2 and div23 block benches was retaken on this ring.
- The plant's bias-line time constants come from the ring_core_line block bench and the
  filter's drawn values, in place of the plan's.
- The pump fault still fails the spur row, now at ss_hot, where pll_icp's 6 units switch on the
  faulty branch. There the loop settles 4.5 ns off and the bench gives no spur. At tt and ff_cold,
  at 5 units, the spur rose from -84.5 to -64.1 and -58.9 dBc.
