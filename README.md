# lithe-strobe

lithe-strobe is an integer-N charge-pump PLL on SKY130 that clocks the PHY of a wide
stacked-memory interface at 400 to 800 MHz from a 50 MHz reference. Its oscillator is a ring of
four reconfigurable source-coupled-logic (SCL) delay cells. A switchable positive-feedback latch
in each cell selects a slow or a fast band, a 6-bit code picks the coarse frequency, and the loop
trims within one code through a fine tail current. A duty-cycle corrector will follow the ring.

Every analog block is a transistor-level xschem schematic on the sky130A kit. At each corner the
loop settles in ngspice from a 2 ns phase error with its oscillator and dividers fitted to
transistor runs at that corner and every other block on transistors, and ten reference cycles of
the whole transistor top then hold lock. The control logic, pll_ctrl, searches the code at
start-up and tracks drift, and its bench closes the loop around the loop model's plant. The layout
of the ring core and the corrector are not built yet; `signoff/pending` lists them.

## Block diagram

```
ref_clk ──► pfd ──up/dn──► cp ──► vctrl ─┬─► lpf (R, C1, C2, hold mux to vlo/vmid/vhi)
             ▲                            ├─► v2i ──ifine──┐
             │                            └─► wincomp ──win_hi/win_lo──► (logic)
          divider ◄── div2 ◄──┐                            ▼
          (2/3 chain, ÷4..8)  │         bias ──ib──► ring_core (4 SCL cells, band, code[5:0])
             │                │                            │ 4 differential phases
             └── fb_clk       │                            ▼
                              └───────────── scl2cmos ◄────┘
                                                 │
                                              outbuf ──► clk_out
```

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire
loads), printed by the osc and loop benches in one `signoff run signoff/pll.toml` of `.ci/run` on
a clean clone with two cores, at the three corners of the specification (tt at 1.8 V and 27 C,
ss_hot at 1.71 V and 125 C with resistors and capacitors high, ff_cold at 1.89 V and -40 C with
them low). Lock time and static phase error come from the loop bench's settling run, in which the
oscillator and dividers are behavioural stand-ins fitted to transistor runs at the corner and
every other block is transistors. The other figures come from transistors alone. The loop
model's figures follow in their own section, and no figure comes from an extracted layout yet.

| Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | at most 400 | 319.8 | 316.7 | 351.9 | osc | met |
| Slow band, code 63 at vhi (MHz) | at least 600 | 917.2 | 790.3 | 1067.9 | osc | met |
| Fast band, code 0 at vlo (MHz) | at most 550 | 374.1 | 373.0 | 407.3 | osc | met |
| Fast band, code 63 at vhi (MHz) | at least 800 | 985.3 | 858.9 | 1138.1 | osc | met |
| Least fine span (code steps) | at least 1.5 | 2.20 | 1.40 | 2.09 | osc | missed at ss_hot |
| Lock time at 800 MHz (us) | at most 1.6 | 0.577 | 1.797 | 0.377 | loop, settling run | met at tt, missed at ss_hot |
| Static phase error (ps) | at most 150 | 28.2 | 11.6 | 24.9 | loop, settling run | met |
| Power at 800 MHz in lock (mW) | at most 16 at tt | 8.29 | 8.17 | 8.62 | loop, transistor run | met at tt, corrector not built |
| Reference spur (dBc) | at most -35 | -85.5 | -83.3 | -84.5 | pump, in lock | met |

The loop bench makes two runs, as the specification allows where one settling run on
transistors would take over 30 minutes a corner (the whole top costs about 1.8 s of CPU a
simulated nanosecond, so 3 us would take about 90 minutes):

- The settling run keeps bias, pfd, cp, lpf, wincomp and the reference buffer on transistors and
  takes the oscillator and dividers as an XSPICE d_osc and d_fdiv. The d_osc follows the
  tuning curve of the preset code measured at five levels of vctrl at that corner, scaled to the
  frequency at which the whole transistor top runs open-loop, and the d_fdiv keeps the feedback
  edge's place among the output edges. Lock time and static phase error come from this run.
