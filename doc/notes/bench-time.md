# Bench time of the osc, model and loop benches

The osc, model and loop benches run their ngspice decks one after another in the one core that
signoff gives a bench. On the third-cut ring, merged with the current loop, logic and model
(commit b2b13ae), they took 489, 578 and 455 s of CPU at tt and 523, 665 and 579 s at ss_hot,
from one `signoff sim signoff/pll.toml BENCH --corner CORNER` each on the schematic. The plan
gives them 5, 6 and 10 minutes a corner.

## Where the CPU goes

The table splits each bench at tt by deck, from the same runs. Points are ngspice's output rows.
The seconds are wall time from one deck's end to the next, with the machine at a load of 3 to 7
on 8 cores, so they add up to about the bench's own CPU figure.

| Bench | Deck or step | Points | Seconds | Contents |
|---|---|---|---|---|
| osc | slow_low, slow_high | 40,171 each | 131, 134 | 64 codes in 795 ns |
| osc | fast_low, fast_high | 35,432 each | 109, 115 | 64 codes in 701 ns |
| model | 12 ring decks | 51,232 | 174 | 7 codes at 27 C, 3 codes at -40 and 125 C, each band and threshold |
| model | pump | 65 + 65 | 78 | pump and V2I over vctrl, two DC sweeps |
| model | filter, window, divider, pfd | | 27 | |
| model | jitter estimate | | 195 | noise_isf alone 160 s (28,528 points, two rings at 6 ps) |
| model | drift at N = 8 and 16, cold start | | 108 | loop model with pll_ctrl in Icarus |
| loop | coarse, fit26 | 6,447, 8,432 | 20, 29 | preset search |
| loop | open | 3,084 | 42 | whole top, 60 ns |
| loop | settling | 28,118 | 68 | fitted oscillator and dividers, 4 us |
| loop | transistor | 12,530 | 161 | whole top, ten reference cycles |
| loop | pump | 65 + 65 | 68 | as in the model bench |
| loop | offset, divider, pfd, window, filter | | 69 | |

Every transient step of the osc decks and of the model's ring decks sits at the 20 ps limit, so
their CPU follows simulated time, at about 3 ms a point for the oscillator deck.

Two costs bought nothing:

- Each oscillator deck ran 30 ns of start-up before its first code. From its operating point the
  ring's period is within 0.05% of its settled value from the first cycle (osc decks at tt and
  ss_hot, the loop's fit deck at tt), which is the scatter that the 20 ps grid gives a single
  period. The start-up was 1,500 of the 3,364 to 3,731 points of each three-code ring deck.
- The pump deck swept the pump and the V2I together, with the ring core in the matrix. The pump's
  DC needs dynamic gmin stepping at every point of the sweep, even 1 mV apart, and a larger itl2,
  other gmin or source stepping settings, rshunt, vntol and abstol did not change that. The ring
  core made each stepping about six times as costly, and the V2I's sweep ran twice, once with
  each pump direction.

## Cuts

- The oscillator decks of the osc bench and the model's ring decks start their first code after
  12 ns (`oscillator::start`). The first window still opens at least 18 ns after the start.
- The preset search of the loop and pump benches keeps 30 ns (`oscillator::preset_start`).
  Those benches place their runs from its readings to the picosecond, so a run with the short
  start moved the loop's step miss at tt by 1.9 ps and step_error_pct by 1.3 points (see below),
  and the search would save only about 5 s. The ring bench of the ring core alone keeps 30 ns
  too. With 12 ns its code-63 readings after the slew across the band moved by up to 0.19% at
  ss_hot, and the bench takes half a minute.
- The fits sweep the pump alone, with resistors on the ring's and the V2I's bias outputs, and
  the V2I once, with the ring core and a resistor on the pump's bias output. `fits::join_sweeps`
  puts the fine current beside the pump's current in `pump_up.data` and `pump_down.data`, after
  checking that both runs swept the same points. At tt the joined files match the single run's
  within 1e-14 A of pump current and 2e-13 A of fine current.

The settle after each code step (6 ns, or two periods where longer) and after each vctrl step
is unchanged, and so is every count of codes, periods, levels and kicks.

