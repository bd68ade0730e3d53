# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of
lithe-strobe is an estimate. It is built from the ring's impulse sensitivity function (ISF), from
.noise on each block at its operating point, and from the loop model's transfer functions. The
procedure `noise::figures` in `bench/lib/noise.tcl` runs the decks at the corner, and
`model/noise.py` shapes and integrates the result from 10 kHz to 25 MHz at 800 MHz. The `noise`
bench runs it alone, and the model bench calls the same procedure.

## Operating point

The point is N = 16 in the fast band. The code is the one whose lock voltage for 800 MHz lies
nearest vmid. The lock voltage comes from the tuning law between the two levels of vctrl at which
the ring was measured (`ring.levels_v` of a fitted file, the window thresholds of a typed one),
and Kv, R, C1, C2 and the reference period come from the parameter file. The pump setting is
pll_icp's at N = 16, the fast band and that code, run in Icarus as the loop dynamics read it, and
Icp is that number of units at the mean of the file's up and down unit currents. The ring's own
frequency, period and node voltages are always read from the simulation at the corner.

The model bench runs the estimate on the parameter file that it has just fitted at its corner.
The noise bench runs the same procedure on the file named in PARAMS, or on the plan's typed
values, for work on the estimate itself.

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
  takes each source as moving the phase the same way through the cycle. That holds for the bias
  and tail devices, which dominate, and overstates the switching pairs.
- As a check, an ac probe into the fine input of the frozen ring gives its frequency per ampere,
  which is compared with the frequency step of a transient with vctrl 20 mV higher through the
  V2I's transconductance.
- A .noise summary at 1 MHz at the first frozen phase names the largest device generators.

At tt, 40 single kicks in place of 28 moved the jitter by 3% and the fine-input sensitivity by 3%,
and 32 frozen phases in place of 16 moved neither by more than 0.3%, so the sampling is not what
keeps the frozen ring's sensitivity below the transient's.

## Loop

| Source | Input | Shaping to the output |
|---|---|---|
| ring | free-running phase noise | 1 / (1 + G) |
| pump | .noise of cp with up and down on, held at the lock voltage, times the on time (PFD reset delay over the reference period) | Z 2 pi Kv / s / (1 + G) |
| filter | 4kTR of the filter resistor at the parameter file's temperature | C1 / (C1 + C2 + s R C1 C2) 2 pi Kv / s / (1 + G) |
| v2i | .noise of v2i at the lock voltage, its output held at the ring's fine input, through Kv over its transconductance | 2 pi / s / (1 + G) |
| reference | assumed -150 dBc/Hz flat at 50 MHz | N G / (1 + G) |

G is the open loop of `model/loop.py`, with half a reference period of sampling delay. The
reference source lies outside the IP and no simulator here gives a crystal's phase noise, so its
floor is assumed. -150 dBc/Hz is the floor of a good crystal source with a CMOS buffer, and the
kit buffer on the reference path is taken to add nothing above it.

## Results

The figures below come from one run of the noise bench at each corner
(`signoff sim signoff/pll.toml noise --corner CORNER`) on the schematic, through the loop model,
with the parameter file typed from the plan (`tests/cases/plan_params.json`), code 32 at vctrl
0.953 V. The ring does not run at 800 MHz there
at any corner, because the parameter file is the plan's.

| Corner | Ring frequency (MHz) | Jitter (ps rms) | Ring (ps) | V2I (ps) | Pump (ps) | Filter (ps) | Reference (ps) | Free ring at 1 MHz (dBc/Hz) | Linearity | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 767.1 | 66.2 | 66.2 | 2.99 | 0.61 | 0.23 | 0.25 | -73.7 | 0.988 | 143 |
| ss_hot | 718.4 | 56.0 | 55.9 | 3.50 | 0.59 | 0.23 | 0.25 | -75.1 | 1.019 | 136 |
| ff_cold | 860.0 | 83.9 | 83.9 | 2.62 | 0.63 | 0.23 | 0.25 | -71.6 | 0.976 | 138 |

The specification's limit is 12 ps, so every corner misses, by the ring's flicker noise (see the
design note on the ring's bias-mirror flicker). At tt the largest generators in the ring's
weighted noise at 1 MHz are the flicker noise of ring_core's XM1 and XM2 (39% each), XM5 (5%) and
the bias cell's XM16 (2%), and ss_hot and ff_cold show the same order. The frozen ring's
fine-input sensitivity is 0.68, 0.90 and 0.65 of the transient's at the three corners, so the
ring's share is more likely low than high. `doc/plots/phase_noise.png` is drawn from the tt run by
`scripts/plots.py`.

![Phase noise by source at tt](plots/phase_noise.png)