- The transistor run simulates the whole top from the open-loop run's trajectory, starting with
  the feedback edge 0.2 ns late, for ten reference cycles. Each cycle must hold 16 output cycles
  and a phase error within 300 ps, and each comparison of 100 ps or more must step vctrl the way
  that corrects it. Power comes from this run, over its last five reference cycles. A loop that
  fails either run prints no lock time, phase error or power.

Lock time counts from the hand-over, when the pump is enabled, to the start of the final run of
at least 20 reference cycles with 16 output cycles each and a phase error within 300 ps. The
preset code is found by a sweep of every eighth code of the fast band and a five-level run of
the nearest code. Power is the IP's own supply, every analog block included and the duty-cycle
corrector, which is not built yet, left out.

In that run the settling runs started 2.00 ns from lock at every corner (2.004, 2.004 and
2.003 ns at the first comparison), and the transistor runs held 16 output cycles in each of their
ten reference cycles with at most 197 ps of phase error, every judged comparison stepping vctrl
the right way. The preset codes were 37, 47 and 26, with 55, 18 and 69 MHz/V of oscillator gain
at the preset.

Each bench runs its decks one after another in the one core that signoff gives it. In the same
run the loop bench used 429 s of CPU at tt (472 s at ss_hot, 709 s at ff_cold) and the osc bench
633 s (601 and 695 s). The whole sign-off run took 34 minutes on two cores, and a later run with
the same figures took 40, over the 30 minutes that CI aims at, which `signoff/pending` lists.

The reference spur comes from the pump bench, run by itself at each corner with `signoff sim`
and not yet in a whole sign-off run. It fits the oscillator at the preset code as the loop bench
does and holds the loop in lock with the same fitted oscillator and dividers, every other block on
transistors. The spur is the first sideband that the 50 MHz fundamental of the vctrl ripple gives
through the fitted Kv. The note "Pump: reference spur in lock" has the bench and its figures.

