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

## Fourth attempt: the lock voltage measured on the open top

The design review, D4, found the cause of what the third attempt left. The transistor run's lock
voltage came from the preset's fitted chord, scaled to the open-loop run, and that chord misses
the extracted top's slope, so the transistor run started off 800 MHz (0.05% slow at tt, 0.03% fast
at ss_hot, 0.08% slow at ff_cold). Its feedback edge drifted a constant +10, -7 and +16 ps a
reference cycle, most of the figure against a 200 ps step. The step less a run without the step
agreed with the model's same difference to 3.7 / 5.6 / 4.4%.

The loop bench now measures the lock voltage:

- A second open-loop run of the whole top (open_chord) is run at the chord's estimate, and the
  lock voltage is taken where the secant through the two open runs gives 800 MHz. The transistor
  run's first feedback edge is taken on the same line.
- The transistor comparison's ring is the preset line through 800 MHz at that lock voltage, with
  the fitted curve's local slope there (model.fit with --preset-vctrl and --preset-hz).
- The settling comparison keeps the scaled fitted curve that its d_osc runs, through its straight
  interpolation at the chord's estimate, where the settling run locks (model.fit with
  --preset-vctrl). The noise bench's call of model.fit, with neither option, is unchanged.
- The open top's frequency at the lock voltage is read in the transistor run itself. Up to its
  first comparison that run is the open-loop deck at the lock voltage with the pump enabled but
  not yet driven, so the output edges from 5 ns after div_rst falls to the first reference edge
  after the hand-over (25 to about 39 ns, 11 periods) give lock_open_frequency_mhz and
  lock_open_error_ppm. The same span of the open_chord run, against its whole 35 ns window, gives
  the window's own error (lock_window_error_ppm). It is under 60 ppm at every corner, so the
  window measures the lock frequency to well under the few hundred ppm that matter here.

One `signoff sim signoff/pll.toml loop --corner CORNER` a corner, outside CI, extracted ring core,
uncommitted tree on top of 7aa1615 (the tt run was started on 65772e0 with the changes of 7aa1615
already in the tree):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_error_pct (row, at most 20) | 2.34 | 6.08 | 4.02 |
| settling_step_error_pct | 1.82 | 3.44 | 2.02 |
| transistor_step_miss_ps | -2.3 | -0.5 | 4.0 |
| top at the chord's estimate (MHz) | 799.564 | 800.232 | 799.346 |
| secant slope (MHz/V) | 101.9 | 64.9 | 117.9 |
| preset's fitted chord (MHz/V) | 114.7 | 61.2 | 135.9 |
| lock_vctrl_v | 0.9451 | 1.0286 | 0.9918 |
| lock_open_frequency_mhz | 799.988 | 799.961 | 799.944 |
| lock_open_error_ppm | -15 | -48 | -70 |
| lock_window_error_ppm | -8 | -59 | -32 |
| lock_time_us | 0.257 | 0.457 | 0.237 |
| static_phase_error_ps | 27.3 | 49.8 | 17.0 |
| power_mw | 14.28 | 13.13 | 15.94 |
| preset code | 31 | 38 | 27 |
| cpu_s | 603.9 | 705.1 | 566.5 |

The row is met at every corner, and the first feedback edge now misses the intended step by
4 ps or less, against 31.7 / -5.9 / 40.7 ps before. The lock time, static phase error, power and
preset code are those of the last CI run (the power within 0.01 mW), since the settling run does
not depend on the transistor run's start and the power is read in lock. The bench took 603.9 / 705.1
/ 566.5 s of CPU against 581 / 688 / 622 in the last CI run, with other benches sharing the
machine. The open_chord run took 38 s of wall time at tt, in a second tt run by the crossing
script with the machine otherwise idle, which printed the same figures in 546 s of CPU.

The open top at the lock voltage reads -15 / -48 / -70 ppm from 800 MHz, against -545 / +290 /
-818 ppm at the chord's estimate in the open_chord runs. The short window reads low in the
open_chord run as well (-8 / -59 / -32 ppm), so the top at the lock voltage lies within about
40 ppm of 800 MHz at every corner, about 1 ps a reference cycle of feedback drift.

What is left of the agreement is the lesser finding of D4: the first comparison after cp_en
delivers 0.7 to 0.9 fC less than the fitted charge law, a few percent of the step. At ss_hot the
transistor run also pulls in a little faster than the model after the third cycle (-39 against
-27 ps at the tenth).

At the ss_cold crossing, one run of `make crossings ONLY="loop ss_cold"` on the same tree read
6.31% (39.7% before), with the settling comparison at 15.0% (the note on the crossings).
