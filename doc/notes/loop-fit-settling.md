# Loop and pump benches: the preset's fit read the fine line before it settled

## Failure

With the ring core extracted in signoff/pll.toml and the preset moved towards the middle of the
window (commit b9463d5), one `signoff sim signoff/pll.toml loop --corner tt` on commit c05ba12,
outside CI, missed the model agreement row: step_error_pct 32.5% against 20%. The preset was code
31 of the fast band at 0.937 V, with a fitted gain of 132.0 MHz/V. The settling run, whose
oscillator is the fitted curve, agreed with the model to 8.1%, so the difference lay between the
fitted curve and the transistor ring. The transistor run's phase error fell from 220 to 0 ps in
ten reference cycles, the model's from 220 to -46 ps, and in the first cycle the transistor run
moved 9 ps against the model's 38.

## Cause

The fit holds the preset code and steps vctrl through five levels, and it allowed 6 ns after
each step before its 16-period window. A scratch run of the same deck on the same header, with
each level held 100 ns, gave the ring's frequency period by period. After the step from 0.737 to
1.0 V it moved about 3 ns late and then with a time constant of about 10 ns, and it was within
0.03% of its settled value 35 ns after the step:

| vctrl (V) | Fit with 6 ns (MHz) | Settled (MHz) |
|---|---|---|
| 0.474 | 761.4 | 763.3 |
| 0.737 | 772.1 | 780.5 |
| 1.000 | 806.8 | 810.7 |
| 1.263 | 828.9 | 832.0 |
| 1.526 | 841.7 | 844.1 |

The fitted gain between 0.737 and 1.0 V was therefore 132 MHz/V against a settled 115, and the
model and the settling run's oscillator, which both take that curve, ran a loop about 15% wider
than the ring's. The lag itself is the V2I and the fine line: on the extraction the fine line
carries 358 fF of wiring to the four cells' fine tails, which the schematic had not.

## Fix

Each level now settles for 30 ns (oscillator::fit_settle) before its window, which the loop and
pump benches both take through the preset search. The lag of about 13 ns between vctrl and the
ring stays in the circuit; the loop model does not carry it, so the first cycle after a step
still differs between the model and the transistor run.

## Result

One `signoff sim signoff/pll.toml loop --corner CORNER` a corner on commit fd4c72f, outside CI,
with the settled fit:

| Corner | Preset code, vctrl (V) | Fitted gain (MHz/V) | step_error_pct | settling_step_error_pct |
|---|---|---|---|---|
| tt | 31, 0.913 | 114.0 | 23.9 | 5.1 |
| ss_hot | 39, 0.831 | 82.5 | 11.2 | 5.1 |
| ff_cold | 27, 0.955 | 135.3 | 29.2 | 3.0 |

The model agreement row is met at ss_hot and missed at tt and ff_cold, so it stands in
signoff/pending with these figures after this first attempt. The transistor run still pulls in
more slowly than the model: at tt its phase error falls from 231 to 0 ps in ten cycles, the
model's to -40 ps. A scratch linear loop simulation outside the project, with the fitted filter,
the pump's charge law and the fitted gain, came within 3% of the transistor run only with the
gain at 0.75 of the fitted chord and a lag of 3 ns and 10 ns; the gain alone at 0.75 gave 7%, the
lag alone 17%. Near the lock point the curve bends (115 MHz/V below 1.0 V, 81 above it, settled),
so the chord of the two levels around vctrl overstates the local gain. The next attempts are the
model's: the local slope at the lock point from three levels, and a first-order lag between vctrl
and the ring's frequency fitted from the same step. The circuit's own lag comes from the fine line
and the replica's loop, whose wiring the extraction adds (358 fF on ifine and 483 fF on vbp).

A scratch rerun of model.step on the saved runs of fd4c72f, outside the project, with the two
levels' chord replaced by the tangent at the lock voltage (from a quadratic through the three
fitted levels around it: 103.6 against 113.6 MHz/V at tt, 125.4 against 134.5 at ff_cold, 79.0
against 82.3 at ss_hot), gave 18.9% at tt, 25.1% at ff_cold and 9.1% at ss_hot. The local slope
alone therefore meets the row at tt but not at ff_cold, where the lag has to be carried as well.
Neither change is in the model yet.
