# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of
lithe-strobe is an estimate. It is built from the ring's impulse sensitivity function (ISF), from
.noise on each block at its operating point, and from the loop model's transfer functions. The
procedure `noise::figures` in `bench/lib/noise.tcl` runs the decks at the corner, and
`model/noise.py` shapes and integrates the result from 10 kHz to 25 MHz at 800 MHz. The noise
bench (`bench/noise.tcl`) runs it at each corner on a parameter file that it has just fitted
there, and the specification's jitter rows read its `jitter_rms_ps`. The model bench no longer
runs the estimate, so a rerun of the model bench (the filter fault's, for one) costs the fits,
the loop dynamics, the drift and the cold start alone.

## Operating point

The point is N = 16 in the fast band at the preset code, which the noise bench finds as the loop
and pump benches do: every eighth code at vmid, then the code nearest 800 MHz held at the five
levels of `oscillator::fit_levels`, moved one code towards the middle of the window where that
holds the target nearer vmid. The bench then fits only what the estimate needs.

| Fit | Run | Used for |
|---|---|---|
| Ring | the preset code's fit run, its tuning curve written to `preset.data` | the lock voltage and Kv, the slope at the lock voltage of the parabola through the three nearest levels |
| Ring lag | the same fit run at the window's three levels (`ring_lag.csv`) | the pole behind vctrl in Kv(s) |
| Pump and V2I | DC sweeps of vctrl, pump with its bias and the V2I's fine current | the unit current |
| Filter | AC impedance of the lpf cell | R, C1 and C2 |
| Window, divider, PFD | as in the model bench | the parameter file's checks, the PFD's reset delay for the pump's on time |

Without the ring table the model's fit copies the preset's line to every code, so the bench
passes the preset code to `model.noise` (`--code`). The lock voltage is where that line gives
800 MHz, and the pump setting is pll_icp's at N = 16, the fast band and that code, run in Icarus
as the loop dynamics read it. Icp is that number of units at the mean of the file's up and down
unit currents. The ring's lag must be carried, because it costs about 3.3 deg of phase margin at
tt and the estimate would otherwise read low (0.29 ps at tt, below). The ring's own frequency,
period and node voltages are always read from the simulation at the corner.

The bench reads no parameter file from outside and has no typed fallback. Outside signoff, or
where a fit or the estimate finds no answer, it prints nan for `jitter_rms_ps` and every figure of
the estimate, and it exits non-zero where a simulation failed or could not run. Without `--code`
the model still picks the code whose lock voltage lies nearest vmid, for a file with a ring table
(the plan's typed values in the model's own tests).

## Ring

- A free-running transient gives the period, the voltages of the eight phases and the fine
  current.
- A second transient holds two copies of the ring, each with its bias, V2I and scl2cmos. One copy
  takes 28 triangular kicks of 0.2 fC into ph0p, four periods apart, which walk once through the
  cycle, and four kicks of 0.4 fC at the phases on each side of the crossings. The other copy is
  the unkicked reference on the same time steps. Each kick's phase shift is the change of the time
  shift of the differential ph0 crossings between the period before it and the period before the
  next kick. Linearity is the slope of the double kicks' shifts against twice the single kicks'.
- The ring is then frozen at 16 phases by sources that hold its eight phases at the transient's
  voltages, with ifine from a noiseless source. The current in each source is weighted by its
  node's sensitivity at that phase (ph0p's, shifted by the node's delay) and summed, and .noise
  gives the density of that sum, so noise that reaches several nodes together adds coherently.
- The white level is the mean density at and above 300 MHz, and flicker is the excess below.
  White noise is averaged over the cycle. Flicker adds as the cycle mean of its amplitude, which
  takes each source as moving the phase the same way through the cycle. That holds for noise
  common to every cell and overstates a cell's own devices (see below).
- As a check, an ac probe into the fine input of the frozen ring gives its frequency per ampere,
  which is compared with the frequency step of a transient with vctrl 20 mV higher through the
  V2I's transconductance.
- A .noise summary at 1 MHz at the first frozen phase names the largest device generators.
- The free ring's level at 1 MHz is printed with its white and flicker parts.

At tt, 40 single kicks in place of 28 moved the jitter by 3% and the fine-input sensitivity by 3%,
and 32 frozen phases in place of 16 moved neither by more than 0.3%, so the sampling is not what
keeps the frozen ring's sensitivity below the transient's.

## Split by source

At every frozen phase a second .noise, at one frequency a decade from 10 kHz to 1 GHz, lists each
generator's part of the weighted density. On the schematic each generator is placed in a group by
its instance path, through one table in the bench library (`noise::groups`), which follows the
ring's device names:

| Group | Figure | Devices |
|---|---|---|
| Bias line and copies behind the filter | ring_bias_jitter_ps | the bias cell, and the ib_ring and ib_v2i diodes of the ring core |
| Fine line | ring_fine_line_jitter_ps | the fine line's diode in the ring core, which is not behind the filter |
| Filter resistors | ring_filter_resistors_jitter_ps | the resistors of the tail line and of the swing reference, with their filt_fast bypass switches |
| Swing reference and replica | ring_replica_jitter_ps | the swing divider, its resistor to VSS and its sink, the replica half-cell with its tails and switches, the amplifier, and the capacitor on vbp with its series resistor |
| Cell tails | ring_tails_jitter_ps | in each cell the base, code and fine tails, the code and steering switches, the cascodes, the share device and the share switch |
| Switching pairs, loads, cross pairs and latch | ring_switching_jitter_ps | in each cell the input pairs, the loads, the cross pairs, the latch pair, its band switch and its pull-up |
| scl2cmos and the rest | ring_rest_jitter_ps | scl2cmos, the ring core's code, band and filt_fast drivers, and the deck's own loads |

The extraction of the ring core keeps no instance names (its devices are X0, X1 and so on), so
where the deck's ring core calls only the kit's devices it is taken as the extraction, and its
devices are placed by the nets on their terminals through a second table (`noise::nets`). A
transistor is matched on its drain, gate and source and a resistor on its two ends, either way
round, because the merge of parallel devices may turn a device. Capacitors, the MIM capacitors
included, make no noise and are left out. Everything in the deck outside the ring core is still
placed by path. The rules are:

| Group | Devices of the extracted ring core |
|---|---|
| Bias | the diodes on ib_ring and ib_v2i |
| Fine line | the diode on ifine |
| Filter resistors | the resistors from vtail to ib_ring and ib_v2i and from swing_top to swing_ref, and the switches across them, gated by filt_fast or filt_fast_b |
| Replica | the resistors from VDD to swing_mid, swing_mid to swing_top, swing_top to VSS and vbp to vbp_zero, the sink on swing_top gated by vtail, every device with a diffusion on a replica_ or amp_ net, the amplifier's output device (gate amp_mirror, drain vbp) and the capacitor device on vbp_zero |
| Cell tails | every device with a diffusion on a cell's sum node or on one of its code tails (x?_tail1_k, x?_tail2_k), and the share switch gated by band_n |
| Switching | every device with a diffusion on a phase, on a cell's midp or midn, or on its latch node |
| Rest | the code, band and filt_fast inverters, and the dummies (every terminal on VSS, or every terminal on VDD) |

On the extraction of 4f6c0f3 the rules place 356 devices: 2 in the bias, 1 on the fine line, 8
among the filter resistors, 34 in the replica, 176 in the tails, 64 in the switching group and 71
in the rest. These are the schematic's counts, with the 7 dummies added to the rest; the rest
also holds the 24 devices of the strong code drivers (the ring core's note on its code drivers).
The shield ring of the code bus is tied to VSS, so no wire floats.

A group's share of the density is interpolated in log frequency between the summaries at every
phase, and the group's density goes through the same free-running ring and loop model as the
whole, which gives its own ring jitter. Flicker adds as the cycle mean of its amplitude, not as
power, so the groups add to the ring's figure only as far as their shares keep one shape through
the cycle. ring_groups_rss_ps is their sum in quadrature and ring_split_error_pct its error
against ring_jitter_ps. Beyond 2% the group figures print as nan.

A generator that no group places, or that two groups place, a table entry that places nothing,
and a summary whose generators do not add up to its output density all fail the split in the
same way. On the extraction a device that no rule places or that two groups place, a rule that
places no device, an element that the split does not know, and a netlist without the ring core
fail it too. The noise bench then prints the split's figures as nan with the reason and keeps
its other figures. jitter_rms_ps does not depend on the split.

The split adds about 6 s of ngspice CPU to the frozen deck (11.0 s without the summaries and
17.0 s with them, the deck run alone on one thread at tt on the first third-cut merge) and 2.3 to
3.1 s to read the 16 summaries (12 MB in the run folder), so about 9 s to the noise bench's 190 s,
or 5%.

### Flicker of a cell's own devices

The flicker treatment reads high for the devices of one cell. On the second-cut ring,
transients with a small offset on single gates of one cell were set against the frozen ring's
weights for the same gates (design note "ring_core: noise of the delay cell", section "Flicker
of the cell devices"). The estimate put the switching pairs' flicker about 28 dB above its
quasi-static effect, the loads' about 7 dB above and a single cell's tail about 14 dB above.
One cell's extra tail current slows the ring, because the replica holds the load resistance and
that cell's swing grows, while a current common to every tail speeds it. Only noise common to
all cells (the bias line, the swing reference and the replica) moves the frequency one for one.
The method is kept as it is, so the cell tails' and switching pairs' lines below read high on
their flicker.

## Loop

| Source | Input | Shaping to the output |
|---|---|---|
| ring | free-running phase noise | 1 / (1 + G) |
| pump | .noise of cp with up and down on, held at the lock voltage, times the on time (PFD reset delay over the reference period) | Z 2 pi Kv / s / (1 + G) |
| filter | 4kTR of the filter resistor at the parameter file's temperature | C1 / (C1 + C2 + s R C1 C2) 2 pi Kv / s / (1 + G) |
| v2i | .noise of v2i at the lock voltage, its tails on the filtered line of a ring core at its balanced point, its output held at the ring's fine input, through Kv over its transconductance | 2 pi / s / (1 + G) |
| reference | assumed -150 dBc/Hz flat at 50 MHz | N G / (1 + G) |

G is the open loop of `model/loop.py`, with half a reference period of sampling delay. The
reference source lies outside the IP and no simulator here gives a crystal's phase noise, so its
floor is assumed. -150 dBc/Hz is the floor of a good crystal source with a CMOS buffer, and the
kit buffer on the reference path is taken to add nothing above it.

## Results

### Noise bench with its own fits

Since the estimate left the model bench, the rows read the noise bench. One
`signoff sim signoff/pll.toml noise --corner CORNER` a corner, on the uncommitted tree on top of
7aa1615 outside CI (one corner at a time, beside other benches), gave on the extracted ring core:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset code, lock voltage (V) | 31, 0.905 | 38, 0.975 | 27, 0.948 |
| Kv at the lock voltage (MHz/V), pll_icp units | 110.1, 6 | 70.2, 7 | 131.8, 6 |
| Ring lag (ns) | 6.36 | 8.39 | 4.88 |
| Total (jitter_rms_ps) | 8.49 | 9.80 | 7.52 |
| Ring | 8.37 | 9.69 | 7.37 |
| V2I | 1.11 | 1.04 | 1.26 |
| Pump | 0.78 | 0.92 | 0.65 |
| Filter | 0.39 | 0.36 | 0.35 |
| Reference | 0.27 | 0.22 | 0.30 |
| Switching, tails, replica (ring groups) | 5.45, 4.59, 4.31 | 6.86, 5.39, 4.20 | 4.69, 3.68, 4.17 |
| CPU (s), fits and estimate | 550 (223, 326) | 642 (266, 376) | 485 (206, 279) |

The figures sit 0.3 to 0.8 ps below the model bench's in the sign-off run of 91e8db8 because the
loop runs at another point, and only a little because the ring is measured at another code. The
preset search holds one code while vctrl steps, and at the window's low threshold it reads the
ring about 2% faster than the model bench's code sweeps, so it lands one or two codes lower and
takes Kv as the local slope at the lock voltage rather than the chord across the window. Through
the same ISF and .noise inputs, the model bench's loop point of this tree (one model bench run a
corner beside these) gives 8.62, 10.18 and 8.17 ps at codes 32, 40 and 28, against the noise
bench's 8.49, 9.80 and 7.52 ps. The chord there is 90.7, 64.9 and 111.6 MHz/V against the local
slopes above, at the same pump settings but for tt (7 units). The ring's lag adds 0.29, 0.32 and
0.25 ps.

Note that the estimate follows Kv closely. The design review's D4 measured 102.0 MHz/V at tt
between two open-loop runs of the whole top, and at that Kv the model gives 8.81 ps from the tt
run's inputs. The design note on the noise bench's preset code has the tables.

### Extracted ring core

The runs below that name PARAMS were made with the earlier, hand-run noise bench, which took its
parameter file from PARAMS or the plan's typed values. The bench no longer reads either.

Each column below is one `PARAMS=tests/cases/plan_params.json signoff sim signoff/pll.toml noise
--corner CORNER` at commit b0c5bf0, run outside CI, two at a time. The extracted columns simulate
the ring core's merged extraction. The schematic column ran the same bench on a copy of pll.toml
without the ring core's `[[cell]]`, so it simulates the schematic with its wire-load estimates.
They are estimates from each ring's own ISF and .noise through the loop model.

The typed parameter file holds the operating point at code 32 and 0.953 V at every corner, so
the rings do not run at 800 MHz, and the columns compare the groups only roughly. The model bench,
which fits the operating point on the extraction, stopped in its fit at tt on this commit,
because the slow band did not oscillate at code 32, 0.737 V and 125 C.

| Source | Schematic tt (ps) | Extracted tt (ps) | Extracted ss_hot (ps) |
|---|---|---|---|
| Bias line and copies behind the filter | 0.53 | 0.36 | 0.28 |
| Fine line | 1.73 | 1.38 | 1.10 |
| Filter resistors | 0.005 | 0.004 | 0.002 |
| Swing reference and replica | 7.31 | 6.54 | 4.86 |
| Cell tails | 9.41 | 6.93 | 6.26 |
| Switching pairs, loads, cross pairs and latch | 9.59 | 7.83 | 7.83 |
| scl2cmos and the rest | 0.10 | 0.14 | 0.13 |
| Ring, its groups in quadrature | 15.40 | 12.41 | 11.20 |
| Ring (ring_jitter_ps) | 15.39 | 12.43 | 11.18 |
| Split error (%) | 0.05 | -0.14 | 0.21 |
| Total (jitter_rms_ps) | 15.44 | 12.49 | 11.24 |
| Ring frequency (MHz) | 1058.9 | 818.3 | 720.9 |

On the extraction the order of the groups is the schematic's: the switching devices lead, then
the tails and the replica. The largest generators at 1 MHz are the same devices in both, the
input pair of x1 (thermal, 14 to 15% each) and then the loads on vbp (5 to 6% each). The
schematic's ring runs 29% faster at this point and its ISF is 31% larger (0.0108 against 0.0083
rad/fC rms), so its figures do not give the extraction's loss or gain at one frequency.

On the final layout, with the strong code drivers, the model bench fits its operating point on
the extraction at every corner. One `signoff sim signoff/pll.toml model --corner CORNER` a corner
on commit c05ba12, outside CI, gave 8.46, 9.90 and 8.09 ps at tt, ss_hot and ff_cold, with the
switching group at 5.40, 6.94 and 5.03 ps, the tails at 4.60, 5.46 and 4.00 ps and the replica at
4.32, 4.27 and 4.55 ps; the ring core's note on the extraction ratio sets every source beside the
schematic's.

On the layout of commit e7459dd, whose fine line's spine lies 4 um from every other spine, the
model bench in the sign-off run of `.ci/run` on a clean clone of 91e8db8 gave 8.76, 10.20 and
8.33 ps at tt, ss_hot and ff_cold, at codes 32, 40 and 28. The ring's share was 8.65, 10.11 and
8.21 ps: the switching group 5.59, 7.14 and 5.19 ps, the tails 4.76, 5.64 and 4.11, the replica
and swing reference 4.47, 4.39 and 4.69, the fine line 0.94, 0.91 and 1.01 and the bias 0.19,
0.26 and 0.17, with the groups in quadrature within 0.45% of the ring's figure. Outside the ring
the V2I gave 1.09, 0.92 and 1.23 ps, the pump 0.76, 0.89 and 0.61, the loop filter 0.33, 0.35
and 0.32 and the reference 0.26, 0.22 and 0.28. The free ring's white level at 1 MHz was -94.3,
-93.7 and -95.3 dBc/Hz, and the estimate took 321, 400 and 406 s of CPU.

### Ring in the design

The ring in the design is the third cut with its replica at twelve times an inverter and the
temperature fix of its swing reference and bias mirrors (design notes "ring_core: third cut,
switched tails in every cell behind a filtered line", "ring_core: replica noise" and "ring_core:
frequency over temperature"). Each column is one `signoff sim signoff/pll.toml model --corner
CORNER` on the schematic at commit deac6ff, which fits its own parameter file at the corner and
takes icp from pll_icp. The runs were made
outside CI, three at a time.

| Source | Budget (ps) | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|
| Bias line and copies behind the filter | 1 | 0.28 | 0.33 | 0.20 |
| Filter resistors | 1.5 | 0.003 | 0.003 | 0.002 |
| Swing reference and replica | 2 | 5.12 | 4.56 | 4.12 |
| Cell tails | 3 | 6.39 | 6.77 | 5.26 |
| Switching pairs, loads, cross pairs and latch | 4 | 6.92 | 8.18 | 5.67 |
| V2I and the fine line's diode | 2 | 1.83 | 1.34 | 2.09 |
| of which the V2I | | 1.42 | 0.99 | 1.69 |
| of which the fine line's diode | | 1.15 | 0.90 | 1.22 |
| Pump, loop filter and reference | 1.5 | 0.85 | 1.03 | 0.74 |
| scl2cmos and the rest | | 0.17 | 0.18 | 0.09 |
| Ring, its groups in quadrature | | 10.78 | 11.60 | 8.85 |
| Ring (from its own density) | | 10.71 | 11.54 | 8.89 |
| Split error (%) | within 2 | 0.71 | 0.49 | -0.42 |
| Total (jitter_rms_ps) | 6.2 | 10.83 | 11.63 | 9.08 |

The specification's limit is 12 ps, met at the three corners, and its stretch of 9 ps is missed
at every one. The operating point is code 27 at 0.994 V at tt, code 33 at 0.865 V at ss_hot and
code 22 at 1.119 V at ff_cold, with 74.6, 72.9 and 89.9 uA of pump current, and the ring runs at
807 to 808 MHz. Lines that hold two sources add them in quadrature.

| Free ring at 1 MHz (dBc/Hz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| White | -92.5 | -91.3 | -94.3 |
| Flicker | -94.7 | -98.2 | -93.5 |

The filter has taken out the copy chain of the second cut, and the larger replica most of the
swing reference's share. The swing reference's resistor to VSS, which carries three quarters of
its current, sits in the replica's group and adds nothing that shows there. What is left is the
cell's own devices, the second inverter's loads and its largest code tail first (noise bench in
the replica-noise note), and the replica's amplifier pair. These lines read high on their flicker
(see "Flicker of a cell's own devices"), so the estimate is pessimistic for them. The free ring's
white level sits 5.7 to 8.7 dB above the plan's -100 dBc/Hz, so the stretch row needs the cell to
scale in current and width.

The ring before the temperature fix (commit 2d900aa) gave 10.83, 11.65 and 9.16 ps, with the
switching pairs and loads at 6.93, 8.02 and 5.72 ps, the tails at 6.38, 6.80 and 5.39 ps and the
swing reference and replica at 5.11, 4.86 and 4.11 ps.

### Third cut with the replica at twice an inverter

The figures below come from one `PARAMS=model/typical_params.json signoff sim signoff/pll.toml
noise --corner CORNER` at each corner, on the schematic of the third-cut ring (switched tails in
every cell behind a filtered line) at commit 07b7376, which holds the ring core's branch up to
its commit 4534cf9 (its later commits change only notes). The runs were made two at a time outside CI. They are estimates from the
schematic's ISF and .noise through the loop model.

The noise bench takes its operating point from the typical parameter file at every corner: code
28 at 0.954 V, Kv of 76.3 MHz/V as fitted on the second-cut ring at tt, and the 5 pump units
(74.6 uA) that pll_icp gives there. pll_icp has been refitted to the third-cut ring's gain,
107 MHz/V for codes 24 to 31, so the loop runs at about 1.4 MHz of bandwidth instead of about
1.9 MHz and keeps more of the ring's noise. The ring runs at 833, 677 and 1023 MHz at tt, ss_hot
and ff_cold, and the jitter is taken at an 800 MHz carrier. The model bench, which fits Kv and the
operating point at each corner and whose figure the row reads, was run on this ring at tt only
(below).

| Source | Budget (ps) | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|
| Bias line and copies behind the filter | 1 | 0.34 | 0.26 | 0.45 |
| Filter resistors | 1.5 | 0.004 | 0.003 | 0.006 |
| Swing reference and replica | 2 | 10.09 | 8.68 | 11.11 |
| Cell tails | 3 | 7.90 | 6.92 | 9.07 |
| Switching pairs, loads, cross pairs and latch | 4 | 8.39 | 7.92 | 9.20 |
| V2I and the fine line's diode | 2 | 1.75 | 1.60 | 1.96 |
| of which the V2I |  | 1.10 | 1.18 | 1.06 |
| of which the fine line's diode |  | 1.36 | 1.08 | 1.65 |
| Pump, loop filter and reference | 1.5 | 0.75 | 0.75 | 0.77 |
| scl2cmos and the rest |  | 0.10 | 0.13 | 0.08 |
| Ring, its groups in quadrature |  | 15.38 | 13.69 | 17.13 |
| Ring (ring_jitter_ps) |  | 15.44 | 13.73 | 17.21 |
| Split error (%) | within 2 | -0.37 | -0.30 | -0.48 |
| Total (jitter_rms_ps) | 6.2 | 15.50 | 13.80 | 17.26 |

Lines that hold two sources add them in quadrature. The specification's limit is 12 ps.

| Free ring at 1 MHz (dBc/Hz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| White | -93.7 | -93.7 | -93.4 |
| Flicker | -90.6 | -92.1 | -89.5 |
| Total | -88.9 | -89.9 | -88.0 |

The filter has taken the old copy chain out. The bias line, its copies and the filter resistors
lie far inside their lines at every corner. What is left is the cell and the replica, which miss
their lines by two to six times:

- The replica and its amplifier lead at every corner. At tt and 1 MHz the replica's load alone
  gives about a fifth of the ring's weighted noise, averaged over the frozen phases, and the
  amplifier pair about 8%. Their noise reaches every cell through vbp.
- The cell tails' noise comes from the second inverter of each cell, its conducting code segments,
  base tail and fine tail. The first inverter's tails sit below its cascodes and give little.
- In the switching group the second inverter's loads lead. At tt they give about a quarter of
  the ring's weighted noise at 1 MHz and about half of it at 1 GHz, where the white level is read.
- The free ring's white level of -93.7 dBc/Hz at tt is 6.3 dB above the -100 dBc/Hz that the plan
  asks of the whole ring.
- The fine line's diode is on the fast path from vctrl to ifine, like the V2I, and together they
  sit near the V2I's 2 ps (1.96 ps at ff_cold).

The lines of the cell tails and of the switching group include their flicker as this method
counts it, which reads high (see "Flicker of a cell's own devices").

One `signoff sim signoff/pll.toml model --corner tt` on the same schematic fits the operating
point on this ring (code 26 at 1.066 V, the ring at 807 MHz, 5 pump units) and gave 12.59 ps
against the row's 12 ps. By source it gave 0.22 ps for the bias line and copies, 0.003 ps for
the filter resistors, 8.06 ps for the swing reference and replica, 6.41 ps for the cell tails,
6.82 ps for the switching pairs, loads, cross pairs and latch, 1.69 ps for the V2I and 1.20 ps for
the fine line's diode, with the groups 0.35% under the ring's 12.45 ps in quadrature. The free
ring at 1 MHz gave -93.8 dBc/Hz white and -90.7 dBc/Hz flicker. ss_hot and ff_cold were not run
in the model bench.

The total does not depend on the split. On the first third-cut merge the noise bench gave
15.41 ps at tt both before the split was added (commit 6c8e364) and with it (commit 9dd88e5), and
every other figure was the same. The noise bench took 189, 224 and 167 s of CPU at tt, ss_hot and
ff_cold, the summaries included.

### Second-cut ring

One `signoff sim signoff/pll.toml model --corner CORNER` at each corner on the second-cut ring
(constant swing, one code DAC), on the schematic and through the loop model, with the pump rule of
that time at N = 16 in the fast band, gave these figures:

| Corner | Code | vctrl (V) | Icp (uA) | Ring frequency (MHz) | Jitter (ps rms) | Ring (ps) | V2I (ps) | Pump (ps) | Filter (ps) | Reference (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28 | 0.954 | 119.3 | 802.1 | 131.8 | 131.75 | 3.55 | 0.72 | 0.27 | 0.25 |
| ss_hot | 41 | 0.926 | 109.4 | 803.9 | 145.5 | 145.48 | 3.51 | 0.89 | 0.28 | 0.22 |
| ff_cold | 16 | 1.001 | 125.9 | 802.5 | 107.0 | 106.95 | 3.86 | 0.61 | 0.29 | 0.29 |

Every corner missed, by the ring's flicker noise. The largest generators in the ring's weighted noise at 1 MHz at tt are the flicker noise of the small
devices that copy ib_ring into the tail line and into the swing reference (ring_core's XM2, XM1
and XM34) and the replica's tail segments. Frequency goes as tail current over swing, and both
are copies of ib_ring, so noise common to both paths cancels, but the noise of a device in one
path and not the other does not. The attempts to take it down are in the design note on the
bias and copy devices' flicker.

At ss_hot the kicks move the kicked copy of the ring ahead, so that its last crossing falls
just before the stop time and the unkicked copy's partner just after it. `noise::shifts` now
leaves out a kicked crossing over a quarter period beyond either end of the reference run, and
the ss_hot row comes from a model bench run after that change. The sign-off run of `.ci/run` on a
clean clone of commit b04e4b8 gave the same three rows. The first-cut ring
gave 61.7, 110.1 and 50.3 ps at tt, ss_hot and ff_cold with the same method.

![Phase noise by source at tt](plots/phase_noise.png)
