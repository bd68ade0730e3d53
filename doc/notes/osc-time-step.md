# Oscillator bench: a longer time step at the slow codes

The osc bench runs four continuous sweeps of all 64 codes (two bands at the window's two
thresholds), each with a fixed maximum step of 20 ps. That is 35 to 50 steps a period at the top
of the fast band and over 250 at the slow band's code 0, so a step of a fiftieth of each code's
period looked like a large saving. ngspice takes one maximum step a run, so the sweeps would be
split into runs of codes with similar periods, each with its own 12 ns start-up.

We tried it and kept the fixed 20 ps step. The coarser step moves the readings by up to 0.28%,
the splits move the first codes of each run by up to 0.26%, and the bench's CPU time fell by 3%.

## The rule that was run

Each code's step was its period from the bench's estimate table over 88, and never under 20 ps.
The estimate is ss_hot's at the middle of the window, and at tt the ring runs 1.55 times faster
at code 0 at the upper threshold, so 88 keeps about 50 steps a period at ff_cold. Consecutive
codes shared a run while the smallest of their steps was at least 0.7 of the largest, and a run
took its smallest step. The slow band became four runs (55.6, 37.6, 25.6 and 20 ps) and the fast
band three (40.8, 27.3 and 20 ps), fourteen decks in all.

Both columns are one `signoff sim signoff/pll.toml osc --corner tt` on the extracted ring core,
the first on the decks of 65772e0 and the second on an uncommitted tree on top of 65772e0 with the
rule above. The first printed the figures of the CI run on 91e8db8.

| Figure | 20 ps | Split, a period over 88 |
|---|---|---|
| slow_band_min_mhz | 189.077 | 188.893 (-0.097%) |
| slow_band_max_mhz | 985.688 | 985.716 (+0.003%) |
| fast_band_min_mhz | 241.861 | 241.594 (-0.110%) |
| fast_band_max_mhz | 1270.85 | 1270.88 (+0.002%) |
| fine_span_steps | 2.636 (slow, code 48) | 2.603 (fast, code 47) |
| code_step_ratio | 1.680 | 1.760 |
| kv_min_mhz_per_v, kv_max_mhz_per_v | 73.59, 97.97 | 73.50, 97.90 |
| time points written | 221,308 | 188,569 |
| cpu_s | 756.2 | 734.5 |

Per code, the readings moved by -0.28% (fast band, code 4, upper threshold) to +0.26% (slow band,
code 15, lower threshold). The fine span moved by 0.033 steps and the code step ratio by 0.08.

## Why the readings moved

Two effects, of opposite sign, were separated with scratch decks of the bench's own kind, written
by the library of 65772e0 with the maximum step edited, on the header and cells of the tt run
above (extracted ring core), each deck in an ngspice run of its own under signoff's start-up file.

- The trap method's phase error. A code's frequency reads low by about k (h/T)^2 at step h and
  period T, with k from 7 to 12 at the codes measured. At 50 steps a period that is 0.3 to 0.5%.
  Tightening trtol to 1 or chgtol to 1e-17 did not recover it, because the step is set by the
  maximum step and not by the truncation error control at the deck's reltol of 5e-4.
- The sweep's history. A code held alone from the start reads higher than the same code in the
  continuous sweep (slow band code 28 at the lower threshold 560.20 to 560.36 MHz over 16 windows
  against 559.10, fast band code 7 369.85 to 369.94 against 368.82). Each code step upwards
  leaves a slow tail that two periods, or 10 ns, of settling do not remove, and the sweep lags
  behind by about 0.2 to 0.3% at the codes measured (slow band codes 15 and 28, fast band codes
  7 and 17). A run that starts at a later code reads that code settled, and its readings fall
  back to the sweep's over about ten codes.

| Four codes of one deck, maximum step | Change against 20 ps |
|---|---|
| Slow band, codes 0 to 3 (189 to 231 MHz), 33 ps | -0.025 to -0.042% |
| The same, 50 ps | -0.074 to -0.113% |
| The same, 80 ps | -0.236 to -0.253% |
| The same, 110 ps | -0.433 to -0.555% |
| The same, 50 ps with trtol=1 | -0.074 to -0.092% |
| The same, 100 ps with chgtol=1e-17 | -0.044 to -0.084% |
| Slow band, codes 30 to 33 (585 to 617 MHz), 30 ps | -0.093 to -0.127% |
| The same, 40 ps | -0.254 to -0.297% |

The fast band's codes 60 to 63 at the upper threshold read 0.54 to 0.61% lower at 20 ps than at
10 ps (1236.9 against 1243.9 MHz at code 60), so today's fast band top carries that bias.

## Why the CPU time fell so little

- Over half of the simulated time stays at 20 ps (the slow band from code 28 and the fast band
  from code 17). Those codes are held for 10 ns of settling and three short periods, and their
  own steps under the rule, 20 to 30 ps, are close enough to join the last run.
- The cost of a time point rises with the step. In the scratch decks of the slow band's codes 0
  to 3 it went from about 3.2 ms at 20 ps to 5.2 ms at 50 ps and 7 ms at 110 ps, after about 2 s
  for the models, the cells and the operating point, so 2.3 times fewer points at 50 ps took 0.7
  times the CPU time.
- Each extra run reads the models and cells again, solves its operating point and simulates its
  own 12 ns start-up.

The two bench runs shared the machine with different scratch runs, and the CPU time of one deck
moves by more than 3% from run to run here (the note "Benches over their time-outs on two
cores"), so the saving of 15% of the time points is the firmer figure.

A reading of the split bench should agree with the 20 ps bench's to about 0.05%. Spending all of
that on the step alone, the h^2 law allows about 42 ps at the slow band's code 0 (a 5.3 ns period
at tt), 24 ps at a 2 ns period and 21 ps at 1 ns, before the dearer points and the extra runs.
Every split would also move the first codes of its run by the sweep's lag, 0.15 to 0.26%, which
alone is over that margin. The step of the sweeps therefore stays at 20 ps.
