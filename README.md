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
start-up and tracks drift, and its bench closes the loop around the loop model's plant. The loop
model, fitted to block runs at each corner, gives the loop dynamics, the drift and the cold
start, and a noise bench with its own fits gives the jitter estimate. The ring core is drawn in
Magic, and every bench simulates its extracted netlist. The logic's flow and the corrector are not
built yet; `signoff/pending` lists them.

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

Every figure below comes from the extracted ring core (the drawn layout of `layout/ring_core.tcl`,
extracted by signoff with capacitance only and its parallel devices merged), with every other
block on its schematic (xschem netlists with junction areas), at the three corners of the
specification (tt at 1.8 V and 27 C, ss_hot at 1.71 V and 125 C with resistors and capacitors
high, ff_cold at 1.89 V and -40 C with them low). signoff/pll.toml names the ring core's layout,
so its osc, loop, pump and model benches all simulate the extraction. The ring is the third cut
with one tail stack, resized for its extraction: every inverter of the four delay cells has its
own base tail and six binary code tails of one unit device (0.6/3), steered into VDD when off,
under a cascode of its own that also splits the first inverter's latch share, on a coarse line
filtered near 1.3 kHz that filt_fast bypasses from bias enable to the hand-over, with the fine
tails on the V2I's fast line and a replica at twelve times an inverter with the same stack. Each
code bit reaches the cells through a strong driver. Three quarters of the swing reference's
current comes from a resistor to VSS, and the ring's bias mirrors take 13 of their 20 units from
the beta multiplier's branch.

Each corner comes from the sign-off run of `.ci/run` on a clean clone of commit ea7f474, on two
cores with an empty HOME. Its osc, loop, pump and model benches printed every figure that the
CI run of 91e8db8 had printed for the rows of the table and the model's section, to the digits
shown, but for the model agreement, which the measured lock voltage changed (below). Commit
e7459dd draws the fine line's spine 4 um from every other spine in the delay cell
(`doc/notes/ring_core-fine-line-spine.md`), leaves the extraction's capacitors under 0.1 fF and the
tied-off dummies out of the netlist that the benches simulate, and loosens Newton's absolute
tolerances (`doc/notes/ci-bench-time.md`). Lock time and static phase error come from the loop bench's settling
run, in which the oscillator and dividers are behavioural stand-ins fitted to transistor runs at
the corner and every other block is transistors. The other loop and pump figures come from
transistors, and the loop model's figures follow in their own section. The schematic's figures
before the layout (commits 83ac380 and dbb8d15) are compared with the first drawn layout's in the
ring core's note on the extraction ratio. signoff's own table calls these rows "met on the
schematic", because every block but the ring core is still a schematic.

| Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | at most 400 | 189.1 | 164.0 | 198.6 | osc | met |
| Slow band, code 63 at vhi (MHz) | at least 600 | 985.7 | 837.0 | 1121.6 | osc | met |
| Fast band, code 0 at vlo (MHz) | at most 550 | 241.9 | 226.4 | 249.7 | osc | met |
| Fast band, code 63 at vhi (MHz) | at least 800 | 1270.8 | 1078.6 | 1436.7 | osc | met |
| Least fine span (code steps) | at least 1.5 | 2.64 | 2.33 | 2.69 | osc | met |
| Lock time at 800 MHz (us) | at most 1.6 | 0.257 | 0.457 | 0.237 | loop, settling run | met |
| Static phase error (ps) | at most 150 | 27.3 | 49.8 | 17.0 | loop, settling run | met |
| Power at 800 MHz in lock (mW) | at most 16 at tt | 14.28 | 13.13 | 15.95 | loop, transistor run (100 fF on clk_out) | met at tt, corrector not built |
| Model against transistors (%) | at most 20 | 2.34 | 6.08 | 4.02 | loop, transistor run | met |
| Reference spur (dBc) | at most -35 | -85.0 | -82.2 | -86.6 | pump, in lock | met |

