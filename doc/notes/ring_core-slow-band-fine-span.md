# ring_core block bench: the slow band's negative fine span at code 0 was the bench's (review X5)

Every figure here comes from the schematic. The ring_core block bench (`signoff sim
signoff/pll.toml ring_core --corner ss_hot`) drives the fine tails from an ideal current of 20 or
70 uA and read the slow band's code 0 at ss_hot faster at 20 uA than at 70 uA (208.3 against
202.5 MHz, -0.46 code steps; the crossings note), while the osc bench, which tunes through the
V2I, reads a positive span at every code. The circuit's fine tuning at that point has the right
sign; the bench read a window that the ring had not settled in.

## Operating points at the two currents

The ring held in one switched state (cell 3's outputs forced; the deck that became
`bench/blocks/ring_core_held.sp`), ss_hot, slow band, code 0, on 5373388:

| | ifine 20 uA | ifine 70 uA |
|---|---|---|
| First inverter: cascode M7 / latch share M8 (uA) | 32.7 / 9.8 (23.0%) | 38.9 / 11.6 (22.9%) |
| First inverter: on-side load current, Vds, Vdsat | 42.5 uA, 0.448 V, 0.163 V | 50.5 uA, 0.447 V, 0.174 V |
| Second inverter: pair current | 43.2 uA | 51.4 uA |
| Latch pair: on current, Vds | 9.8 uA, 0.270 V | 11.6 uA, 0.280 V |
| tail1, sum1, latch node (V) | 0.996, 0.698, 0.989 | 0.986, 0.688, 0.980 |
| vbp (V) | 1.045 | 1.026 |
| Swing, first / second / replica (V) | 0.450 / 0.468 / 0.464 | 0.450 / 0.469 / 0.465 |

Every current rises by 19% from 20 to 70 uA, the latch keeps its share, the loads stay saturated
with 0.27 to 0.29 V over Vdsat, and the replica holds the swing within 1 mV, so frequency, which
goes as current over swing, must rise. Nothing at DC turns the fine tuning round.

## The transient

A scratch transient of the block bench's deck on 5373388, with the clock's periods through the
slow band's first segment (the band switch, the code step from 32 to 0 and ifine from 45 to 20 uA,
all at 434.2 ns):

| edge (ns) | period's frequency (MHz) | vbp (V) | replica_out (V) | low level of ph0 (V) |
|---|---|---|---|---|
| 433.6 | 773 | 0.879 | 1.247 | 1.36 |
| 434.9 | 343 | 0.926 | 1.512 | 1.59 |
| 437.9 to 439.4 | (swing collapsed) | 0.996 to 1.034 | 1.57 to 1.42 | 1.65 |
| 440.9 | 330 | 1.045 | 1.258 | 1.60 |
| 444.0 | 182 | 1.045 | 1.248 | 1.29 |
| 449.4 | 170.0 | 1.045 | 1.247 | 1.28 |
| 455.3 | 170.6 | 1.045 | 1.245 | 1.29 |
| 466.4 (70 uA) | 201.9 | 1.026 | 1.245 | 1.29 |

The code step cuts each tail from about 88 to 16 units at once, while vbp, which the replica's
amplifier must raise by 0.17 V for the smaller current, takes about 7 ns to get there. Until it
does, the loads are far too strong for the tails, the swing collapses to a few tens of mV and the
ring all but stops; it restarts near 441 ns with one short period. The bench read three periods
from the first edge after 440 ns, 440.9 to 455.3 ns, which takes in the restart's 330 MHz period:
3/(14.41 ns) = 208.2 MHz, the figure the review quotes. The settled periods read 170 MHz at 20 uA
against 202 MHz at 70 uA, a positive span.

The same bench read the slow band's code 1 at 20 uA at 220.8 MHz above its 70 uA reading (209.6
MHz) for a second reason: three periods near 180 MHz, with the wait for the first edge, are longer
than that segment's 20 ns after its window opens, so the window ran into the step to code 31
(scratch transient on 5373388 with only the first segment moved: the window's edges at 551.0,
556.2 and 558.9 ns straddle the step to code 31 at 555.2 ns).

## The fix, in the bench

ebdc77a: the slow band's first segment is read from 31 ns after the band switch (465 ns) instead
of 6 ns, code 1's two segments last 30 and 35 ns instead of 20, and every later event moves by 35
to 60 ns; the run is 720 ns long instead of 660. The circuit is unchanged by this: the stall is a
large code step down (here 32 to 0, with the band switch), which pll_ctrl makes only during the
search, whose trials wait far longer than 7 ns before they count.

| ring_core block bench, ss_hot, slow band | bench of 5373388 on 5373388 | bench of ebdc77a on 5373388 | bench of ebdc77a on ebdc77a |
|---|---|---|---|
| Code 0 at 20 / 70 uA (MHz) | 208.3 / 202.5 | 169.8 / 202.5 | 164.5 / 197.1 |
| Code 1 at 20 / 70 uA (MHz) | 220.8 / 209.6 | 182.6 / 215.2 | 176.0 / 206.8 |
| Fine span at code 0 (code steps) | -0.46 | +2.56 | +2.84 |
| Fine span at code 32 (code steps) | 1.85 | 1.89 | 1.51 |
| Fine span at code 63 (code steps) | 1.40 | 1.49 | 1.39 |

Each column is one `signoff sim` at ss_hot; the last is the ring of the X2 change (its note,
doc/notes/ring_core-stack-x2.md). The block bench's span is the frequency change from 20 to 70 uA
over the larger neighbouring code step; the osc bench's least fine span at ss_hot is 2.33 steps on
5373388 and 2.01 on 07c576b.

The pending item ring_block_fine_span can go: its reading was the bench's.
