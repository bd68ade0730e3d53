# ring_core: one tail stack for both inverters and the replica (review X2)

Every figure here comes from the schematic (xschem netlists with their wire-load capacitors), none
from a layout. "Before" is the ring of commit 5373388, whose schematics and benches are those of
5479ca6; "after" is the branch x2.

## The fault

The review's finding X2: the first inverter of each delay cell sums its base, code and fine tails
into sum1 under the lvt cascode (M7, three units, and M8, the latch share's unit, gate vcas =
swing_mid) that splits off the slow band's latch share, so its tails sit near 0.57 V, while the
second inverter's tails and the replica's drain straight into the pair's common source at 0.74 to
0.86 V. The L = 3 tails then carry more current in the second inverter and the replica, and the
replica sets vbp for a swing that the first inverter does not reach.

## The change

- 03d593a, "X2 stack": the second inverter's tails sum into a node of their own, sum2, under a
  cascode of the first inverter's four divider units as one device (M60, nfet_01v8_lvt W = 6
  nf = 2 L = 0.3, mult 4, gate vcas) into tail2; the replica's tails sum into replica_sum under
  the same cascode at twelve times (M78, 48 units, gate swing_mid) into replica_tail.
- 07c576b, "X2 sizes": the latch share's band switches M9 and M10 are nfet_01v8_lvt 4/0.15 in
  place of plain 2/0.15. At ss_hot and code 63 the plain 2 um switch dropped 170 mV, so the
  divider unit M8 sat 79 mV into triode, M7 carried 201.7 of the 250.1 uA and the first
  inverter's sum node sat 6.5 mV below the second's; the first inverter's swing stayed 1.0% below
  the replica's. With lvt 4/0.15 M8 keeps 16 mV over Vdsat. The slow band's latch now takes
  23.8% of the first inverter's tail at code 63 (19.6% before) and 24.5% at code 0 (23.0% before), the 3:1 that
  the divider is drawn for.
- ebdc77a: the ring_core block bench prints each inverter's swing and the replica's, and a new
  deck, `bench/blocks/ring_core_held.sp` (`signoff sim signoff/pll.toml ring_core_held --corner
  ss_hot --schematic`, running from ab2a7e9), holds the ring in one switched state (cell 3's outputs forced) and prints
  the swings, pair currents and each tail's and cascode's headroom at five points.

The wire-load capacitors stay.

## Held ring at ss_hot, fast band, code 63, 70 uA of ifine

Operating point of cell 1 of the ring held switched (ss, 1.71 V, 125 C, resistors and capacitors
high). Headroom is Vds less Vdsat. Before and after stack: scratch decks of the same circuit as
ring_core_held on 5373388 and 03d593a; after sizes: the ring_core_held bench on ab2a7e9 (the
schematic of 07c576b).

| | before (5373388) | after stack (03d593a) | after sizes (07c576b) |
|---|---|---|---|
| Pair current, first inverter / second / replica per inverter (uA) | 250.1 / 257.0 / 257.6 | 250.1 / 250.4 / 251.2 | 250.5 / 250.6 / 251.2 |
| Swing, first / second / replica (V) | 0.431 / 0.472 / 0.472 | 0.468 / 0.471 / 0.472 | 0.470 / 0.471 / 0.472 |
| First inverter's swing against the replica's | -8.8% | -1.0% | -0.6% |
| Bit-5 tail headroom, first / second / replica (mV) | 40 / 251 / 221 | 40 / 46 / 30 | 44 / 46 / 30 |
| Base tail headroom, first / second / replica (mV) | 75 / 363 / 365 | 75 / 81 / 82 | 80 / 81 / 82 |
| Cascode headroom, first (M7) / second (M60) / replica (M78) (mV) | 93 / - / - | 91 / 89 / 90 | 89 / 89 / 90 |
| Share unit M8 headroom (mV) | -78 | -79 | +16 |

The review's figures (40 mV on the bit-5 tail, 93 mV on the cascode, 250.1 against 257.0 and
257.6 uA, 9%) are the "before" column. The replica's bit-5 tail keeps 10 to 15 mV less than the
cells' because its steering switches drop 1.5 times theirs (its size note in ring_core.sch).