The osc bench prints a code step ratio of 1.68, 1.88 and 1.81 and Kv over the window of 73.6 to
98.0, 57.3 to 75.5 and 90.3 to 117.4 MHz/V at tt, ss_hot and ff_cold (`signoff/pending`,
ring_law). Before the fine line's spine moved, the readings after a step to an even code lay
about 1.5 MHz low and the ratio read 2.27, 2.81 and 2.07. The extracted ring runs at 0.74 to 0.81
of the schematic with its wire-load estimates. The model agreement row had missed at ss_hot and
ff_cold because the transistor run started off frequency, at a lock voltage taken from the
preset's fitted chord (the design review, D4). The loop bench now measures the lock voltage on
the secant through two open-loop runs of the whole top, and the open top runs at 799.988,
799.961 and 799.944 MHz there (`doc/notes/loop-fit-settling.md`, fourth attempt). The design notes on one tail stack, the resize, the third cut, the replica's
noise, the temperature coefficient, the code drivers and the carry glitch hold the attempts and
figures of each step before this one.

The loop bench makes two runs, as the specification allows where one settling run on
transistors would take over 30 minutes a corner (the whole top costs about 1.8 s of CPU a
simulated nanosecond, so 4 us would take about two hours):

- The settling run keeps bias, pfd, cp, lpf, wincomp and the reference buffer on transistors and
  takes the oscillator and dividers as an XSPICE d_osc and d_fdiv. The d_osc stands in for
  ring_core, v2i and scl2cmos together, and follows the tuning curve of the preset code measured
  at five levels of vctrl at that corner, scaled to the frequency at which the whole transistor
  top runs open-loop. The d_fdiv keeps the feedback edge's place among the output edges. Lock
  time and static phase error come from this run, which lasts 4 us after the hand-over. The
  static phase error is printed only from a window whose phase error drifts by at most a
  quarter of the figure.
- The transistor run simulates the whole top for ten reference cycles from its operating point,
  with vctrl and C1 forced at the lock voltage until the transient starts, and with the feedback
  edge 0.2 ns late at the first comparison, placed from the open-loop run's trajectory. The
  bench prints the first comparison's miss against that step. Each cycle must hold 16 output cycles
  and a phase error within 300 ps, and each comparison of 100 ps or more must step vctrl the way
  that corrects it. Power comes from this run, over its last five reference cycles. A loop that
  fails either run prints no lock time, phase error or power.

Lock time counts from the hand-over, when the pump is enabled, to the start of the final run of
at least 20 reference cycles with 16 output cycles each and a phase error within 300 ps. The
preset code is found by a sweep of every eighth code of the fast band and a five-level run of
the nearest code, and the pump setting is the one that pll_icp gives at N = 16 and that code
(6, 7 and 6 units at codes 31, 38 and 27 at tt, ss_hot and ff_cold, with 114.7, 61.2 and
135.9 MHz/V of oscillator gain at the lock voltage, as the loop bench prints them). Each level of the five-level run
settles 30 ns before it is read, the extracted ring's answer to a step of vctrl, and where the
target lies in the outer quarter of the window the next code towards the middle is taken.
Power is the IP's own supply with 100 fF on clk_out, every analog block included and the
duty-cycle corrector, which is not built yet, left out. The transistor runs held 16 output cycles
in each of their ten reference cycles with at most 198, 200 and 204 ps of phase error, every
judged comparison stepping vctrl the right way. The loop bench took 729, 668 and 662 s of CPU at
tt, ss_hot and ff_cold in the CI run.

The reference spur comes from the pump bench. It runs a preset search of its own, the loop
bench's at the same five levels, and holds the loop in lock with the same kind of fitted
oscillator and dividers, every other block on transistors. Every bench runs its own decks at its
corner. The pump runs at the loop's own setting from
pll_icp, which the bench prints as pump.icp_units. The spur is the first sideband that the 50 MHz
fundamental of the vctrl ripple gives through the fitted Kv (`doc/notes/pump-reference-spur.md`).
The spur figures come from the CI run of ea7f474, at codes 31, 38 and 27 with 114.7, 61.2 and
135.9 MHz/V, the same as in the run of 91e8db8, when the pump bench took its search from the loop
bench's. With the window's three levels alone, on e7459dd, the search had kept code 39 at
ss_hot, where the loop bench moved to 38, and read -84.6, -84.5 and -86.6 dBc.

The control logic is judged by the logic bench, which runs pll_ctrl in Icarus through cocotb
around the loop model's plant with the typical parameter file. The typical parameter file comes
from the model bench at tt on the extracted ring core of commit e7459dd, with the ring's lag
(`scripts/typical_params.py`), and pll_icp's gain rows from the osc bench's tuning table at tt on
the extraction of commit 5362a32 (`scripts/icp_table.tcl`), whose layout is that of e7459dd. In
its last run on that file (`signoff sim signoff/pll.toml logic --corner tt` on commit 6b2482d) no
case failed and no output bit was unknown after reset (`doc/pll_ctrl.md` lists the cases).

