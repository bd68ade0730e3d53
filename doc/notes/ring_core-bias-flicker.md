# ring_core: flicker of the bias and copy devices

These attempts were made on a cut of the ring core that is not in the schematic yet. They cut
the jitter estimate from 118 to 34 ps at tt but left the row missed, and the cut that gave the
lowest noise slowed the tail line enough to worsen the code step ratio from 1.51 to 2.12 at tt
and the least fine span at ss_hot from 2.06 to 1.70. The cut was not run in the loop, model or
pump benches, so it was left out of the design until it is. The sizes of every attempt are in
the table below, so that the cut can be drawn again from it.

With the constant-swing ring the noise bench gave 118.2 ps rms at tt, 99.9% from the ring, and
the free ring read -67.5 dBc/Hz at 1 MHz. The flicker noise of the small devices that copy
ib_ring gave most of it: at 1 MHz the ib_ring mirror into bias_mirror (XM2, 2 um by 0.3 um) gave
36% of the ring's weighted noise, the ib_ring diode 10%, the swing reference's copy 8.5%, the
replica's two tail segments 10%, the tail line diode 8.5%, the unit diode 9% and one cell's tail
4 to 6%. The frequency goes as tail current over swing and both are copies of ib_ring, so noise
common to both paths should cancel. In the bench it does so only in part: the ratio of the
shares of XM2 and XM34 says that a current step on the tail path moves the ring about twice as
much as the same relative step on the swing, so even the ib_ring diode's noise was left at 10%.

## Changes

- Two filters on lines that no code step moves. The copies of the PMOS diode take their gate
  from bias_mirror through 100 um of res_xhigh_po_0p35 onto a 20 um by 20 um PMOS capacitor, and
  the amplifier takes the swing reference through the same resistor onto an NMOS capacitor of
  the same size. Each corner is near 65 kHz, below the loop bandwidth, so the noise of the
  ib_ring diode, its two copies, the PMOS diode, the swing resistor and the bias cell no longer
  reaches the ring above it. The tail_bias line can't be filtered, because it takes the code
  step's charge from the DAC units and must settle within two ring periods in the osc bench.
- Larger gate area behind the filters. The ib_ring diode and its copies and the PMOS diode and
  its copies are 8 um by 1.2 um (16 times the old area). The DAC's unit device, and with it the
  unit diode, the fine devices and the amplifier tail, is 4 um by 2.4 um (32 times). The tail
  segment is 8 um by 1.2 um (8 times), and the sum mirror is 32 um by 1 um (4 times). The
  amplifier pair is 4 um by 1 um, since its input noise is the swing's.
- Current steering in the DAC. A bit that is off now sends its units to VDD through a dump
  switch driven by an inverted code bit, so the units stay in saturation. With switched-off
  units at 2.4 um, the old DAC dragged their channel charge through tail_bias at every code
  step. The ring bench reads code 63 about 8 ns after the step from code 0, and at ss_hot it
  read 1126 and 1462 MHz in attempts 2 and 3 below, against 1038 MHz for the first cut, though
  those rings ran slower than the first cut at the noise bench's point.

The segments and units went up in length faster than in width, so they run in stronger
inversion than before, which lowers gm/I and with it the noise a given gate voltage noise
makes. The longer devices also lost the channel-length modulation that made the DAC units carry
several per cent more than the unit diode at L = 0.3 um, so the ring runs 6% slower at the
noise bench's point.

## Attempts

Every figure is from the schematic. The jitter is the noise bench's estimate
(`signoff sim signoff/pll.toml noise --corner tt` with the typical parameter file, code 28 at
0.965 V), and the ring band edges come from `signoff sim signoff/ring_core.toml ring --corner
ss_hot`.