## CPU before and after

The machine was shared while the runs went, at times with 16 ngspice runs on its 8 cores, and
the CPU time of one unchanged deck varied by up to 60% from run to run (ring_125_slow_low took
11.2 s and 17.7 s). The points are exact, and the pairs below ran back to back or side by side.

| Bench | Corner | CPU before (s) | CPU after (s) | Transient points before | after |
|---|---|---|---|---|---|
| osc | tt | 489.3 | 614.6 | 151,213 | 147,605 |
| osc | ss_hot | 522.6 | 591.1 | 151,190 | 147,588 |
| model | tt | 577.6 | 655.3 | 51,232 in the ring decks | 40,432 |
| model | ss_hot | 664.7 | 625.9 | 51,230 in the ring decks | 40,430 |
| loop | tt | 455.0 | 483.1 | | |
| loop | ss_hot | 578.8 | 462.2 | | |
| pump | tt | 77.2 | 73.8 | | |
| pump | ss_hot | 78.2 | 57.7 | | |

| Deck | CPU before (s) | CPU after (s) |
|---|---|---|
| model pump at tt, back to back | 77.6 (pump) | 9.0 (pump) + 30.8 (fine) |
| ring_125_slow_low at tt, side by side | 17.7 | 11.6 |
| ring_27_slow_low at tt, back to back | 20.1 | 17.8 |

At the load of the runs before, the cuts come to about 12 s on the osc bench, 67 s on the model
bench and 35 to 45 s on the loop bench a corner (the loop's pump deck took 68 s at tt and 94 s at
ss_hot). That puts the osc bench near 480 to 510 s, the model bench near 510 to 600 s and the loop
bench near 420 to 530 s. The pump bench runs no deck that changed.

In CI that is about 120 s of CPU a corner for the spec check and 67 s for each of the filter
fault's three model runs, so roughly 5 to 7 minutes off the 70 that the third-cut tree would take
on two cores. This is an estimate from the runs above; `.ci/run` was not run.

## Figures before and after

Each figure is from one `signoff sim` a bench and corner on the schematic, before the cuts
(commit b2b13ae) and after them. The osc and model runs after ran on commit d6d839b, the loop and pump
runs on commit a9dc434 and the ring runs on commit d724da2. The osc and model decks did not
change after d6d839b. Every fit that the cuts do not touch (filter, pump, V2I limits, window, divider, PFD) gave
the same figures to the last digit, and so did the loop, pump and ring benches.

| osc | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| slow_band_min_mhz | 203.48 | 203.47 | 155.19 | 155.16 |
| slow_band_max_mhz | 1148.7 | 1148.6 | 919.50 | 920.62 |
| fast_band_min_mhz | 264.16 | 264.14 | 215.12 | 215.05 |
| fast_band_max_mhz | 1433.3 | 1434.0 | 1141.9 | 1143.2 |
| fine_span_steps | 2.8314 | 2.8008 | 2.2108 | 2.2795 |
| code_step_ratio | 1.4126 | 1.4911 | 1.9799 | 1.8291 |
| kv_min_mhz_per_v | 85.552 | 85.513 | 68.197 | 68.220 |
| kv_max_mhz_per_v | 111.06 | 111.06 | 85.978 | 85.461 |

| model | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| ring_fit_error_pct | 0.0744 | 0.0731 | 0.250 | 0.120 |
| phase_margin_min_deg | 62.121 | 62.120 | 63.479 | 63.391 |
| bandwidth_min_mhz | 1.8074 | 1.7976 | 1.3417 | 1.3342 |
| bandwidth_max_mhz | 2.6113 | 2.6120 | 1.9598 | 2.0086 |
| jitter_rms_ps | 12.85 | 12.87 | 14.14 | 14.31 |
| free_ring_white_dbc_1mhz | -90.164 | -90.161 | -89.192 | -89.209 |
| free_ring_flicker_dbc_1mhz | -95.513 | -95.508 | -120.05 | -119.89 |
| drift_cycle_slips | 0 | 0 | 0 | 0 |
| drift_lol_flags | 0 | 0 | 0 | 0 |
| drift_time_error_ns | 0.8971 | 0.8962 | 1.008 | 0.9908 |
| cold_start_lock_us | 6.96 | 6.96 | 6.96 | 7.04 |

