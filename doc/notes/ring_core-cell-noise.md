# ring_core: noise of the delay cell

The second-cut ring's jitter estimate was split by device group, to size the cell of the third
cut (lithe-strobe architecture, sections "Tails and noise" and "Budgets"). With every bias and
copy device silent, the estimate at tt keeps 62.8 ps, of which the replica and its amplifier give
54.7 ps, the cells' tails 29.5 ps and the switching pairs, loads, cross pairs and latch together
11.0 ps. A cell with three times the width and current at the same swing, with tail devices of
8 um by 4.8 um, brings the tails to 3.2 ps and the rest of the cell to 4.1 ps for 6.9 mW in the
ring core, and keeps the fast band's edges. The ring's white level and the replica are discussed
below.

Every figure here comes from the schematic. The estimate is the noise bench's own procedure
(`noise::figures`, with `model/typical_params.json`, code 28 at 0.954 V, N = 16, tt), run on
scratch netlists kept outside the project. Its base run gave the same figures as one
`signoff sim signoff/pll.toml noise --corner tt` on the merged ring: 131.8 ps rms, the ring
131.75 ps, the free ring -67.5 dBc/Hz at 1 MHz, at 802.1 MHz and 130 s of CPU.

## How the groups were separated

Each scratch run adds a .noise summary at every frozen phase at 10 kHz, 100 kHz, 1 MHz, 10 MHz,
100 MHz and 1 GHz. A group's figure is the estimate with only that group's generators kept. At
each frozen phase the weighted density is scaled by the group's share of it, interpolated in log
frequency between the summaries, and the loop model then runs unchanged. At one operating point
this gives what a noiseless bias would, without moving the operating point that noiseless
sources would have to copy. The estimate is not additive (flicker adds as the cycle mean of its
amplitude), but the groups of the base run add in quadrature to within 0.1% of the total.

| Group | Devices |
|---|---|
| Bias chain | bias cell, ib_ring mirror, PMOS copies, unit and fine diodes, code DAC, sum mirror, tail line diode, swing reference |
| Replica and amplifier | replica half-cell (load, held input, tail), amplifier pair, mirror and tail |
| Tails | the cells' tail segments, share switch and share segment |
| Switching pairs | the lvt input pairs of both inverters |
| Loads | the triode PMOS loads on vbp |
| Cross pairs | the cross-coupled PMOS |
| Latch | latch pair, band switch, latch tail and pull-up |

## Second-cut ring at tt

The "thermal" and "1/f" columns keep only that kind of generator. The white and flicker levels
are the bench's own split of the free ring at 1 MHz (white is the mean density at and above
300 MHz, flicker the rest).

| Group | Jitter (ps) | Thermal only (ps) | 1/f only (ps) |
|---|---|---|---|
| Bias chain | 115.6 | 34.7 | 110.2 |
| Replica and amplifier | 54.7 | 17.2 | 52.4 |
| Tails | 29.5 | 13.1 | 28.5 |
| Switching pairs | 3.9 | 3.9 | 0.25 |
| Loads | 10.3 | 10.2 | 3.6 |
| Cross pairs | 0.05 | 0.05 | 0.00 |
| Latch | 0.24 | 0.24 | 0.00 |
| scl2cmos and the rest | 0.14 | 0.14 | 0.03 |
| Everything but the bias chain | 62.8 | 24.2 | 60.1 |
| Cell (tails, pairs, loads, cross, latch) | 30.4 | 17.1 | 28.7 |
| Pairs, loads, cross pairs and latch | 11.0 | 11.0 | 3.6 |

| Free ring at 1 MHz (dBc/Hz) | White | Flicker | Total |
|---|---|---|---|
| Whole ring | -80.3 | -67.8 | -67.5 |
| Everything but the bias chain | -82.7 | -74.6 | -74.0 |
| Cell | -85.8 | -81.8 | -80.3 |
| Pairs, loads, cross pairs and latch | -89.9 | | -89.9 |

The 11.0 ps of the switching pairs, loads, cross pairs and latch is the "about 10 ps" inferred in
the design note "ring_core: flicker of the bias and copy devices". It is thermal noise, mostly the
loads'. The latch is off in the fast band, so only its tail and switch are left and they give
nothing. The cross pairs are 1 um wide beside 16 um loads and give nothing either. The replica's
share is common to all cells through vbp, so it moves the frequency like the bias chain.