The cost is headroom: the second inverter's and the replica's tails now sit where the first
inverter's always sat, 30 to 46 mV over Vdsat at the top code at ss_hot, so the 31% more current
that review X1 weighs would put the top codes of every inverter and of the replica into triode,
not only the first inverter's. Since the stacks are now the same, the replica would follow the
cells into triode and the swing would hold, but the code law would bend. The same decks with
every cascode twice as wide (M7 6 units, M8 2, M60 8, M78 96) give 93, 94 and 76 mV on the bit-5
tails and 77 mV on the cascodes, which is the way to buy headroom back within this topology if
X1 needs it.

## The other option: the share's split out of the tail stack

With no cascode in any stack every tail would sit at the pair's common source, 0.74 to 0.86 V,
and keep about 220 to 250 mV of headroom at ss_hot's top code, against 30 to 46 mV now. But the
latch must take a quarter of the first inverter's tail at every code and fine current. Without the
divider the quarter has to be drawn as tails of its own: a quarter-scale copy of the base, of the
six code tails (0.25 to 8 units, so a unit a quarter of the present one, four times the gate
length or a fresh ratio in every bit) and of the fine tail, steered by band into the latch or
into the pair, in each of the four cells. That is about a third more tail devices on the filtered
line, a second unit whose ratio to the first sets the band ratio at every code, and more sources
of the flicker that leads the jitter budget, for headroom that X1 has not yet shown it needs. The
divider keeps the split within 23.8 to 24.5% at every code and fine current, so option B is not
clearly better on headroom alone, and the lead's topology stands. Widening the cascodes, above,
wins back about 50 mV of the 200 if it is needed. One thing counts for option B: every sum node
would stay near 0.86 V, where the carry glitch of the next section was small; if no dump node
cures that glitch, the choice should be weighed again.

## Swings in the running ring (ring_core block bench, ss_hot)

The block bench reads cell 0's first inverter (its mid nodes) and second inverter (ph0) in the
running ring. swing is VDD less the low level, the quantity that the replica sets (its own swing is
VDD less replica_out); each code is read at one fine current (code 0 at 20 uA, code 63 at 70 uA).

| | before (5373388 with the bench of ebdc77a) | after (148063c, the schematic of 07c576b) |
|---|---|---|
| Fast band, code 0: first / second / replica (V) | 0.408 / 0.398 / 0.464 | 0.424 / 0.394 / 0.464 |
| Fast band, code 63: first / second / replica (V) | 0.409 / 0.419 / 0.472 | 0.441 / 0.413 / 0.473 |
| Slow band, code 0: first / second / replica (V) | 0.422 / 0.426 / 0.464 | 0.438 / 0.424 / 0.462 |
| Slow band, code 63: first / second / replica (V) | 0.415 / 0.434 / 0.472 | 0.451 / 0.433 / 0.473 |
| First inverter against second, fast band, code 0 to 63 | +2.5% to -2.5% | +7.8% to +6.8% |

A ring node does not settle within a half period, so both inverters swing 5 to 15% less in the ring
than the replica's DC swing, and the second inverter, which drives the next cell, its latch and
the longer wires, less than the first. That fraction follows the loads, not the tails; the DC
swings of the held ring above are the comparison that X2 is about.

## A regression found on the way: major carries at ss_hot

The osc bench on 07c576b read a code step ratio of 2.20 at ss_hot against 1.83 before. The same
cubic split as in the code step ratio note puts the smooth law at 1.56 and 1.58 in the fast band
(1.59 and 1.60 before) and the slow band's at 1.38 and 1.40: the law held, and the reading
scatter grew from 0.58 to 0.71 MHz to 0.84 to 0.86 MHz. The outliers sit at the major carries:
the reading at codes 32, 48 and 56 falls 3 to 4 MHz below its neighbours' line (the step 31 to 32
reads 10.3 MHz and 32 to 33 reads 18.1 MHz at vhi in the fast band).

