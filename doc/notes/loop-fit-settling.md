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

## Second attempt: the tangent at the lock voltage

The loop bench's model took, in place of the chord of the segment around the lock voltage, the
tangent there of the parabola through the three fitted levels nearest it, with its value on the
parabola (commit 883645b; the same commit leaves the extraction's capacitors under 0.1 fF out of
the netlist). One `signoff sim signoff/pll.toml loop --corner CORNER` a corner on 883645b, outside
CI, with six runs sharing the machine:

| Corner | Preset code, lock vctrl (V) | step_error_pct | settling_step_error_pct |
|---|---|---|---|
| tt | 31, 0.942 | 48.8 | 5.2 |
| ss_hot | 38, 1.032 | 21.1 | 8.9 |
| ff_cold | 27, 0.987 | 49.3 | 3.4 |

Worse at every corner. The parabola lies above the straight interpolation between the fitted
levels, where the bench puts the lock voltage, by 0.74 MHz at tt, so the model's ring started
0.09% above the 800 MHz that the transistor run was placed at, and its phase error ran on to
-110 ps in ten cycles while the transistor run's reached -1 ps. The slope was right, the anchor
was not: the line must pass through the point that the bench calls lock.

## Third attempt: the local slope through the lock point, and the ring's lag

The model's preset line keeps the parabola's slope at the lock voltage but passes through the
straight interpolation there (commit dd63241), and the model carries the ring's lag behind vctrl
as one pole (commit 47320ef): the plant integrates a lagged control exactly, and the loop's phase
margin, bandwidth and noise shaping take the pole. The lag is fitted to the edges of the preset's
fit run at the window's three levels (the loop bench) or of the 800 MHz code's run at those levels
(the model bench), as one pole shared by the steps. On the fit runs of 883645b it reads 6.1 ns at
tt (code 31), 8.1 ns at ss_hot (code 38) and 4.7 ns at ff_cold (code 27). The period-by-period
frequency after the step from 0.737 to 1.0 V at tt moves about 1.5 ns after the step and then
with a time constant of about 4 ns, settled within 0.1% after 15 ns; the 3 ns and 10 ns of the
first attempt's scratch reading overstated it.

Before the bench runs, model.step was rerun on the transistor runs saved from 883645b (outside the
project), with each ring law:

| Corner | Chord | Chord and lag | Local slope | Local slope and lag |
|---|---|---|---|---|
| tt | 22.5 | 21.0 | 17.6 | 16.6 |
| ss_hot | 25.4 | 25.8 | 22.0 | 21.7 |
| ff_cold | 27.4 | 27.9 | 24.3 | 24.5 |

The lag moves the figure by a point or two. What is left is not the ring's law: at tt the
transistor run's phase error falls by 11 ps in the first cycle against the model's 24 to 31, and
then by about 30 ps a cycle for longer, reaching -1 ps at the tenth cycle where the model
undershoots to -38; at ss_hot the transistor run pulls in faster than the model after the first
cycle and undershoots to -67 ps against -26. The two corners err in opposite directions, so no
single gain or lag of the ring's accounts for both.