The open rows, and the parts not built yet (the logic's flow and the duty-cycle corrector), stand
in `signoff/pending` with their reasons. Design failures met on the
way, with cause and fix, are in `doc/notes/`, and the review of the plan is in
`doc/design_review.rst`. The block, osc, loop, pump and model benches were also run at the six
crossings of the specification's ranges, outside CI, on the second-cut ring, where every row but
jitter held (`doc/notes/crossings.md`). On the third cut with its temperature fix the osc bench
ran at tt and ss_hot with low passives, for the div benches' ring-top table, and the block
benches of bias, ring_core and v2i at every crossing. The ring_core block bench's reading of the
slow band's code 0 at ss_hot was its own window's fault (`doc/notes/ring_core-slow-band-fine-span.md`).
The osc, loop, pump and model benches were run on the extracted ring at ss_cold and ff_hot, the
two crossings of the ring core's own corners, on commit d1bac4a, before the fine line's spine
moved, the model carried the ring's lag and the netlist lost its smallest capacitors; they were
not run again since but for the loop bench at ss_cold, which with the measured lock voltage read
6.31% of model agreement against 39.7% (`doc/notes/crossings.md`).

![Ring tuning at tt](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock.png)

The plots are drawn by `scripts/plots.py` (through `make main`) from the osc, loop and noise run
folders at tt. The lock transient is the settling run's, with the oscillator and dividers fitted
and every other block on transistors. The tuning plot marks the band-edge limits at codes 0 and
63, the lock plot the 300 ps lock window, the 1.6 us limit and the measured lock time, and the
phase-noise plot the 10 kHz to 25 MHz band with the jitter estimate and its 12 ps limit in its
title. The agreement plot is the transistor run's against the model, with the 20% bound, from
the same loop bench run. The agreement and phase-noise plots come from `make main` on a fresh
clone of commit ea7f474 (extracted ring core); the tuning and lock plots it drew were identical
to those committed before.

## Ring core layout

The ring core is the one drawn block. `layout/delay_cell.tcl` draws the delay cell (78 by 181 um)
from the kit's device generators, and `layout/ring_core.tcl` places it four times, mirrored
around a cross-shaped channel, with the code buffers, bias mirrors, line resistors, swing
reference, MIM capacitor and replica below the quad. Both scripts run in Magic through
`make layout`, which stops unless Magic's own DRC count is zero.

- Each cell keeps its ring nets (midp, midn, outp, outn) in one compact core of pairs, loads,
  cross-coupled devices and latch, with every supply, bias and code line kept off them. The
  extracted ring nets carry 8.8 to 12.7 fF of wiring each.
- Every inverter's base and six code tails sit in five rows of 15 units, dealt so that each
  code's centroid is the array's centre, with dummies at the row ends. The replica's tails are
  interleaved by group in the same way.
- Each stage link runs from the cell's outputs on its right edge to the next cell's inputs on its
  bottom edge, and the four links are mirror images of one another (4.7 to 5.3 fF of top-level
  wiring a phase). The phase pins lie on the links, on metal5, inside the quad.
- A substrate guard ring on VSS surrounds the four cells, and every device row has its own tap
  strip.

- Each code bit drives its switches in the four cells and the replica through about 0.4 pF of
  code line, so the last stage of each gate is a strong inverter and the two switches of a pair
  are ordered by the stages ahead of it (`doc/notes/ring_core-code-drivers.md`). The driver rows
  take two pairs of device rows, bits 0 to 2 and bits 3 to 5.
- The fine line's spine in each cell runs 4 um from every other spine, between band_n and vcas,
  both static in lock; beside code0's it took 28.7 fF of coupling from the code steps
  (`doc/notes/ring_core-fine-line-spine.md`).

The layout is matched against the schematic as xschem writes it, which has no wire-load
estimates of its own. signoff's extraction keeps every finger and unit as a device (about
3,100), so `make extract` merges parallel devices into one of m units
(`scripts/merge_parallel.tcl`), and the benches of both configurations read that netlist. The
ring core's area is 280,937 um2 (287.7 by 976.5 um, from the GDS of commit 5362a32, whose layout
is the final one; signoff's ring_core.area_um2). The merge leaves out the capacitors under 0.1 fF
(687 of about 2,500, 29 fF of 15.7 pF) and the dummies tied off to one rail. The rows of top-level devices below the quad are not packed yet, which
leaves about 60 by 385 um beside the quad and 70 by 580 um beside the rows empty.

