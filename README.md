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

RESULTS_TABLE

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
| Python 3 with matplotlib | the plots of `make main` only |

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