| Attempt | Change | Jitter (ps rms) | Free ring at 1 MHz (dBc/Hz) | Ring (MHz) | Other runs |
|---|---|---|---|---|---|
| 0 | constant-swing ring as merged | 118.2 | -67.5 | 802.9 | |
| 1 | ib_ring mirror and PMOS copies 8/1.2 um, units 2 um fingers at 1.2 um, segments 1 um fingers at 0.6 um, sum mirror at 1 um | 62.4 | -73.4 | 769.9 | |
| 2 | 1 and both filters | 46.7 | -75.9 | 769.9 | ring ss_hot: fast top 1126.2 MHz, step artefact |
| 3 | 2 with segments 2 um fingers at 1.2 um, units 4 um fingers at 2.4 um, amplifier pair 4/1 um | 37.4 | -79.0 | 792.3 | ring ss_hot: fast top 1462.4 MHz, step artefact |
| 4 | 3 with segments 0.5 um fingers at 1.2 um, units 1 um fingers at 2.4 um | 33.2 | -79.1 | 713.0 | |
| 5 | 3 with segments 1 um fingers at 2.4 um, units 1 um fingers at 2.4 um | 27.6 | -80.9 | 741.8 | ring ss_hot: fast top 1003.1 MHz |
| 6 to 8 | 5 with copies 16/2.4 um, sum mirror 64/2 um, amplifier pair 8/2 um and 40 diode units on six copies; the replica at full scale (6), or at double scale with segments and units in 1.5 um fingers at 3.6 um (7) or 2 um fingers at 4.8 um (8) | 128, 43.0, 35.7 | -68.0, -77.5, -79.1 | 736.9, 751.4, 754.5 | |
| 9 | 4 with the steered DAC | 33.2 | -79.1 | 713.0 | ring ss_hot: fast top 982.6 MHz |
| 10 | 3 with the steered DAC, segments 1 um fingers at 1.2 um, units 2 um fingers at 2.4 um | 34.3 | -78.9 | 756.6 | see the results |
| 11 | 9 with 18 diode units (or 36 on six copies, or a full-scale replica) to restore the unit current | none | | | the noise bench stopped: a kicked crossing lay 641 ps from the reference run |
| 12 | 10 with the first cut's segments (0.5 um fingers at 0.3 um) | none | | | noise bench stopped as in 11; osc tt: code step ratio 1.38 and 1.41, least fine span 2.34, fast band 277.6 to 1268.5 MHz, 577 s |
| 12, again | as 12, after the pairing fix below | 88.8 | -72.2 | 820.8 | ring bench: band edges met at all five corners, least margin 42.4% at ff_hot |
| 13 | 10, with the osc bench reading each code four periods after its step instead of two | 43.5 | -78.5 | 817.9 | osc tt: code step ratio 1.46, least fine span 2.37, fast band 265.8 to 1273.3 MHz, Kv 61.3 to 85.0 MHz/V, 503 s |
| 14 | 10 with 12.5 um filter resistors, a corner near 520 kHz, so the bias lines should settle in about 2 us (estimated from the RC, not run) | 52.9 | -77.1 | 817.9 | |
| 15 | 10 with 25 um filter resistors, a corner near 260 kHz | 48.0 | -78.0 | 817.9 | |

Attempts 12 again to 15 ran after `noise::shifts` was fixed, on the parameter file of the merged
ring, whose operating point puts these cuts near 818 MHz rather than 757 MHz, so their figures
are higher than attempt 10's first run. Attempt 13 is attempt 10 itself with the osc bench
waiting longer after each step. It shows that the code step ratio of 2.12 came from reading the
tail line before it had settled at a carry, not from the static law, which meets 1.5 at tt. The
first cut's segments (12) bring the noise back to 89 ps. A filter corner high enough for the
bias to settle in about 2 us (14) costs 9 ps against the 65 kHz filter.

None of attempts 12 to 15 is in the schematic. The 65 kHz filter needs about 10 us of bias
settling before the code search, against 64 reference cycles in the sequencer, and the cut
changes Kv at the codes that pll_icp's table was fitted on, so merging it means a longer
start-up wait, a refit of the pump table and every loop bench again at the three corners.

In attempts 6 to 8 the share of each generator hardly moved while the total rose, by 13 dB in
attempt 6. That points at the replica loop, whose amplifier pair and replica grew there, rather
than at any one device. The cause was not isolated. In attempts 11 and 12 the bench's kicked
copy of the ring ended half a period from the reference copy, at 175 and 178 ns, in all four
runs. That was the end of the run, not the ring: the kicks had moved the kicked copy ahead, so
its last crossing fell before the stop time and its partner after it. The pairing now leaves
such a crossing out.

Attempt 10 was the best cut kept on the branch. Attempt 5 was lower in noise, but its segments put about 4.5 pF
of gate on the tail line, twice attempt 10's, and the osc bench reads each code two periods
after its step.

## Results

The noise bench (`signoff sim signoff/pll.toml noise --corner tt` with the typical parameter
file) gives the estimate below for attempt 10, on the schematic. The ring runs at 756.6 MHz at
the bench's point (code 28, 0.965 V).