The ring core is also judged alone, in `signoff/ring_core.toml`, against the band edges of the
specification's range at five corners, the three above and the crossings ss_cold and ff_hot.
Until the ring is drawn its schematic stands in. The ring bench, run by itself at each corner,
meets the edges at tt, ss_hot and ff_cold but misses them at both crossings (see the note "Ring:
band edges at the crossings ss_cold and ff_hot").

The control logic is judged by the logic bench, which runs pll_ctrl in Icarus through cocotb
around the loop model's plant with the typical parameter file. In its last run all 107 cases
passed and no output bit was unknown after reset (`doc/pll_ctrl.md` lists the cases). The drift
and cold-start rows come from the model bench, which runs pll_ctrl around the plant of the
parameter file that it fits at each corner (see "Loop model" below).

The open rows, and the parts not built yet (the logic's flow, the ring core's layout and the
duty-cycle corrector), stand in `signoff/pending` with their reasons. Design failures met on the way, with cause and fix, are in `doc/notes/`, and the review
of the plan is in `doc/design_review.rst`.

![Ring tuning at tt](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock.png)

The plots are drawn by `scripts/plots.py` (through `make main`) from the osc and loop run folders
of the run above. The lock transient is the settling run's, with the oscillator and dividers
fitted and every other block on transistors.

## Loop model

The model bench (`bench/model.tcl`) simulates the blocks at its corner and fits the loop model to
them. The ring runs at codes 0, 12, 24, 36, 48 and 63 of each band at both window thresholds and
is interpolated over the 64 codes by a monotone piecewise cubic, checked at code 30, which the
fit leaves out. Codes 0, 32 and 63 at -40, 27 and 125 C scale it over temperature. The pump's
current per unit over vctrl and its compliance, the V2I's linear range, R, C1 and C2 from the lpf
cell's impedance, the comparators' thresholds and hysteresis, the divider's latency and the
PFD's reset delay come from short runs of those cells with the bias cell. The parameter file
(`model_params.json` in the run folder) then gives phase margin and closed-loop bandwidth at both
bands, all 64 codes and N = 8 to 16, with icp from `rtl/pll_icp.sv` run in Icarus. On the same
file the bench runs the jitter estimate (`doc/noise.md`), pll_ctrl's drift run from -40 to 125 C
and back at N = 8 and at N = 16, whose worst figures it prints, and the cold start at N = 16. The
logic bench reads `model/typical_params.json`, which `make typical-params` copies from the tt run.

The loop bench fits the same blocks with the same library and runs the model from its settling
run's 2 ns phase step at the preset code and vctrl, with the preset code's tuning curve as the
settling run's oscillator has it. loop.step_error_pct is the largest difference between model
and transistor phase error, cycle by cycle, as a share of the step.

Every figure below comes from the model fitted to the schematic, each corner from one
`signoff sim` of the model or loop bench on this tree (not from `.ci/run`):

| Figure | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Least phase margin (deg) | at least 50 | 47.95 | 49.78 | 44.81 | missed |
| Least bandwidth (MHz) | at least 1 | 1.43 | 0.53 | 2.51 | missed at ss_hot |
| Greatest bandwidth (MHz) | at most 5 | 7.25 | 5.57 | 9.61 | missed |
| Model against settling run (% of step) | at most 20 | 14.54 | 15.36 | 10.25 | met |
| Model against transistor run (% of step) | | 26.81 | 19.39 | 24.95 | |
| Ring interpolation error at code 30 (%) | | 0.09 | 0.26 | 0.34 | |
| R (kohm), C1 (pF), C2 (pF) | | 16.0, 30.0, 1.19 | 19.2, 33.7, 1.33 | 13.4, 26.6, 1.05 | |
| Pump unit, up and down (uA) | | 14.8, 15.0 | 12.1, 12.2 | 17.9, 18.1 | |
| Jitter, 10 kHz to 25 MHz (ps rms) | at most 12 | 61.7 | 110.1 | 50.25 | missed |
| Drift cycle slips | 0 | 0 | nan | 9523 | missed at ss_hot and ff_cold |
| Drift lol flags | 0 | 0 | nan | 1 | missed at ss_hot and ff_cold |
| Drift time error after a code step (ns) | at most 2.5 | 0.90 | nan | nan | missed at ss_hot and ff_cold |
| Cold start to lock (us) | at most 20 (stretch) | 6.96 | 12.94 | 7.02 | met |

The worst margin and the greatest bandwidth fall at code 0 of the slow band with N = 12, and the
least bandwidth at code 63 of the slow band with N = 16. The ring's Kv falls 3.6 times from code
0 to code 63 at tt and 9 times at ss_hot, while the pump rule's gain rows are flat
(`doc/notes/model-loop-dynamics.md`). The loop bench, with its fits and the model, took 346, 330
and 365 s of CPU. The model settles with 3 to 5 ps of
static phase error, against 25 to 35 ps in the settling runs, so most of the 19 to 27% in the
short transistor run, whose step is 200 ps, is that offset (`doc/notes/model-pump-offset.md`).

The drift figures are the worst of N = 8 and N = 16. They are met at tt (0.90 ns at N = 8 and
0.27 ns at N = 16). At ss_hot the run at N = 8 gives no slip, no flag and 0.66 ns, but at N = 16
the logic finds no lock at -40 C, because the fitted ring at that process and supply reaches only
690 MHz at -40 C (code 63 of the fast band), so the three figures are nan. At ff_cold the run at
N = 16 gives no slip, no flag and 0.48 ns, but at N = 8 the ring's slowest setting, code 0 of the
slow band at the V2I's lower limit, runs at 393 MHz at 27 C and 471 MHz at 125 C, so the loop
cannot hold 400 MHz on the hot half of the ramp: it slips 9523 cycles, flags loss of lock once
and never steps its code, which leaves no time error after a step. Both are the ring's range
over temperature, which the ring core's crossings (ss_cold and ff_hot) also show. The cold start
locks at reference cycle 348, 647 and 351.

The model bench took 454, 368 and 458 s of CPU at tt, ss_hot and ff_cold: 212, 178 and 193 s of
fits, 141, 136 and 150 s of jitter estimate, 49 to 62 s for each drift run that locked and about
2 s for the cold start. A second run at tt on the final bench gave the same figures in 437 s.

![Model against transistors at tt](doc/plots/agreement.png)

## Running

The main job simulates the ring's tuning curves and the closed loop at the typical corner, and
draws `doc/plots/tuning.png`, `doc/plots/lock.png` and `doc/plots/agreement.png` from those runs:

    make main

The tests of the measurement code and the model:

    make test

The logic bench, and the drift and cold-start runs of pll_ctrl around the loop model:

    signoff sim signoff/pll.toml logic --corner tt
    build/venv/bin/python -m model.closed drift --params tests/cases/plan_spread_params.json --n 8 --folder build/drift
    build/venv/bin/python -m model.closed cold_start --params tests/cases/plan_params.json --folder build/cold

The model bench runs at one corner with `make model CORNER=tt`. After a change to any block,
`make typical-params` runs it at tt and writes `model/typical_params.json` for the logic bench.

A single block bench runs with `make block-NAME CORNER=tt` (or `ss_hot`, `ff_cold`), for example
`make block-cp`. `STAND_INS="ring_core divider"` ahead of `make loop` takes the named blocks from
the behavioural models in `bench/behavioural/blocks.spice`, which is how the loop was brought up
one block at a time. `tclsh bench/loop.tcl` without signoff closes the loop on the behavioural
models alone.

`make crossings` runs the block benches of pfd, cp, lpf, wincomp, div2, div23, divider, scl2cmos
and outbuf at the six crossings of the specification's ranges, outside CI, from the typical decks
that signoff writes. `doc/notes/crossings.md` holds the figures of its last recorded run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the specification from the benches' figures. CI runs `signoff run signoff/pll.toml` after
building every netlist from its schematic. The last line of a run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of
open items, `signoff/pending`, which CI prints.

The limits are the specification's, in `signoff/pll.limits.toml`, a locked copy that the project
never edits. `signoff/pll.toml` includes it and adds the cells, the benches and the simulator
settings.

## Tools

| Tool | Use |
|---|---|
| xschem | netlists of the leaf schematics |
| ngspice 45 | every simulation, single-threaded |
| Tcl 8.6 (tclsh, tcltest) | benches, measurement code and tests |
| signoff | sign-off of the specification's rows |
| sky130A | devices and standard cells under `$PDK_ROOT` |
| Icarus Verilog 13 | pll_ctrl's bench, reset test and drift runs |
| Python 3 with NumPy, SciPy, matplotlib, cocotb and pytest | the loop model, the logic bench and the plots, in `build/venv` (`make venv`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one leaf schematic a block |
| `spice/` | the divider chain and the analog top, SPICE above the leaves |
| `rtl/` | pll_ctrl and its pump rule pll_icp, SystemVerilog |
| `model/` | the loop model: fits, tuning law, transfer functions, the plant, the typical parameter file, and the harness that closes it around pll_ctrl |
| `bench/` | the loop, oscillator, pump and ring benches, their libraries, one deck a block in `bench/blocks/`, and the logic bench in `bench/logic/` |
| `bench/behavioural/` | behavioural stand-ins with the blocks' ports |
| `tests/` | tests of the measurement code and the model, their input files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the PLL and the ring core alone), the locked limits and the open items |
| `doc/` | the design review, design notes (`doc/notes/`) and plots |