Scratch runs of the osc bench's fast-band deck at vhi, stopped after code 34, on the two
schematics, with the clock's periods around the step from 31 to 32 at 404.5 ns:

| | periods after the step (ns) | phase lost at the step |
|---|---|---|
| before (5373388) | 1.494, 0.970, 1.246, 1.226 | 0.10 ns |
| after (07c576b) | 2.783, 1.357, 1.284, 1.265, 1.260 | 1.65 ns |
| after, dummies into a cascoded dump node (scratch) | 1.372, 1.365, 1.276, 1.272, 1.260 | 0.27 ns |

Every off tail is steered into VDD by its dummy switch, and through a code step both switches of
a pair conduct for about a nanosecond (the steering-overlap note). While they do, the dummy pulls
the tail's drain towards VDD less a Vgs, about 0.96 V, above a sum node at 0.57 V, so the on
switch conducts backwards into the sum node and the pair's current dips. Before the change only
the first inverter's sum node sat that low; now both inverters' and the replica's do, the ring
almost stops for a period at the carry, and the replica's amplifier takes about 5 ns to bring vbp
back. At tt (1.548, 1.55 before) and ff_cold (1.34, 1.36 before) the ratio did not move.

A scratch try, the dummies of each inverter draining into a dump node under a cascode of eight
units on vcas (96 in the replica) instead of into VDD, brings the lost phase at 31 to 32 back to
0.27 ns, and the osc bench on it at ss_hot (scratch tree, one run) reads the major carries in line
(31 to 32 and 32 to 33 at 13.4 and 16.2 MHz), but its code step ratio still reads 2.03 to 2.05, its
reading scatter grows to 1.3 to 1.6 MHz, and its least fine span falls to 1.39 steps at the slow
band's code 62, under the row's 1.5: near code 63 the dump carries almost nothing and its node
floats. It is not a fix as it stands, and it was not committed. The loop meets a carry only when
tracking steps across one; the soft step then toggles between the two codes for 256 reference
cycles, and each toggle on 07c576b costs the ring about 1.6 ns of phase at ss_hot at 31 to 32,
which the model's plant does not carry, so no bench row sees it. A dump node held near the sum
nodes at every code (a small standing current into it, or the dump cascode sized and biased from
the code) is the next thing to try; it needs the osc, model and loop benches again. The ring core note on the carry glitch records what was tried next.

## Figures before and after

Each figure comes from one `signoff sim` of its bench at that corner. Before: the runs that the
README and signoff/pending cite, on 5479ca6 (osc, loop, pump, ring) and deac6ff (model), whose
ring schematic is 5373388's. After: the osc and model benches at ss_hot and the osc bench at tt
and ff_cold on 07c576b, the other benches on ebdc77a or 148063c, whose ring schematic is
07c576b's (the later commits change benches only).

