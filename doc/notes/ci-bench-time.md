# Benches over their time-outs on two cores

The first sign-off run in CI gave no figure at all. The osc bench at tt had not finished after
its 30 minutes and the loop bench after its 60, so every row of both benches failed. CI runs on
two cores, where the benches had been sized on eight. signoff hands each command bench one core,
but the osc bench ran its four sweeps side by side and the loop bench its two preset sweeps, so
six benches' worth of ngspice processes shared two cores.

The CPU time was larger than it looked, too. The oscillator deck costs 0.45 s of CPU a simulated
nanosecond at 20 ps steps, about 9 ms a time point for its 250 devices. The whole top has about
1000 (the divider's kit latches, the PFD, the logic's kit buffers and flops), and costs 1.8 s a
nanosecond. A 3 us closed loop on transistors is therefore about 5,400 s of CPU a corner, far
over the 30 minutes for which the specification allows one settling run.

The fixes:

- The benches run their decks one after another, in the one core that signoff gives them.
- The osc bench holds each code for 8 periods of its typical frequency and leaves the first two
  out. The frequency is within 0.1% two periods after a nine-code step, so the 12 ns gap that
  came before the 8 measured periods was longer than it needed to be. The code and band inputs
  are ideal sources with 200 ps edges in place of kit buffers, and the decks use KLU, which
  saves a tenth. The bench went from about 3,100 s of CPU at tt, estimated from a run of eight
  codes, to 633 s.
- The loop bench uses the specification's two runs. The settling run keeps bias, pfd, cp, lpf,
  wincomp and the reference buffer on transistors and takes the oscillator and dividers as a
  d_osc and d_fdiv fitted at the corner, so its time step follows the pump and filter. Ten
  reference cycles of the whole transistor top, started inside the lock window, then show 16
  output cycles a reference cycle and a correction of the right sign at each comparison.
- The preset search reads every eighth code at the middle of the window and then holds one code
  at five levels of vctrl, in place of two sweeps of all 64 codes.

A first fitted oscillator had three points, the window's thresholds and middle, and extrapolated
its last segment. The settling run's vctrl swings about 0.3 V past the preset, beyond the upper
threshold, where the real ring's gain falls (at tt 27 MHz/V above the threshold against 45 below), so the fitted loop pulled in too hard and undershot
to -578 ps against -350 ps on transistors. The fit now has five levels, one step beyond each
threshold. The fitted divider's delay also came first as a round 1 ns, which put an output edge
50 ps from the reference edge, and a count of 15 restarted the lock run at 0.98 us. The delay now
keeps the feedback edge's place among the output edges as the open-loop run measures it.

The first transistor runs stopped 2 ns after their last reference edge, and the bench failed
when it read vctrl 5 ns after that edge to judge the correction. The run now goes on 6 ns past
it.

The settling run first took steps of at most 200 ps and needed 152 s at tt. At 500 ps every
phase error of the first 40 comparisons agreed within 4 ps and the lock time to the picosecond,
in 90 s, so the run now takes 500 ps.

The CPU times and figures above come from runs of single benches outside signoff, with
signoff's own tt header, on the schematic. In the sign-off run on two cores that followed, the whole run took 34 minutes. The loop bench
gave 0.577, 1.797 and 0.377 us of lock time at tt, ss_hot and ff_cold, against 0.499, 1.779 and
0.379 us when the whole loop ran on transistors. The shorter dwell costs the least fine span some
precision. At ss_hot it reads 1.403 code steps against 1.447 with the old gap, and the same
waveforms read with 3, 4 or 5 periods left out give 1.54, 1.47 and 1.37, because at the top codes
a step is about 4 MHz and a few periods measure it to a few percent. The row was missed before
and stays open.

## On the extracted ring core

With the ring core extracted in signoff/pll.toml, `.ci/run` on a clean clone of d1bac4a took 84.0
minutes (5040 s) on two cores (taskset -c 0,1, empty HOME), over the 75-minute bound; the
crossings ran on four other cores of the machine for its first 47 minutes. The spec check of
pll.toml took 4686 s, and the benches' own CPU times add up to 9270 s over the three corners, so
the two cores were busy throughout:

| Bench | tt (s) | ss_hot (s) | ff_cold (s) | On the schematic, a corner (s) |
|---|---|---|---|---|
| osc | 1333 | 1381 | 1263 | 551 to 623 |
| model | 789 | 846 | 948 | 598 to 638 |
| loop | 770 | 735 | 720 | 348 to 444 |
| pump | 181 | 176 | 130 | 56 to 64 |