One `signoff run signoff/ring_core.toml` on commit 5362a32, outside CI, passed drc (the kit's
KLayout deck and Magic's rules), lvs, the capacitance-only extraction, its layout fault and
extracted_band_edges at all five of its corners, with these figures from the extracted ring core,
fed and loaded by the schematics of bias, v2i, scl2cmos and div2:

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | at most 400 | 189.1 | 164.0 | 198.6 | 168.5 | 231.9 |
| Slow band, code 63 at vhi (MHz) | at least 600 | 969.9 | 825.9 | 1100.4 | 876.9 | 1111.6 |
| Fast band, code 0 at vlo (MHz) | at most 550 | 241.9 | 226.4 | 249.8 | 214.7 | 305.1 |
| Fast band, code 63 at vhi (MHz) | at least 800 | 1250.2 | 1065.0 | 1407.9 | 1129.7 | 1436.3 |
| Least band-edge margin (%) | at least 0 | 52.7 | 33.1 | 50.3 | 41.2 | 42.0 |

The extracted ring runs at 0.74 to 0.81 of its schematic with wire-load estimates
(`doc/notes/ring_core-extraction-ratio.md`, which also keeps the first cut at 0.62, the Kv, fine
span and jitter by source beside the schematic's, and the wiring capacitance by net).

![Ring core layout](doc/plots/ring_core_layout.png)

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
file the bench runs pll_ctrl's drift run from -40 to 125 C and back at N = 8 and at N = 16, whose
worst figures it prints, and the cold start at N = 16. The jitter estimate runs in the noise
bench (`bench/noise.tcl`, `doc/noise.md`), which fits its own parameter file at the corner: the
loop's preset code for 800 MHz on the fast band, found and fitted at five levels of vctrl as the
loop bench does, with the ring's lag from the same run, and the pump, V2I, filter, window,
divider and PFD. The
logic bench reads `model/typical_params.json`, which `make typical-params` copies from the tt run.
The plant's ring follows its coarse bias line, bypassed by filt_fast until the hand-over.
It also follows vctrl through one pole, the ring's lag: on the extracted ring core the frequency
answers a step of vctrl about 1.5 ns late and then with a time constant of about 4 ns at tt,
behind the V2I, the fine line and the replica's loop. The model bench fits the pole to the edges
of one code's run at the window's three levels (the fast band's code nearest 800 MHz), the plant
integrates the lagged control exactly, and the phase margin, bandwidth and noise shaping take the
pole in Kv(s). The fit
writes the line's time constants as measured on the schematic: 0.15 us bypassed, from the
ring_core_line block bench at ss_hot, and 126 us through the filter (7.4 MOhm on about 17 pF).

The pump rule's gain table holds the ring's fitted gain at tt, averaged over each group of eight
codes, and sets icp so that Icp Kv / N equals the plan's 140 uA at 63 MHz/V for N = 16.

The loop bench fits the same blocks with the same library, and the pump's charge into the lpf
cell against the feedback edge's offset at the loop's pump setting, which the plant follows at
each reset. It runs the model from its transistor run's 0.2 ns phase step at the preset code and
the lock voltage. The lock voltage is measured: a second open-loop run of the whole top at the
fitted chord's estimate, and the secant through the two open runs, where it gives 800 MHz. The
model's ring for that comparison is a line with the fitted curve's local slope (from the parabola
through the three fitted levels nearest the lock voltage) through 800 MHz at the measured lock
voltage, with the ring's lag fitted to the same five-level run. The settling run's comparison
keeps the fitted curve that its d_osc runs. The bench prints the open top's frequency at the lock
voltage, read in the transistor run before its hand-over (lock_open_frequency_mhz).
loop.step_error_pct is the largest difference between model and transistor phase error, cycle by
cycle, as a share of the step. The same comparison with the settling run is printed beside it
(`doc/notes/model-pump-charge-law.md`).

Every figure below comes from the model fitted with the ring core extracted and every other
block on its schematic, each corner from the model, noise and loop benches of the CI run of
ea7f474. The jitter is an estimate from the ring's
simulated impulse sensitivity and the devices' .noise, since ngspice has no periodic noise
analysis and its devices are silent in transient.

| Figure | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Least phase margin (deg) | at least 50 | 58.8 | 59.8 | 57.3 | met |
| Least bandwidth (MHz) | at least 1 | 1.89 | 1.33 | 2.24 | met |
| Greatest bandwidth (MHz) | at most 5 | 2.66 | 2.08 | 3.40 | met |
| Ring lag behind vctrl (ns) | | 6.38 | 8.67 | 4.89 | |
| Model against transistor run (% of step) | at most 20 | 2.34 | 6.08 | 4.02 | met |
| Model against settling run (% of step) | | 1.82 | 3.44 | 2.02 | |
| R (kohm), C1 (pF), C2 (pF) | | 16.0, 30.0, 1.19 | 19.2, 33.7, 1.33 | 13.4, 26.6, 1.05 | |
| Pump unit, up and down (uA) | | 14.8, 15.0 | 12.1, 12.2 | 17.9, 18.1 | |
| Jitter estimate, 10 kHz to 25 MHz (ps rms), noise bench | at most 12 (stretch 9) | 8.49 | 9.80 | 7.52 | met, stretch missed at ss_hot |
| Drift cycle slips | 0 | 0 | 0 | 0 | met |
| Drift lol flags | 0 | 0 | 0 | 0 | met |
| Drift peak time error (ns) | at most 2.5 | 0.415 | 0.756 | 0.803 | met |
| Cold start to lock (us) | at most 20 (stretch) | 6.96 | 6.96 | 6.96 | met |

These margins and bandwidths take the pump at its DC unit current. Near lock the PFD and pump
give 1.1 to 1.3 times that charge per unit of phase (the model note on the pump's charge law), so
the loop's bandwidth is higher, and its phase margin lower, than the table shows.

The ring's lag costs the loop phase margin: at tt the model bench read 62.3 degrees without it
(commit 883645b) and 59.0 with it (dd63241), on the same netlist.

The cold start is 64 reference cycles of bias wait, 216 of search and 2 of hand-over, then the
acquisition and 66 to the lock flag. The acquisition takes 50, 66 and 32 cycles at tt, ss_hot and
ff_cold, so the fixed counts set most of the figure (`doc/pll_ctrl.md`, section "Cold
start").

The drift figures are the worst of N = 8 and N = 16, and the time error is the peak phase error
over the whole ramp, which bounds the error after each code step. The plant's coarse line now
follows the bias cell's current through its filter during the ramp as well as at start-up
(`doc/notes/model-bias-line-temperature.md`). On the third cut before the resize the ring's
frequency at a fixed code stayed within -5.2% and +6.5% of 27 C from -40 to 125 C in the model's
fits, inside the plan's 8%, so the fine tuning covers most of the ramp. The plant does not carry
the ring's phase loss at a carry, 0.22 and 0.25 ns at 31 to 32 at tt and ss_hot on the extracted
ring with the strong code drivers, against the 2.5 ns of the time error row
(`doc/notes/ring_core-carry-glitch.md`).

The ring gives nearly all of the jitter. By source on the extracted ring at tt, ss_hot and
ff_cold in the CI run of ea7f474 (8.49, 9.80 and 7.52 ps in all), the cells' switching pairs,
loads and latch (5.45, 6.86 and 4.69 ps) and tails with their cascodes (4.59, 5.39 and 3.68 ps)
lead, ahead of the swing reference, the replica and its amplifier (4.31, 4.20 and 4.17 ps); the
V2I gives 1.11, 1.04 and 1.26 ps, the fine line 0.86, 0.90 and 0.88, the pump 0.78, 0.92 and
0.65, the loop filter 0.39, 0.36 and 0.35 and the reference 0.27, 0.22 and 0.30. The noise bench
runs at the loop's preset code (31, 38 and 27) with its local Kv, where the model bench's table
had chosen codes 32, 40 and 28, 2% slow in its code sweeps; at the model bench's point the same
inputs give 8.62, 10.18 and 8.17 ps (`doc/notes/noise-bench-preset-code.md`). The noise bench
took 565, 609 and 566 s of CPU at tt, ss_hot and ff_cold in that run, and the model bench 425,
393 and 402.

![Model against transistors at tt](doc/plots/agreement.png)

![Phase noise by source at tt](doc/plots/phase_noise.png)

## Running

### Prerequisites

| Tool | Use |
|---|---|
| signoff | every bench run (`signoff sim`) and the sign-off of the specification's rows |
| sky130A under `$PDK_ROOT` | devices and standard cells (`PDK_ROOT` must be set) |
| xschem | netlists of the leaf schematics |
| Magic | the ring core's layout, drawn from the kit's device generators |
| ngspice 45 | every simulation, single-threaded |
| Icarus Verilog (iverilog and vvp) | pll_icp's pump setting in the benches, pll_ctrl's bench, reset test and drift runs |
| Tcl 8.6 with tcllib (tclsh, tcltest) | benches, measurement code and tests |
| Python 3 with venv | the loop model, the logic bench and the plots; `make venv` installs NumPy, SciPy, matplotlib, cocotb and pytest into `build/venv` |

### Main job

The main job draws and extracts the ring core, simulates the ring's tuning curves (osc bench),
the closed loop (loop bench) and the jitter estimate (noise bench) at tt, and then draws
`doc/plots/tuning.png`, `doc/plots/lock.png`, `doc/plots/agreement.png` and
`doc/plots/phase_noise.png` from their run folders. The three benches run side by side, one core
each, as many at once as `nproc` reports (at most three), and their output goes to
`build/signoff/main-osc.log`, `main-loop.log` and `main-noise.log`. A bench that prints no figure
stops the job with its log before the plots. On a fresh clone of commit ea7f474, with an empty
HOME, `taskset -c 2,3 make main` passed in 26.3 minutes (1580 s), drawing and extracting the ring
core first, while the sign-off run of `.ci/run` held two other cores of the machine. The osc,
loop and noise benches took 940, 839 and 630 s of CPU.

    make main

The layout of the ring core, its merged extraction, and the layout picture (drawn from the GDS
by `scripts/layout_png.py` with KLayout's Python module in `$PYTHON_EXE`):

    make layout extract
    make layout-png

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

`make crossings` runs every block bench and the osc, loop, pump and model benches at the six
crossings of the specification's ranges and at ss_hot and ff_cold, outside CI, from the typical
decks and headers that signoff writes (`ONLY="cp ff_hot"` narrows it, `JOBS=3` runs three at
once). `doc/notes/crossings.md` holds the figures of its recorded runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the specification from the benches' figures. CI builds every netlist from its schematic
and runs `signoff run` on `signoff/pll.toml` and on `signoff/ring_core.toml`, the ring core
judged alone. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on the list of open items, `signoff/pending`, which
CI prints. The planted faults in `tests/faults/` must each be caught: a pump steering switch on the wrong
phase fails the pump's steering check (`make check-pump`, every branch of the pump at tt), the
filter resistor at a tenth of its length fails the phase margin row through the model bench at
every corner, the lock detector's count sampled
on the wrong edge fails the logic bench, and the ring core's fault (ph1's pins crossed in the
layout script) fails its LVS. `.ci/run` runs the tests and both configurations side by side. On a
clean clone of ea7f474 it took 97.9 minutes on two cores (taskset -c 0,1) with an empty HOME,
within the project's bound of 100, and 40.1 minutes (2407 s) on all eight cores of the machine on a clean
clone of 9656d6b. Both are over the specification's 30 minutes, so ci:time stays in
`signoff/pending` (`doc/notes/ci-bench-time.md` gives each bench's CPU time).

The limits are the specification's, in `signoff/pll.limits.toml` and `signoff/ring_core.limits.toml`,
locked copies that the project never edits. The two configurations include them and add the
cells, the benches and the simulator settings.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | one leaf schematic a block |
| `spice/` | the divider chain and the analog top, SPICE above the leaves |
| `rtl/` | pll_ctrl and its pump rule pll_icp, SystemVerilog |
| `layout/` | the Magic Tcl scripts of the delay cell and the ring core, and the extraction's configuration |
| `model/` | the loop model: fits, tuning law, transfer functions, the plant, the typical parameter file, and the harness that closes it around pll_ctrl |
| `bench/` | the loop, oscillator, pump and ring benches, their libraries, one deck a block in `bench/blocks/`, and the logic bench in `bench/logic/` |
| `bench/behavioural/` | behavioural stand-ins with the blocks' ports |
| `tests/` | tests of the measurement code and the model, their input files in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the PLL and the ring core alone), the locked limits and the open items |
| `doc/` | the design review, design notes (`doc/notes/`) and plots |
