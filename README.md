# lithe-strobe

lithe-strobe is an integer-N charge-pump PLL on SKY130 that clocks the PHY of a wide
stacked-memory interface at 400 to 800 MHz from a 50 MHz reference. Its oscillator is a ring of
four reconfigurable source-coupled-logic (SCL) delay cells. A switchable positive-feedback latch
in each cell selects a slow or a fast band, a 6-bit code picks the coarse frequency, and the loop
trims within one code through a fine tail current. A duty-cycle corrector will follow the ring.

Every analog block is a transistor-level xschem schematic on the sky130A kit, and the whole loop
locks on transistors in ngspice at the typical corner. The control logic, the loop model, the
layout of the ring core and the corrector are not built yet; `signoff/pending` lists them.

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
a clean clone, at the three corners of the specification (tt at 1.8 V and 27 C, ss_hot at 1.71 V
and 125 C with resistors and capacitors high, ff_cold at 1.89 V and -40 C with them low). No
figure comes from a model or an extracted layout yet.

| Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | at most 400 | 320.0 | 316.8 | 352.1 | osc | met |
| Slow band, code 63 at vhi (MHz) | at least 600 | 917.3 | 790.5 | 1068.0 | osc | met |
| Fast band, code 0 at vlo (MHz) | at most 550 | 374.2 | 373.1 | 407.4 | osc | met |
| Fast band, code 63 at vhi (MHz) | at least 800 | 985.3 | 859.0 | 1138.1 | osc | met |
| Least fine span (code steps) | at least 1.5 | 2.20 | 1.447 | 2.23 | osc | missed at ss_hot |
| Lock time at 800 MHz (us) | at most 1.6 | 0.499 | 1.779 | 0.379 | loop | met at tt, missed at ss_hot |
| Static phase error (ps) | at most 150 | 17.5 | 11.6 | 10.3 | loop | met |
| Power at 800 MHz in lock (mW) | at most 16 at tt | 8.29 | 8.15 | 8.62 | loop | met at tt, corrector not built |

Lock time counts from the hand-over, when the pump is enabled just after a reference edge, to
the start of the final run of at least 20 reference cycles with 16 output cycles each and a
phase error within 300 ps. The loop starts from a preset code and vctrl found by two short
oscillator runs and two short open-loop runs at the corner, and its first comparison at the PFD
sees the feedback edge 2.00 ns late at tt (2.00 and 2.01 ns at ss_hot and ff_cold). Power
is the IP's own supply over the last 20 reference cycles, every analog block included and the
duty-cycle corrector, which is not built yet, left out. Preset codes were 37, 47 and 26, and the
divider's latency from the release of div_rst was 19.0, 19.2 and 18.8 ns.

The loop bench used 1575 s of CPU at tt (1480 s at ss_hot, 1685 s at ff_cold), with its two
tuning sweeps, two short open-loop runs and the 3 us closed-loop run, so the whole transistor
loop runs as one settling run under the 30 minutes a corner. The osc bench used 824 s at tt
(782 and 894 s), in four processes. The whole sign-off run took 29 minutes on 8 cores.

The open rows, and the parts not built yet (the control logic, the loop model, the pump bench,
the ring core's layout and the duty-cycle corrector), stand in `signoff/pending` with their
reasons. Design failures met on the way, with cause and fix, are in `doc/notes/`, and the review
of the plan is in `doc/design_review.rst`.

![Ring tuning at tt](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock.png)

The plots are drawn by `scripts/plots.py` (through `make main`) from the osc and loop run folders
of the run above.

## Running

The main job simulates the ring's tuning curves and the closed loop at the typical corner, and
draws `doc/plots/tuning.png` and `doc/plots/lock.png` from those runs:

    make main

The tests of the measurement code:

    make test

A single block bench runs with `make block-NAME CORNER=tt` (or `ss_hot`, `ff_cold`), for example
`make block-cp`. `STAND_INS="ring_core divider"` ahead of `make loop` takes the named blocks from
the behavioural models in `bench/behavioural/blocks.spice`, which is how the loop was brought up
one block at a time. `tclsh bench/loop.tcl` without signoff closes the loop on the behavioural
models alone.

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
| Python 3 with matplotlib | the plots of `make main` only (`pip install matplotlib`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one leaf schematic a block |
| `spice/` | the divider chain and the analog top, SPICE above the leaves |
| `bench/` | the loop and oscillator benches, their libraries, and one deck a block in `bench/blocks/` |
| `bench/behavioural/` | behavioural stand-ins with the blocks' ports |
| `tests/` | tests of the measurement code, and their input files in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, design notes (`doc/notes/`) and plots |