The bench's white level is low. The frozen ring's density falls by about 4 dB from 300 MHz to
1 GHz (its own pole), so the mean over that range lies about 2 dB below the flat part between
100 and 300 MHz, and the difference is counted as flicker. The total is not changed by this.

## Scaling the cell

Every variant was netlisted from a scratch copy of `scripts/ring_core_schematic.tcl` (the second cut's schematic script, removed with the third cut) with size
changes, and run once through the estimate at tt. "x2" and "x3" scale the input pairs, loads,
cross pairs and latch pairs in width and the number of tail segments in each tail, the replica's
tail and the latch tail, so the current of every inverter scales with them at the same swing.
The tail line diode stays at four segments. "Tails L" changes the length of every tail segment,
tail line diode and replica tail included, at 4 um width (8 fingers). Power is the mean current of the ring core's
own supply over the last 10 to 20 ns of a 30 to 60 ns transient with its bias, V2I and scl2cmos
at code 28 and 0.954 V.

| Variant | Sizes | Ring core (mW) | Ring (MHz) | Tails (ps) | Pairs, loads, cross, latch (ps) | Their white level (dBc/Hz) | Replica (ps) | Everything but bias (ps) |
|---|---|---|---|---|---|---|---|---|
| base | second cut: inputs 12/0.15 lvt, loads 16/0.15, cross 1/0.15, tails 4 segments of 4/0.3 | 3.05 | 802.1 | 29.5 | 11.0 | -89.9 | 54.7 | 62.8 |
| x2 | base x2 | 5.35 | 883.6 | 20.9 | 7.0 | -93.8 | 37.8 | 43.9 |
| tails 2.4 | base, segments 4/2.4 | 2.80 | 727.8 | 7.5 | 9.1 | -91.6 | 19.1 | 21.6 |
| swing x1.46 | base, swing resistors x1.5 and tail line x1.5 | 4.20 | 875.8 | 27.2 | 12.0 | -89.1 | 53.7 | 61.0 |
| x2, swing x1.46 | x2, swing resistors x1.5, tail line x1.5, segments 4/2.4 | 6.83 | 891.5 | 5.1 | 6.6 | -94.3 | 14.7 | 15.9 |
| x3, tails 2.4 | base x3, segments 4/2.4 | 6.93 | 831.5 | 4.2 | 4.3 | -98.3 | 13.1 | 14.4 |
| x3, tails 4.8 | base x3, segments 4/4.8 | 6.59 | 796.8 | 2.95 | 4.35 | -98.2 | 12.4 | 13.4 |
| x3, tails 8/4.8 | base x3, segments 8/4.8 (16 fingers) | 6.93 | 864.9 | 3.2 | 4.1 | -98.6 | 13.1 | 14.0 |
| x3, loads 0.3 | x3 with loads 96/0.3, segments 4/2.4 | 6.94 | 689.9 | 5.9 | 6.4 | -95.5 | 12.1 | 15.0 |

For the same relative frequency noise the estimate should go with the ring's own frequency
squared, since it takes the jitter at an 800 MHz carrier, so runs that came out faster than
802 MHz read high by about that ratio (0.7 dB at 876 MHz).

- Width and current at the same swing is the lever for the pairs and loads. x2 took them from
  11.0 to 7.0 ps and x3 to 4.3 ps, more than the 3 dB a doubling would give, because the wire
  loads do not scale.
- A larger swing did not help. The swing rose from 0.46 to 0.68 V with the current, and the pairs
  and loads stayed at 12.0 ps (11.0 ps at 802 MHz). At the same power, x2 with the larger swing
  gave 6.6 ps against x3's 4.3 ps.
- Longer loads at the same W/L slow the ring. At 96/0.3 the ring ran at 690 MHz, and the replica
  no longer held the swing (0.27 V), so that run says nothing more about the loads.
- The tails fall with their length. At 0.3 um the segments run at 0.13 V of overdrive (tail
  gate at 0.76 V, tt, code 28), at 2.4 um the tail gate sits at 1.00 V and at 4.8 um at 1.19 V.
  Thermal and flicker both fall with gm/I, and the flicker with area too.
- Input pairs larger than the x3 cell buy nothing: they give 1.1 ps there. Regular-threshold
  inputs were not run.

Frequency plan, fast band, from the same transient (code 0 at 0.70 V, code 63 at 1.20 V):

| Variant | Code 0, tt (MHz) | Code 63, tt (MHz) | Code 63, ss_hot (MHz) |
|---|---|---|---|
| base | 326.8 | 1288.0 | 1039.5 |
| tails 2.4 | | 1170.7 | |
| x2, swing x1.46 | 350.5 | 1400.7 | 1020.8 |
| x3, tails 2.4 | 332.7 | 1325.0 | 1014.9 |
| x3, tails 4.8 | 320.4 | 1210.2 | 834.3 |
| x3, tails 8/4.8 | 344.4 | 1370.3 | 1049.5 |

In the slow band (latch on) at tt, code 0 at 0.70 V and code 63 at 1.20 V gave 247.9 and 963.8 MHz
for the base ring and 261.9 and 1033.9 MHz for x3 with 8/4.8 um tails, against 275 MHz or less and
890 MHz or more. The ss_hot figure of the base ring matches the osc bench's 1039.2 MHz. The
tails-2.4 cut on its own loses the top of the band at tt (1170.7 MHz against 1180 MHz), because
its slower ring is not made up by more current. With segments at 4.8 um the top of the band fails
at ss_hot: at code 63 the tail gate reaches 1.40 V at 1.71 V supply, while the tail node falls to
0.83 V, so the tails and the tail line's PMOS copy leave saturation. At 2.4 um the tail gate is at
1.20 V there, and so it is with 8/4.8 um segments, which keep the 2.4 um device's W/L and
overdrive (tail gate 1.00 V at tt, code 28) at four times its area.

## Flicker of the cell devices

The estimate adds flicker as the cycle mean of its amplitude, as if each source moved the phase
the same way at every point of the cycle. For noise this slow the true weight of a device is its
quasi-static one, the change of frequency per volt of gate offset. That was measured in
transients of the base ring with a source of +10 mV and -10 mV in series with one gate of cell 0
(and, for the tails, with 5 uA more tail current), against the frozen ring's weight for the same
gate by .ac at each frozen phase. The group figures below use each device's gate-referred flicker
at 1 MHz from the summaries (the median over the frozen phases, since the model's gate-referred
flicker of a switching device changes through the cycle), the cell-0 weights for all four cells,
and each device counted as independent. The quasi-static weight is the odd part of the two
offsets: for an input device the frequency moved by -160 kHz and +66 kHz, so about 30% of the
change at +10 mV is quadratic. Repeated runs of the same deck agree to 5 kHz.

| Device of cell 0 | Quasi-static (rad/s per V) | Frozen ring, mean magnitude (rad/s per V) | Estimate over quasi-static (dB) |
|---|---|---|---|
| Input, inverter 1 | -7.1e7 | 1.0e9 | +23.0 |
| Input, inverter 2 | -3.9e7 | 5.1e8 | +22.2 |
| Load, inverter 1 | -2.5e9 | 9.2e8 | -8.6 |
| Load, inverter 2 | -3.6e9 | 5.8e9 | +4.2 |
| Tail segment, inverter 1 | -5.4e8 | 2.6e8 | -6.2 |
| Tail, inverter 2 (rad/s per A of tail current) | -1.69e12 | 9.39e12 | +14.9 |

| Group | Estimate over quasi-static, flicker (dB) | Of which from adding the devices as one source (dB) |
|---|---|---|
| Switching pairs | +27.6 | +4.6 |
| Loads | +7.1 | +3.5 |
| Tails | +13.8 | +1.7 |

The switching pairs' flicker is overstated by about 28 dB, but it is 0.25 ps of the estimate, so
this changes nothing. Their 3.9 ps is thermal noise, which the estimate averages as power over
the cycle, as white noise should be.

The tails are overstated as well, which the estimate's description does not expect. One cell's
tail current does not set that cell's delay. The replica holds the load resistance, so more
current in one cell makes more swing there, and the cell gets slower, not faster. 5 uA more in
cell 0's second tail (3.3% of it) lowered the ring by 1.35 MHz, while 5 uA more into the tail line
diode, the same relative step on every tail at once, raised it by 24.6 MHz (3.1%). Only noise
common to all tails, through the bias line and the replica, moves the frequency one for one. Taken
quasi-statically, the tails' 1/f part in the base ring would be about 5.8 ps rather than 28.5 ps,
and their thermal part, 13.1 ps, would lead. The row is judged on the estimate, so the sizes below
are chosen against the estimate's figures.

## Recommended cell for the third cut

Sizes for one inverter, at the current that gives 800 MHz at the operating point (about 450 uA,
three times the second cut's 150 uA):

| Device | Size | Reason |
|---|---|---|
| Input pair | nfet_01v8_lvt, 36 um / 0.15 um in 18 fingers, each side | x3 of the second cut, full switching at the present swing |
| Loads | pfet_01v8, 48 um / 0.15 um in 24 fingers, each side | x3, triode on vbp; longer loads cost speed |
| Cross pair | pfet_01v8, 3 um / 0.15 um | x3, gives no noise |
| Latch pair | nfet_01v8_lvt, 9 um / 0.15 um, each side | x3, off in the fast band |
| Tails | 12 devices of 8 um / 4.8 um (16 fingers) conducting at 37.5 uA each at the 800 MHz point, about 460 um² of gate | same W/L and overdrive as 4/2.4 um (tail gate near 1.0 V at tt, 1.2 V at ss_hot's top code), four times its area |
| Swing | 0.46 to 0.48 V, as now | a larger swing at the same power was worse |

Expected from the x3 run with 8/4.8 um tails (schematic, tt, 864.9 MHz, 6.93 mW in the ring
core). The run came out 8% faster than 802 MHz, so the figures would read about 0.6 dB lower at
the bench's usual frequency.

| Group | Estimate (ps) | Budget (ps) |
|---|---|---|
| Switching pairs | 1.15 | |
| Loads | 4.0 | |
| Cross pairs and latch | 0.1 | |
| Pairs, loads, cross pairs and latch | 4.1 | 4 |
| Tails | 3.2 (thermal 3.1, 1/f 1.5) | 3 |
| Cell | 5.2 | 5 (4 and 3 in quadrature) |
| Replica and amplifier, scaled with the cell | 13.1 | 2 (with the swing reference) |

The cell then sits at its budget lines to within the frequency offset, and the power is at the
top of the 6 to 8 mW allowed for the ring core (the IP would draw about 9.7 mW at tt). The tails'
gate area, about 3,700 um² over the eight inverters, puts some 20 pF on the filtered line, more
than the 10 pF the plan asks for there. In the third cut the conducting units at the 800 MHz code must add up
to this area and current. Tails of 4/4.8 um gave 2.95 ps but lost the top of the fast band at
ss_hot, as above.

Two findings for the plan:

- In the x3 run with 8/4.8 um tails the pairs, loads, cross pairs and latch reach -98.6 dBc/Hz
  at 1 MHz and the whole cell -96.6 dBc/Hz (the bench's white level). x2 gained 3.9 dB on the
  pairs and loads and x3 8.4 to 8.7 dB, so -100 dBc/Hz for the whole ring needs roughly twice the x3 cell's current again,
  beyond the 6 to 8 mW of the ring core. Within that power the white level stays near
  -96 dBc/Hz.
- In the x3 runs the replica and amplifier give 13.1 ps, the largest share after the bias chain.
  The amplifier pair (2 um / 0.5 um) gives 60% of it and the replica load 15%, the replica's
  tails 24%. Its noise is common to every cell, so the replica needs the area that the plan gives
  its tails and an amplifier pair of much larger area as well.

## What was not run

No variant went through the osc, ring, model or loop benches, and none was run at ss_hot or
ff_cold in the noise bench. The band edges above come from single transients of the ring with its
bias, V2I and scl2cmos, and the slow band was checked at tt only, on two of the variants. The quasi-static weights were taken on
cell 0 of the base ring only, at code 28.