| Figure (bench) | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| Slow band, code 0 at vlo (MHz) (osc) | 201.9 / 196.4 | 170.8 / 164.3 | 226.3 / 221.5 |
| Slow band, code 63 at vhi (MHz) (osc) | 1128.5 / 1052.2 | 998.0 / 909.4 | 1279.1 / 1209.2 |
| Fast band, code 0 at vlo (MHz) (osc) | 261.8 / 261.7 | 237.8 / 238.4 | 286.6 / 284.2 |
| Fast band, code 63 at vhi (MHz) (osc) | 1407.8 / 1389.9 | 1221.4 / 1190.4 | 1604.0 / 1581.7 |
| Least fine span (code steps) (osc) | 2.62 / 2.65 | 2.33 / 2.01 | 3.11 / 3.14 |
| Code step ratio, printed (osc) | 1.55 / 1.55 | 1.83 / 2.20 | 1.36 / 1.34 |
| Kv from 400 to 800 MHz (MHz/V) (osc) | 84.8 to 110.6 / 79.4 to 108.8 | 74.3 to 91.0 / 66.2 to 87.3 | 101.1 to 128.7 / 96.3 to 128.2 |
| Lock time (us) (loop, settling run) | 0.657 / 0.877 | 1.057 / 0.837 | 0.717 / 0.557 |
| Static phase error (ps) (loop) | 25.6 / 33.6 | 47.7 / 33.4 | 24.6 / 13.4 |
| Power at 800 MHz (mW) (loop, transistor run) | 12.39 / 12.42 | 11.41 / 11.20 | 14.12 / 13.97 |
| Model against transistor run (% of step) (loop) | 4.89 / 9.04 | 6.76 / 11.91 | 5.87 / 5.30 |
| Reference spur (dBc) (pump) | -84.5 / -83.8 | -80.1 / -86.0 | -84.3 / -86.4 |
| Least phase margin (deg) (model) | 62.1 / 61.9 | 63.1 / 63.2 | 60.4 / 59.9 |
| Least bandwidth (MHz) (model) | 1.79 / 1.62 | 1.39 / 1.26 | 2.15 / 1.99 |
| Greatest bandwidth (MHz) (model) | 2.60 / 2.60 | 2.13 / 2.10 | 3.04 / 3.02 |
| Jitter estimate (ps rms) (model) | 10.83 / 10.97 | 11.63 / 11.72 | 9.08 / 9.30 |
| Drift slips, lol flags (model) | 0, 0 / 0, 0 | 0, 0 / 0, 0 | 0, 0 / 0, 0 |
| Drift peak time error (ns) (model) | 0.005 / 0.005 | 1.006 / 0.953 | 0.560 / 0.004 |
| Cold start (us) (model) | 6.96 / 6.96 | 6.96 / 6.96 | 6.96 / 6.96 |
| Least band-edge margin, ring core alone (%) (ring, ring_core.toml) | 49.5 / 50.9 | 52.6 / 47.7 | 43.4 / 44.6 |

The ring core's configuration at its crossings: ss_cold 55.7 / 55.8% and ff_hot 37.5 / 39.7%.

After runs: osc at tt, ss_hot and ff_cold, model at ss_hot and tt and loop at ss_hot on 07c576b;
model at ff_cold, pump at ss_hot and loop at ff_cold on ebdc77a; pump at tt and ff_cold and the
ring bench at its five corners on 148063c; loop at tt on 148063c (its first run on ebdc77a
stopped on a table read, fixed by 148063c, a bench change only).

Every row that was met is met. The losses are in what the rows do not bound tightly:

- Frequency: the top codes lose 1 to 3% in the fast band and 5 to 9% in the slow band. The
  second inverter's and the replica's tails now carry the first inverter's current (2.6% less),
  and the slow band's latch takes its full quarter at the top codes (M9, M10). The fast band's
  top at ss_hot, 1190.4 MHz, needs an extraction ratio of 0.672 to reach 800 MHz (0.655 before),
  which review X1 must take into account.
- Kv falls by 2 to 11%, so the pump table of rtl/pll_icp.sv, fitted to the old ring at tt, gives
  a narrower loop: the least bandwidth falls from 1.39 to 1.26 MHz at ss_hot (review X3's
  margin). The table is not this branch's to change.
- Jitter rises by 0.09 to 0.22 ps; ss_hot keeps 0.28 ps under 12.
- The loop: lock time at tt 0.877 us (0.657 before, ss_hot and ff_cold faster), static phase
  error up to 33.6 ps, and the model against the transistor run 9.0 and 11.9% at tt and ss_hot
  (4.9 and 6.8 before), all inside their rows. The agreement's loss was not traced; the ring's
  fitted tuning curve and the carry glitch at the preset codes (27 and 34) are the suspects.
- model/typical_params.json, copied from the model bench's tt run, is now stale and needs
  regenerating by scripts/typical_params.py from the tt run above (not done here).
- The code step ratio at ss_hot, a printed figure, reads 2.20 for the carry glitch above.