| loop | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| initial_phase_error_ns | 2.0039 | 2.0039 | 2.0046 | 2.0046 |
| lock_time_us | 0.73708 | 0.73708 | 0.7971 | 0.7971 |
| power_mw | 7.7846 | 7.7846 | 6.8579 | 6.8579 |
| static_phase_error_ps | 31.207 | 31.207 | 40.880 | 40.880 |
| static_window_drift_ps | 0.12742 | 0.12742 | -0.11028 | -0.11028 |
| step_error_pct | 11.512 | 11.512 | 3.8954 | 3.8954 |
| settling_step_error_pct | 12.272 | 12.272 | 6.6751 | 6.6751 |
| pump_units | 5 | 5 | 6 | 6 |
| transistor_cycles | 10 | 10 | 10 | 10 |
| transistor_phase_error_max_ps | 199.32 | 199.32 | 198.02 | 198.02 |
| transistor_first_error_ps | 199.32 | 199.32 | 198.02 | 198.02 |
| transistor_step_miss_ps | -0.6804 | -0.6804 | -1.9838 | -1.9838 |
| lock_vctrl_v | 0.98208 | 0.98208 | 0.88558 | 0.88558 |
| transistor_corrections | 4 | 4 | 4 | 4 |
| settling_vctrl_min_v | 0.96205 | 0.96205 | 0.86610 | 0.86610 |
| settling_vctrl_max_v | 1.1094 | 1.1094 | 1.0192 | 1.0192 |
| preset_code | 26 | 26 | 37 | 37 |
| preset_vctrl_v | 0.98131 | 0.98131 | 0.89113 | 0.89113 |
| preset_gain_mhz_per_v | 128.37 | 128.37 | 96.435 | 96.435 |
| open_loop_error_pct | -0.012216 | -0.012216 | 0.066925 | 0.066925 |
| divider_latency_ns | 19.064 | 19.064 | 19.250 | 19.250 |

| pump | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| ref_spur_dbc | -82.099 | -82.099 | -82.359 | -82.359 |
| ripple_mv | 5.2981 | 5.2981 | 4.8817 | 4.8817 |
| ripple_fundamental_mv | 0.063479 | 0.063479 | 0.087026 | 0.087026 |
| net_charge_fc | 0.14683 | 0.14683 | 0.21263 | 0.21263 |
| phase_error_ps | -29.94 | -29.94 | -36.693 | -36.693 |
| vctrl_v | 0.9824 | 0.9824 | 0.88553 | 0.88553 |
| gain_mhz_per_v | 123.72 | 123.72 | 87.582 | 87.582 |
| preset_code, icp_units | 26, 5 | 26, 5 | 37, 6 | 37, 6 |

| ring (ring_core.toml) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| band_edge_margin_pct | 49.132 | 49.132 | 42.747 | 42.747 |
| slow_low_mhz, slow_high_mhz | 203.47, 1147.4 | 203.47, 1147.4 | 155.19, 918.96 | 155.19, 918.96 |
| fast_low_mhz, fast_high_mhz | 264.15, 1432.6 | 264.15, 1432.6 | 215.12, 1142.0 | 215.12, 1142.0 |

The model's nine split-by-source figures print nan in every run, before and after, because no
group of the split places the replica's series resistor (xring.xr6).

## Accuracy of the figures

The start-up cut moves every later code step to another phase of the ring's cycle and of the
20 ps grid. That alone changes each reading a little, with no bias:

- Osc readings at tt differ by 0.02% (standard deviation over the 256 codes), with a mean under
  0.004%. At ss_hot they differ by 0.03 to 0.09%, most at the major carry from 31 to 32 (0.33%),
  with a mean under 0.02%. The replica's settling 6 ns after a one-code step still depends on the
  phase at which the step lands at ss_hot.
