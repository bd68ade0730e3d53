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

The model bench runs the estimate at each corner on the parameter file that it has just fitted
there. The figures below come from one `signoff sim signoff/pll.toml model --corner CORNER` at each
corner on the second-cut ring (constant swing, one code DAC), on the schematic and through the
loop model, with pll_icp's setting at N = 16 in the fast band.

| Corner | Code | vctrl (V) | Icp (uA) | Ring frequency (MHz) | Jitter (ps rms) | Ring (ps) | V2I (ps) | Pump (ps) | Filter (ps) | Reference (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 28 | 0.954 | 119.3 | 802.1 | 131.8 | 131.75 | 3.55 | 0.72 | 0.27 | 0.25 |
| ss_hot | 41 | 0.926 | 109.4 | 803.9 | 145.5 | 145.48 | 3.51 | 0.89 | 0.28 | 0.22 |
| ff_cold | 16 | 1.001 | 125.9 | 802.5 | 107.0 | 106.95 | 3.86 | 0.61 | 0.29 | 0.29 |

The specification's limit is 12 ps, so every corner misses, by the ring's flicker noise. The
largest generators in the ring's weighted noise at 1 MHz at tt are the flicker noise of the small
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