The planted faults, which reran the model bench at three corners before, now run their own checks
and took 17 s. The extracted ring costs about twice the schematic's CPU for each simulated
nanosecond in the osc bench, and the model bench's jitter estimate about four times, most of it
in the kicked ring's transient. One osc deck at ss_hot (300 ns of the fast band at vhi) took 108 s
with the whole extraction and 89 s with its 684 coupling capacitors under 0.1 fF left out, beside
each other while other runs shared the machine, and the frequency it read moved by 0.02%; left out below
1 fF, the ring ran 6% faster, so that threshold is too high. Leaving the smallest capacitors out is
the first lever to try; if every bench gained as that deck did, the spec check would take about 64 minutes. It was
made after that CI run (below).

## Three levers on the extracted ring core

Scratch runs outside the project, each of one deck of the osc bench's kind (the fast band at
ss_hot at vhi, cut to 350 ns), beside each other with one thread each, compared for CPU time and
for the frequency in every 20 ns window against the run without the change:

| Change | CPU (s) | Against (s) | Largest change of frequency |
|---|---|---|---|
| Capacitors under 0.1 fF left out of the merged extraction (684 of 2,482; 28 fF of 15.7 pF) | 70.5 | 78.6 | 0.08% |
| The same under 0.3 fF (1,230; 125 fF) | 79.8 | 91.2 | 1.05% |
| Newton's vntol 1e-5 V and abstol 1e-11 A, with the deck's reltol of 5e-4 | 74.1 | 90.4 | 0.0004% |
| method=gear | 85.9 | 90.4 | 0.72% |
| reltol 1e-3 | 84.5 | 90.4 | 0.004% |

The first and third are taken: `scripts/merge_parallel.tcl` leaves out capacitors under 0.1 fF
and the dummies tied off to one rail (seven merged devices of 280 units), and signoff/pll.toml's
spice options loosen vntol and abstol. The threshold of 0.3 fF and gear move the frequency too far,
and reltol is kept at 5e-4 in the osc decks for the time-step failure noted above. The model
bench's kicked ring (noise_isf at tt) gains little from the tolerances, 326 s against 335 s, and
reads the same phase shifts within 0.1% of the largest. Shorter settling after a code step was
also measured and not taken (the ring core note on the fine line's spine: the readings are still
about 1 MHz low 10 ns after a step, from the replica's loop). The model bench is listed second in
signoff/pll.toml, after the osc bench, so that the two longest benches start first.

## The same decks run once, and the runs side by side

The sign-off run of `.ci/run` on a clean clone of 9426a0e, with the levers above, took 78.6
minutes on two cores (taskset -c 0,1, empty HOME), still over the 75-minute bound. The spec check
of pll.toml took 4412 s; the benches' CPU times added up to 8562 s over the three corners (osc
3391, model 2563, loop 2152, pump 456), so the two cores were busy for all but about 130 s of it.
The pump bench's 130 to 180 s a corner were mostly its preset search, the same coarse sweep and
fit runs as the loop bench's, and the model bench's block fits (divider, pfd, window, filter and
fine line, about 90 s a corner) were the loop bench's decks word for word. The pump bench also
fitted the preset at the window's three levels where the loop bench uses five, and at ss_hot it
kept code 39 where the loop bench moved to 38.

Three changes:

- The bench library keeps the outputs of each deck of a sign-off run in spec/decks, under a key
  made from the deck's text and the text of the header and cells files that it includes from its
  own run folder, their comment lines left out. A bench that meets the same key at the same
  corner copies the outputs in place of running the deck and says so on its log. A deck is kept
  only when all that it writes is named after it and it ran without error. ngspice gives the same
  outputs for the same input, so no figure depends on which bench ran first; the tests run one RC
  deck from two run folders (tests/deck_cache.test).
- The pump bench searches at the loop bench's five levels, so that both land on the same code and
  run the same decks, and the loop, model and pump benches hold the same cells, so that signoff
  writes them the same cells file. In one `signoff sim signoff/pll.toml loop pump --corner tt
  -j 1` outside CI, the pump bench took the coarse sweep and the fits of codes 32 and 31 from the
  loop bench and spent 19.3 s of CPU, against 179.6 s in the CI run; its spur moved from -84.6 to
  -85.0 dBc with the five-level fit, and the loop bench's figures did not move.
- `.ci/run` starts the tests and both sign-off configurations side by side, so that the ring
  core's DRC, LVS and extraction and the tests, which each hold one core, share the machine with
  the PLL's benches. Each writes its own log, which the script prints once all have ended.