- A Monte Carlo over the osc table with that scatter on every reading (0.013% below code 32 and
  0.027% above at tt, 0.065% at ss_hot, for the difference of two runs) bounds 95% of rerun pairs
  at 0.03% (code 0) and 0.05% (code 63) on the band edges, 3.3% on the least fine span and 4.7%
  on the code step ratio at tt, and at 0.13%, 8.6% and 21% at ss_hot. Every osc figure stayed
  inside those bounds but the code step ratio and the fast band's top at tt (5.6% and 0.049%),
  which are inside the 99% bounds (6.8% and 0.071%). Kv reads two frequencies 40 to 60 MHz apart,
  so at ss_hot a difference of two runs carries about 1.4% (one standard deviation).
- The model's ring decks step 6 to 32 codes at a time and read 6 ns later. At ss_hot the replica
  is then within about 0.5% after a 12-code step (note "ring_core: the replica loop rang after a
  large code step") and further off after the 32-code steps of the drift decks. The ss_hot table
  moved by up to 0.36% at the corner's own temperature and by up to 0.84% at code 32 of the -40 C
  decks (standard deviation 0.21% over its 52 readings). The jitter estimate's operating point at
  code 37 moved from 0.906 to 0.936 V, where its ring ran at 803.8 and 806.4 MHz against the
  table's 800 MHz, and the jitter, bandwidth, drift and cold-start figures followed. At tt the
  table moved by 0.07% (standard deviation), most at 125 C (up to 0.3% at codes 32 and 63).
- The loop's preset fit reads each level to about 0.014%. That puts about 0.6% on the preset
  gain, 1 mV on the preset vctrl and, through the lock voltage, 2 ps on where the transistor run's
  first edge lands (39 ns of feedback delay at 37 kHz of frequency error), so about 1.3 points on
  step_error_pct. In one run at tt with the 12 ns start in the preset search, the preset vctrl
  moved 0.7 mV, the gain 0.6%, the step miss 1.9 ps (-0.68 to -2.58 ps) and step_error_pct 1.3
  points (11.51 to 12.82%). The pump bench's spur moved 0.3 dB at tt and ss_hot and its net charge
  by 15%, for which there is no separate estimate of accuracy. The preset search therefore keeps
  its 30 ns.

No figure moved by more than these, and no row changed its verdict.

## Left as it is

- The osc bench reads 256 windows (64 codes, two bands, two thresholds), each opening 6 ns after
  its code step and three estimated periods long, at 20 ps. The 6 ns settles alone are about
  77,000 points, some 230 s. At the top codes 20 ps is already fewer than 50 steps a cycle (35 at
  1.43 GHz at tt, 28 at the 1.78 GHz of ff_cold). A larger step at the low codes needs a deck of
  its own, and with a margin for ff_cold it saves under 12% of the points. The bench stays near
  480 to 510 s a corner against the plan's 5 minutes.
- The jitter estimate's kicks stay four periods apart at 200 steps a cycle, since three periods
  left a kick's shift unsettled (note "Noise bench: kick phases and the linearity check").
- The drift and cold-start runs are the loop model's own, at fixed counts.
- The loop bench's open-loop run places the transistor run's first edge from the frequency it
  measures, so a shorter run would move the step that the transistor run reads.
- The model's ring decks keep their 6 ns after a large code step, which at ss_hot leaves the
  readings 0.5 to 1% off and tied to the ring's phase at each step. Reading them later would make
  the model's figures at ss_hot repeatable, at about 20,000 points for 10 ns more after each of
  the 40 large steps, more than the start-up cut saved. It would also move those figures, so it
  needs its own runs at every corner.

## Drift runs and the kicked ring

After the cuts above the model bench still took 604 to 653 s of CPU a corner in the sign-off run
of `.ci/run`. The two drift runs of the loop model were the part that could be made cheaper
without touching any deck, since they are Python around pll_ctrl in Icarus and every reference
cycle of their 220,000 crossed from the simulator into Python several times.

### Where a drift run's time went

One drift run at N = 8 on tests/cases/plan_spread_params.json was profiled with cocotb's own
profiler (COCOTB_ENABLE_PROFILING). The profiler doubles the run's time, so the seconds below only
rank the costs. Without the profiler the same run took 64.3 s of CPU before and 42.5 to 47.1 s
after, with one to two other runs beside it.

| Cost | Before (profiled s) | After (profiled s) |
|---|---|---|
| Plant, one reference cycle (`Plant.step` and below) | 42.2 | 22.8 |
| cocotb scheduler, triggers, clock and writes, the harness and the drift watch | 59.7 | 25.3 |
| Whole run under the profiler | 101.9 | 48.1 |

Before, each reference cycle made eight callbacks from Icarus into Python: two timers of cocotb's
Python clock, the rising edge, the read-only phase, the 1 ps timer for the plan, and one
read-write phase for each deposited write (the clock's two and the plan). The plant converted the
ring's tables from the parameter file's lists to arrays twice a cycle (1.76 million calls of
`numpy.asarray`). It also took the bias line's time constants through the parameter check every
cycle, because the line settles to one rounding step below its final share and never equals it.
Each segment of a cycle counted the ring's cycles twice, once in the search for a division and
once for the count, and a division's count was thrown away.

### Changes

- `params.tables` converts the ring's tables once, the plant keeps the result, and `params.edges`
  takes it. The plant reads both edges once a cycle and forms the gain from them as
  `params.gain` does.
- The plant keeps the bias line's time constants after the first read.
- A segment's ring cycles are counted once. The search for a division takes that count, and a
  segment cut at a compliance edge is counted again over its new length.
- The harness drives ref_clk from cocotb's GPI clock, which toggles from C. It reads pll_ctrl's
  outputs 1 ps after the rising edge, from one timer a period long, and writes the plan at once
  (`Immediate`) in the same callback. Every output of pll_ctrl leaves a flop on the rising edge,
  so the values 1 ps later are the ones that the read-only phase saw. A cycle now makes one
  callback into Python.

The drift results were compared byte for byte. The drift runs' JSON files at N = 8 and 16 and
the cold start's are identical before and after, on tests/cases/plan_spread_params.json and on
the model_params.json of the model bench at tt, and so are the printed figures.

### The kicked ring

The kicked two-ring transient (noise_isf) is read only at ph0 of each copy, through the crossings
of the unkicked and the kicked ring and the time of its last point. Its last window is the period
before the stop time, four periods after the last kick's slot, as for every other kick, so nothing
is simulated past what is read, and the 10 ns before the first kick are the start-up that the kick
schedule counts from. The deck saved twelve vectors, eight of which were never read (ph1 to ph3 of
the unkicked ring, its fine input's voltage and current). It now saves the four that are read.
The kicks, the time step, the stop time and the method are unchanged.

Both decks were run by hand on the noise_isf deck of a model bench at tt (code 27, vctrl
0.9834 V), under signoff's own start-up file and with one thread. The time and the four vectors
that are read are identical to the twelfth digit in 28,495 rows, so the sensitivity, the
linearity and the jitter do not change. The data file fell from 7.4 MB to 2.9 MB.

| noise_isf | Twelve vectors (s) | Four vectors (s) |
|---|---|---|
| first pair, with two model benches running | 228.5 | 211.9 |
| second pair, side by side with a model bench | 318.3 | 281.7 |

The same deck took 228 to 318 s from one run to the next on the shared machine, and in both pairs
the deck with four vectors was the cheaper one, by 7% and 11%.

### CPU and figures at tt

Each column is one `signoff sim signoff/pll.toml model --corner tt` on the schematic. The runs
before (commit cc39249) and after the drift changes (commit 2d033eb) ran side by side. The run
with the kicked ring's cut as well (the deck of commit 1d7dd71) ran later, beside the two noise_isf
runs of the second pair.
The fits are the same decks in all three runs and took 248 to 312 s, so the seconds of the ngspice
parts show the scatter of the shared machine more than any cut. The third run shares its machine
with two more ngspice runs, and its kicked-ring cut is read from the pairs above.

| Part | CPU before (s) | After the drift changes (s) | After both cuts (s) |
|---|---|---|---|
| fits | 248.0 | 262.0 | 311.8 |
| jitter estimate | 257.4 | 245.3 | 332.4 |
| drift at N = 8 | 58.6 | 36.9 | 31.7 |
| drift at N = 16 | 54.6 | 30.9 | 29.2 |
| cold start | 1.2 | 1.3 | 1.3 |
| bench (cpu_s) | 619.8 | 576.4 | 706.3 |
| whole `signoff sim`, user and system | 630.5 | 585.6 | 716.7 |

Every figure that the model bench prints is the same in the three runs to the last printed
digit, and so are the jitter model's inputs (noise_inputs.json) and the drift and cold-start
results. Some of the figures:

| Figure | Before and after |
|---|---|
| ring_fit_error_pct | 0.100056 |
| phase_margin_min_deg | 62.1285 |
| bandwidth_min_mhz, bandwidth_max_mhz | 1.78279, 2.60603 |
| jitter_rms_ps | 10.83 |
| free_ring_white_dbc_1mhz, free_ring_flicker_dbc_1mhz | -92.49, -94.728 |
| drift_cycle_slips, drift_lol_flags | 0, 0 |
| drift_time_error_ns | 0.8848 (0.535 at N = 16) |
| cold_start_lock_us | 6.96 |

The drift runs fell by about 45 s of CPU a bench run, about 40%, and the kicked ring's cut is
worth another 15 to 35 s at 7 to 11% of that deck. In CI the model bench runs once a corner in the
spec check and again at each corner under the filter fault, six runs in all, so that is roughly
360 to 480 s of CPU, or 3 to 4 minutes on two cores, off the 79 minutes of the sign-off run. This
is an estimate from the runs above, since `.ci/run` was not run. The ring decks of the fits and the
kicked transient remain most of the bench, and their steps, kicks and codes were left as they are.

### The three corners

The cuts above were then taken into the design (commit 967334f) and the model bench was run once
at each corner on the schematic, with `signoff sim signoff/pll.toml model --corner C`. The tt run
shared the machine with up to three other simulations. The ss_hot and ff_cold runs ran side by
side, pinned to cores 0 and 1, beside up to three other simulations on cores 4 to 7.
Each is set against the same corner of the sign-off run of `.ci/run` on 64d294c, which shared its
two cores with that run's other benches and the machine with scratch runs of the temperature study.

| Part (CPU s) | tt, 64d294c | tt, 967334f | ss_hot, 64d294c | ss_hot, 967334f | ff_cold, 64d294c | ff_cold, 967334f |
|---|---|---|---|---|---|---|
| fits | 273.5 | 198.2 | 238.7 | 192.4 | 243.5 | 220.4 |
| jitter estimate | 263.9 | 169.1 | 257.0 | 170.2 | 238.9 | 173.7 |
| drift at N = 8 | 57.0 | 28.4 | 55.6 | 28.4 | 57.5 | 28.2 |
| drift at N = 16 | 57.3 | 28.7 | 57.1 | 28.6 | 62.2 | 28.1 |
| bench (cpu_s) | 653.0 | 425.4 | 609.5 | 420.6 | 603.8 | 451.4 |

Every one of the 36 figures that the bench prints is the same at each corner in both runs, to the
last printed digit. The drift runs take half their CPU. The fits run the same decks in both, so
their 10 to 28% and the jitter estimate's 27 to 36% come mostly from the load on the machine
during the sign-off run on 64d294c, which therefore overstates what `.ci/run` needs on two cores
of its own.

### Sign-off run on two cores

`.ci/run` on a clean clone of b6dba16 (the ring with the temperature fix and the cuts above),
with `taskset -c 0,1`, an empty HOME and no other simulation on the machine, passed in 3729 s
(62 minutes). The spec check took 2201 s, the three planted faults 1412 s and the ring core's
configuration 82 s. Every figure of the osc, loop, model and pump benches equalled the runs of
those benches outside CI to the last printed digit.

| Bench (CPU s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| osc | 469.8 | 452.4 | 486.6 |
| loop | 364.7 | 400.2 | 522.1 |
| model | 458.1 | 427.5 | 491.2 |
| pump | 59.9 | 56.6 | 70.0 |

The filter fault's three model runs, one after another, are the faults' 1412 s, and the second
core idles for most of it once the pump and logic faults are done. The 79 minutes of the run on
64d294c were made beside scratch simulations of the temperature study on the same machine.