| Figure | Value |
|---|---|
| Jitter, 10 kHz to 25 MHz, estimate (ps rms) | 34.3 |
| Ring's share | 99.0% |
| V2I, pump, filter, reference (ps) | 3.26, 0.72, 0.25, 0.27 |
| Free ring at 1 MHz (dBc/Hz) | -78.9 |
| ISF linearity | 0.993 |
| Fine-input gain, frozen and transient (MHz/uA) | 0.707, 0.747 |
| CPU (s) | 205 |

The jitter row is missed. The specification's 12 ps is exceeded 2.9 times and the plan's
-96 dBc/Hz by 17 dB. The lowest estimate of all the attempts, 27.6 ps in attempt 5, came with a
tail line too slow for the osc bench's reading.

One `signoff sim` of the osc bench at each corner, on the schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | 204.1 | 160.4 | 247.1 |
| Slow band, code 63 at vhi (MHz) | 960.3 | 774.4 | 1193.7 |
| Fast band, code 0 at vlo (MHz) | 265.8 | 225.6 | 313.2 |
| Fast band, code 63 at vhi (MHz) | 1270.2 | 1039.2 | 1550.6 |
| Least fine span (code steps) | 2.02 | 1.70 | 2.41 |
| Code step ratio, slow and fast band | 1.56, 2.12 | 1.80, 2.47 | 1.41, 1.72 |
| Kv, least and greatest (MHz/V) | 61.5, 84.8 | 45.2, 63.2 | 86.2, 112.5 |
| CPU (s) | 579 | 560 | 614 |

The ring bench (`signoff sim signoff/ring_core.toml ring`) at its five corners, on the schematic:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band edge margin (%) | 49.0 | 26.7 | 38.2 | 41.4 | 45.7 |
| Slow band, code 0 and 63 (MHz) | 204.1, 952.7 | 160.4, 760.4 | 247.2, 1187.0 | 177.0, 850.2 | 217.1, 987.4 |
| Fast band, code 0 and 63 (MHz) | 265.8, 1253.0 | 225.6, 1022.0 | 313.2, 1539.6 | 231.1, 1131.2 | 287.1, 1303.9 |
| CPU (s) | 20.7 | 18.8 | 20.7 | 20.2 | 20.1 |

Every range row and every band edge is met, the fast band's top at ss_hot is 1039.2 MHz in the
osc bench, and the least fine span is 1.70 code steps at ss_hot. The ring core draws 2.92 mW at
tt with code 28 at 0.95 V in the fast band (755.4 MHz), from a scratch run of the noise bench's
ring circuit with the ring on its own supply.

The code step ratio is worse than the first constant-swing cut's 1.51 at tt. Each large step
follows a small one at a carry (in the fast band at tt, 9.9 MHz from code 31 to 32 and 20.9 MHz
from 32 to 33, against about 15.4 MHz around them), so the ring has not settled at the carry's
code when the osc bench reads it two periods after the step. The longer segments put about
2.2 pF of gate on the tail line, and the carry swaps 63 units between the code sum and the
dump. The least fine span falls at code 33 in every run for the same reason. Attempt 12, the same cut with
the first cut's segments, gave ratios of 1.38 and 1.41 and a least fine span of 2.34 at tt, so
the segments' gate on the tail line is the cause, and the steered DAC is not.

The filter resistor is 0.74 MOhm at tt in the same scratch run. With about 3.3 pF of gate for
each capacitor the corner is near 65 kHz, and the bias lines take about 10 us to settle at power
up, which the cold start must allow for.

## Where the noise is now

In the bench's .noise summary at 1 MHz at the first frozen phase, the ring's weighted noise in
attempt 10 comes from the replica's tail segments (21%),
the tail line diode (17%), the unit diode (16%), the ring's own tails (13%), the DAC units
(8%), the replica load (5%), the ring's loads, inputs and cross pairs (9%), the PMOS copies (3%),
the sum mirror (3%) and the amplifier pair (2%). Every one of them is behind the filters, and
the first four sit on lines that move with the code, so only area or a lower gm/I is left for
them, and both slow the tail line. A tail line diode of more segments at a higher current would
settle a larger segment as fast. The ring's loads, inputs and cross pairs, which this cut leaves
as they are, would still give about 10 ps if every bias device were silent.
