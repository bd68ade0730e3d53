# ring_core: phase lost at a major code carry

Each code tail of a delay cell is steered by a pair of switches. The on switch takes it into its
inverter's sum node (sum1, sum2, or replica_sum in the replica), and the dummy switch into VDD.
The code drivers of ring_core overlap the two, so that no tail drain floats during a code step.
Since the one-tail-stack change (review X2) every tail sits under a cascode, with its sum node
near 0.6 V at ss_hot.

The fix in the design is the third attempt below, strong code drivers (the ring core note on the
code drivers), which brings the phase lost at 31 to 32 on the extracted ring to 0.22 ns at tt and
0.25 ns at ss_hot. The first two attempts are kept with their figures. Those came from runs
outside CI on branch carry, whose base is 8b167bc.

## Cause

The dummy switches are the size of their on switches with their gates at VDD, so an off tail sits
at VDD less a threshold. That is 0.80 V at ss_hot against a sum node at 0.62 V (schematic). While
both switches of a pair conduct through a step, the dummy holds the tail drain above the sum
node, the on switch conducts backwards, and the dummies feed the sum node from VDD. At a major
carry the dummies of six bits do so at once. sum1 rises by 0.13 V, the cascode cuts off and the
ring nearly stops for a period. The replica sees the same glitch on replica_sum, and its
amplifier needs a few nanoseconds to bring vbp back.

The drawn ring makes it far worse. Every code_on and code_b net carries about 0.4 pF of wiring,
0.16 pF of it to the other net of the same bit, and the 0.42/1 pull-downs of the drivers let
those nets drift for tens of nanoseconds. A rising code5_on pushes code5_b up to 2.09 V, which
holds bit 5's dummy hard on for about 10 ns, and the ring stops for that long at ss_hot. The osc
bench on 8b167bc at ss_hot (extracted) reads no frequency at codes 16, 32 and 48 of either band,
so it gives none of its figures.

## Method

A scratch deck is built with the osc bench's own deck procedure (oscillator::circuit): fast band,
vctrl at the upper window threshold, filt_fast asserted, code 31 from 12 ns and 32 from 40 ns, run
to 75 ns (32 then 31 for the down step). Straight lines are fitted to the clock's rising edges in
the 14 ns before the step and from 15 to 34 ns after it. The phase lost is the delay of the later
edges against a ring that had changed from the first period to the second exactly at the step.
A negative figure is phase gained. Schematic runs use the xschem netlists with their wire loads,
extracted runs the merged extraction, and the other blocks are the schematics that the osc bench
reads.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | Dummies into a dump node under a cascode of eight units on vcas (96 in the replica), schematic of 07c576b | 0.27 ns lost at ss_hot, fine span 1.39 steps at the slow band's code 62, where the dump node carries almost nothing and floats (the ring core note on one tail stack) |
| 2 | Dummies a quarter of their pairs, code drivers sized for the bus (below), drawn and extracted | 0.03 to 0.24 ns lost or gained at every corner and in both directions on the extracted ring, band edges and sign-off kept, fine span 0.93 to 1.41 steps on the extracted ring |
| 3 (adopted) | Each code gate's last stage a strong inverter (8/0.15 and 4/0.15), the dummy gate one inverter behind the on gate, the earlier stages rising weakly; dummies unchanged | 0.22 ns lost at tt and 0.25 ns at ss_hot at 31 to 32 on the extracted ring (65234a0), with the osc bench's fine span at 2.31 steps at tt once it waits 10 ns after each step |

Attempt 2 changed these devices:

| Device | Before | Attempt 2 | Reason |
|---|---|---|---|
| Cell dummies, bits 0 to 5 (delay_cell M25 to M30, M51 to M56) | as the on switches, 0.5/0.15 to 8/0.15 | 0.42/1, 0.42/0.5, 0.42/0.25, 0.5/0.15, 1/0.15, 2/0.15 | a quarter of the W/L, so that at VDD on its gate the source sits at the sum node for its tail's current (an off tail at 0.60 V against sum1 at 0.62 V, ss_hot) |
| Replica dummies (ring_core M66 to M71) | 2/0.15 to 64/0.15 | 1, 1.5, 3, 6, 12 and 24 um at L = 0.15 | twelve times the cells'. Bit 0 is 1 um, since 0.75 um broke the metal spacing of its row |
| On gate pull-up (ring_core M5 and its copies) | 2/0.15 | 6/0.15, three fingers | the new code's on gate up within 1.3 ns on the bus at ss_hot |
| On gate pull-down (M6 and copies) | 0.42/1 | 1/0.15 | the old code's on gate off within 7 ns, not 30 |
| Dummy gate pull-down (M2 and copies) | 0.42/1 | 1/0.4 | its release sets how long the new code overlaps the old, and L = 0.4 balanced the up and down steps best |

The order of the edges was kept: the on gate rises before the dummy gate falls, and the dummy
gate rises before the on gate falls.

## Phase lost at the carry

Lost phase in ns at ss_hot, tt and ff_cold.

| Ring | Step | 8b167bc | Attempt 2 |
|---|---|---|---|
| Schematic | 31 to 32 | 1.48, 0.32, 0.30 | 0.13, 0.14, 0.17 |
| Extracted | 31 to 32 | 10.67, 7.22, 4.27 | -0.12, -0.24, -0.22 |
| Extracted | 32 to 31 | 9.59, 5.33, 2.74 | 0.03, -0.07, -0.10 |

