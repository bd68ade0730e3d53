# ring_core: the replica loop rang after a large code step

The model bench at ss_hot, run on this cut merged with newer loop, logic and pump changes, read the
ring's tuning table wrongly (ring_fit_error_pct 3.09 against 0.12 at tt), and its loop then missed
the phase margin and bandwidth rows (49.2 degrees and 0.49 MHz). The osc bench at ss_hot on the
same tree read Kv from 66.8 to 85.6 MHz/V, so the ring itself was not at fault. The model bench's
ring decks step through codes 0, 12, 24, 30, 36, 48 and 63 in one transient and read each code over
three periods from 6 ns after the step. After such a step the replica's amplifier slewed vbp and
then rang for about 10 ns, so the window caught the ring well off its settled frequency. The osc
bench steps one code at a time and did not show it.

## Cause

A 12-code step doubles the replica's tail current at code 0. The replica's output falls by
0.4 V, the amplifier's pair switches fully, and the 67 uA tail slews the 6 pF on vbp at about
11 mV/ns. While the output is low the load runs near saturation, so the replica's gain from vbp
is several times its small-signal value at the settled point and its output pole moves down to
the loop's crossing. The loop then overshoots by about 7 mV of vbp, and the ring ran at 594 MHz
against a settled 487 MHz 8 ns after a step from code 0 to 12.

More current or less capacitance alone made the slew faster but the ringing worse, since both
raise the crossing towards the replica's pole. A resistor in series with the capacitor puts a
zero below the crossing, and the loop then settles like a single pole. The resistor's noise
reaches vbp mainly above the loop's crossing. The noise bench at tt with the plan's parameter
file gives 16.08 ps with the fix against 16.03 ps without it.

## Fix

- The amplifier's tail is 40 units (133 uA at tt) instead of 20.
- The vbp capacitor is a 36/14 um PMOS (about 4.2 pF) instead of 36/20 um.
- One square of res_high_po_1p41 (R6) sits between vbp and the capacitor.

## Attempts

Each figure is from a scratch transient of the osc bench's circuit (bias, ring_core, v2i,
scl2cmos and div2) on the schematic with the header that signoff writes for the corner, fast
band, vctrl at 1.2 V, filt_fast high. Codes are held for 40 ns each. The error is the mean
frequency over the fits' window (from max(2 periods, 6 ns) after the step, three estimated
periods long) against the mean from 25 to 39 ns after the step.

| Amplifier tail | Capacitor on vbp | Series resistor | 0 to 12 | 12 to 24 | 36 to 48 | 48 to 63 |
|---|---|---|---|---|---|---|
| 20 units | 6 pF | none (committed third cut) | +8.63% | +7.18% | +3.60% | +2.34% |
| 40 units | 6 pF | none | -2.93% | -3.98% | | |
| 60 units | 6 pF | none | -3.89% | -6.03% | | |
| 40 units | 4.2 pF | none | +2.42% | -3.98% | | |
| 60 units | 3 pF | none (rings for 40 ns) | +6.47% | +6.59% | | |
| 20 units | 6 pF | 1 square | -1.14% | -0.73% | | |
| 20 units | 6 pF | 2 squares | -1.38% | -1.47% | | |
| 20 units | 6 pF | 4 squares | -0.70% | -2.36% | | |
| 40 units | 6 pF | 0.5 square | -0.10% | -0.35% | -0.49% | -0.67% |
| 40 units | 6 pF | 1 square | -0.14% | -0.58% | -0.77% | -0.99% |
| 40 units | 6 pF | 2 squares | -0.52% | -0.04% | | |
| 60 units | 6 pF | 1 square | -0.10% | -0.44% | -0.76% | -1.14% |
| 40 units | 4.2 pF | 1 square (final) | +0.04% | -0.32% | -0.23% | -0.33% |
| 60 units | 4.2 pF | 1 square | +0.11% | -0.29% | -0.25% | -0.63% |

All rows are at ss_hot. With the series resistor the remaining error is a slow tail with the
resistor and capacitor's time constant, largest at the top codes where the replica's gain is
least, so the smaller capacitor settles the top codes better. The final circuit reads -0.07% and
-0.14% at tt and -0.05% and -0.12% at ff_cold for the steps from 0 to 12 and 12 to 24 in the
same transient. At ss_hot the ring runs fast for one period while vbp slews and is within 0.5%
of its settled frequency 7 to 9 ns after a 12-code step.

The third cut's schematic with 40 units, 6 pF and one square was run once through
`signoff sim signoff/pll.toml model --corner ss_hot` (commit 8843ec8): ring_fit_error_pct 0.21,
phase_margin_min_deg 63.4, bandwidth_min_mhz 1.30 and a jitter estimate of 14.17 ps. The same
bench on the final circuit (commit b3d338d) gave 0.25, 63.5, 1.34 and 14.14 ps, and its runs at
the other corners are in the third-cut note.