signoff orders its runs by the rows of the specification that need them (osc, loop, model and
pump), not by the benches' order in the configuration, which an earlier comment in
signoff/pll.toml had claimed. The model bench therefore runs after the loop bench at every corner
on two cores, and finds its block fits done.

The sign-off run of `.ci/run` on a clean clone of 91e8db8 then took 69.6 minutes (4175 s) on two
cores (taskset -c 0,1, empty HOME). The ring core's configuration and the tests finished beside
the PLL's first benches, and the spec check of pll.toml took 4111 s. The benches' CPU times
added up to 7247 s:

| Bench | tt (s) | ss_hot (s) | ff_cold (s) | On 9426a0e, tt / ss_hot / ff_cold (s) |
|---|---|---|---|---|
| osc | 934 | 846 | 1036 | 1114 / 989 / 1289 |
| model | 712 | 799 | 957 | 828 / 839 / 896 |
| loop | 581 | 688 | 622 | 831 / 697 / 624 |
| pump | 27 | 22 | 23 | 180 / 146 / 130 |

The osc and loop benches ran the same decks as before, so their lower times at tt are not from a
change of theirs: a bench's CPU time moves from run to run with what shares the machine (one
300 ns osc deck at ss_hot took 52.6 and 58.7 s in two scratch runs beside different neighbours). The pump bench took its coarse sweep and fits from the
loop bench at every corner, and the model bench its block fits (each log says which). Every
figure of the osc, loop and model benches is the one that the runs outside CI on e7459dd printed;
the pump bench's spur is -85.0, -82.2 and -86.6 dBc at codes 31, 38 and 27. For the last 8
minutes of the spec check the model bench at ff_cold ran alone, since signoff starts the runs in
the order of the rows.

The issue that asked for the bound offered one more lever: the jitter estimate in a bench of its
own, so that the filter fault would rerun only the fits and loop dynamics. The planted faults
already run their own checks (22 s in this run), and the jitter row of the specification reads
model.jitter_rms_ps, the model bench's figure, so the estimate stays in that bench.

The next sign-off run of `.ci/run`, on a clean clone of 31945b6 (the same benches, with one unused
line gone from the loop bench and the CI script's logs named once), printed the same figures and
took 88.4 minutes (5301 s) on two cores, over the bound. Its benches' CPU times added up to
9258 s against 7247: the osc bench at tt took 1420 s against 934 for the same four decks, with
nothing else running on the machine. The CPU time of one deck thus moves by half from run to run
here, and 69.6 minutes does not show the bound held; ci:time stays open with both runs.

## Every bench on its own runs

The deck cache broke the sign-off's rule that benches share no results (the design review, D2),
so it went, and each bench now runs its own decks at its corner: the pump bench its own preset
search, and the model bench its own block fits. The jitter estimate left the model bench for a
noise bench of its own, whose fits are the preset search, the ring's lag and the block fits
(the design review, D3), and the loop bench gained a second open-loop run of the whole top for
its lock voltage (D4). The osc bench's lever, a step of a fiftieth of each code's period, was
run and not taken: it moved the readings by up to 0.28% and saved 3% of CPU
(`doc/notes/osc-time-step.md`).

The sign-off run of `.ci/run` on a clean clone of ea7f474, with an empty HOME on two cores
(taskset -c 0,1), passed in 97.9 minutes (5871 s). The spec check of pll.toml took 4760 s and its
fault phase 1068 s; the tests and signoff/ring_core.toml (drc, lvs, pex, its row at five corners
and its fault, about 13 minutes) ran beside the PLL's first benches. The benches' CPU times:

| Bench | tt (s) | ss_hot (s) | ff_cold (s) | Sum (s) |
|---|---|---|---|---|
| osc | 1033 | 909 | 896 | 2838 |
| loop | 729 | 668 | 662 | 2058 |
| noise | 565 | 609 | 566 | 1740 |
| model | 425 | 393 | 402 | 1220 |
| pump | 167 | 214 | 154 | 535 |
| filter fault (model bench, R1 at a tenth) | 327 | 343 | 375 | 1045 |

The benches add up to 8391 s, and the three faults to 1068 s of wall time, nearly all of it the
filter fault's model bench. The logic bench and the other two faults take under a minute.

That leaves about 2 minutes under the 100-minute bound on two cores for the corrector's bench,
at this run's rate; the review of the plan (F1) had counted on the osc bench halving, which did
not happen. On all eight cores of the machine `.ci/run` took 40.1 minutes (2407 s) on a clean
clone of 9656d6b, whose benches are those of ea7f474 with the loop bench's secant written
through its line procedure, and printed the same figures in spec/values.csv. Both times are over
the 30 minutes that the specification aims at, so ci:time stays open.