The driver sizes came from scratch runs with the devices of an extracted netlist edited in
place, so that the wiring stayed as extracted. The up step is given, and the down step where
marked.

| Wiring | Dummies | Drivers | Lost (ns) |
|---|---|---|---|
| 8b167bc | W/L over 4.5 | as before | 5.14 at ss_hot |
| 8b167bc | a quarter | on pull-up 6/0.15, on pull-down 1/0.15, dummy pull-down 1/0.3 | 0.06, -0.14, -0.12 |
| drawn | a quarter | the same | -0.28, -0.33, -0.29, and -0.24, -0.30, -0.29 down |
| drawn | a quarter | dummy pull-down 1/0.5 | 0.07, -0.11, -0.15, and 0.30, 0.17, 0.10 down |
| drawn | a quarter | dummy pull-down 1/0.15 and pull-up 4/0.15 in two fingers | 0.03, 0.02, 0.06 |

A slower dummy release keeps the new bit off its sum node longer, so the phase moves from gained
to lost. A NAND on the dummy gate, which falls only once the on gate is up, lost 0.19 ns at
ss_hot with strong devices and was not drawn.

## Rows on the extracted ring with attempt 2

Osc bench (`signoff sim signoff/pll.toml osc --corner CORNER -j 1`, one run a corner):

| Figure | ss_hot | tt | ff_cold |
|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | 163.8 | 188.9 | 198.4 |
| Slow band, code 63 at vhi (MHz) | 837.8 | 986.7 | 1122.4 |
| Fast band, code 0 at vlo (MHz) | 226.2 | 241.6 | 249.5 |
| Fast band, code 63 at vhi (MHz) | 1079.7 | 1271.4 | 1436.3 |
| Least fine span (code steps) | 0.93 (slow, code 56) | 0.98 (fast, code 61) | 1.41 (fast, code 59) |
| Code step ratio, printed | nan | nan | nan |
| Kv from 400 to 800 MHz (MHz/V) | 60.1 to 75.0 | 71.5 to 98.9 | 92.1 to 119.7 |

The ring core's own sign-off (`signoff run signoff/ring_core.toml -j 1`) read SIGNOFF PASS, with
least band-edge margins of 52.8, 34.0, 50.4, 42.3 and 42.1% at tt, ss_hot, ff_cold, ss_cold and
ff_hot, against 52.8, 31.8, 50.4, 40.3 and 42.1% on 8b167bc (the project README, section "Ring
core layout").

The filtered-line bench at tt on the extracted ring (`signoff sim signoff/pll.toml ring_core_line
--corner tt`) read a lasting shift of 0.17 LSB after its code steps and a peak of 1.65 LSB. Its deck
with 8b167bc's extracted ring core read 0.35 and 1.55 LSB, so the line is not kicked harder.

## Why the fine span still fails

The osc bench reads each code from 6 ns after its step. On the extracted ring the steps into odd
codes read 18 to 31 MHz and the steps into even codes about 0 to 9 MHz (means over each band, all
three corners), some of them negative. Every step into an even code is a carry, and the ring has
not settled from it when the window opens:

- After the step from 31 to 32 the first window reads 1.3 to 1.9% slow at the three corners, about
  one code step.
- ifine carries 30 fF of coupling to the code nets in the extraction, 29 fF of it to code0_on,
  whose spine in the delay cell runs beside vfine's. At tt ifine dips by 51 mV at that step and
  takes several nanoseconds to return. With the coupling removed from the netlist the dip was
  7 mV, but the window still read 0.9 to 1.3% slow.
- vtail dips by 9 mV (tt) while the drains of the switching tails move, and with filt_fast
  asserted it takes about 4 ns to return.

The integrated phase is balanced, but the frequency inside those first nanoseconds is not. The
fine span is a code's tuning range over the larger step to either neighbour, so the uneven steps
halve it.

## Open

- Attempt 2 is not committed. Its sizes are given above.
- The code buses need their same-bit pairs and vfine apart (or shielded), and the drivers' edges
  must settle within a few nanoseconds on 0.4 pF, before the osc bench's readings after a carry
  can be trusted.
- The model, loop and pump benches were not run on attempt 2, and the phase at a carry was
  measured in the fast band only.

## Attempt 3

Attempt 2's osc runs also showed that the readings after a carry were not settled 6 ns after the
step, through the fine line's kick from code0_on (above) as much as through the glitch itself.
Attempt 3 keeps the dummies as they were and makes every code gate strong, so that a step is over
in a few hundred ps and the switches of a pair overlap only by a stage's delay (the ring core note
on the code drivers). The osc, model, loop and pump benches now wait 10 ns after a code step, by
which the fine line has recovered to 0.1 code step. The lost phase was taken from the clock
periods of the same 31 to 32 step, fast band at vhi, on the extraction of 65234a0, as the time
from the last edge before the step to the last edge of a 25 ns run after it, less the same count
of settled periods: 0.22 ns at tt and 0.25 ns at ss_hot, against 0.10 ns on the schematic before
the one-tail-stack change. The plant does not carry this loss. A toggle of the soft step across a
carry then costs a tenth of the drift row's 2.5 ns.

Attempt 2's quarter-size dummies also cut the line's lasting shift at a carry from 0.35 to 0.17
code steps, which attempt 3 does not. It is the next change to try if the shift matters in
tracking.

