# ring_core: frequency over temperature

In the second cut the ring's frequency at a fixed code rose about 25% from -40 to 125 C at ss,
because the bias's temperature-compensating branch raised the unit current by more than the ring
needed. The process spread then added to the temperature spread, and the range failed at both
crossings.

In the third cut the swing is a copy of ib_ring through a resistor and every tail is a copy of
ib_ring too, so the unit current cancels out of the frequency. The bias's branch therefore no
longer sets the frequency's temperature coefficient and was left as it is. With the swing
resistor all res_xhigh_po, which has no temperature coefficient in the models, scratch sweeps at
vmid still showed the ring rising with temperature, by most at the low codes, where the fixed
and fine units are a larger part of the tail:

| Fast band at vmid, ss at 1.71 V | code 0 | code 32 | code 63 |
|---|---|---|---|
| -40 C against 27 C | -8.6% | -7.4% | -4.4% |
| 125 C against 27 C | +6.3% | +5.4% | +3.1% |

Half of the resistor in res_high_po, which rises about 9% over the range, brought code 0 to
-7.7% and +4.4%. Three quarters of it (16.4 um of res_high_po_0p35 over 0.82 um of
res_xhigh_po_0p35) gives the figures below, in per cent against 27 C at the same process and
supply. Each is a scratch sweep of codes 0, 32 and 63 at vmid on the schematic, with ring_core,
v2i, bias, scl2cmos and div2 as in the osc bench. tt runs at 1.8 V with typical resistors and
capacitors, ss at 1.71 V with them high, ff at 1.71 V with them low.

| Band, process | code 0, -40 / 125 C | code 32, -40 / 125 C | code 63, -40 / 125 C |
|---|---|---|---|
| fast, tt | -4.5 / +1.4 | -3.0 / -0.8 | -2.5 / -1.7 |
| fast, ss | -7.0 / +3.3 | -4.8 / +3.5 | -2.4 / +2.0 |
| fast, ff | -5.0 / +2.4 | -3.4 / -0.4 | -1.6 / -2.1 |
| slow, tt | -2.9 / -1.2 | -2.0 / -1.4 | -1.5 / -2.4 |
| slow, ss | -4.5 / +0.3 | -4.3 / +1.1 | -3.8 / 0.0 |
| slow, ff | -4.1 / -0.6 | -2.3 / -2.2 | -1.4 / -3.4 |

The worst is -7.0%, the fast band's code 0 at ss and -40 C, within the +-8% that
"lithe-strobe architecture" (Frequency plan) allows. The cause of the ring's own rise with
temperature was not isolated.

The third cut's swing is a copy of the unit current itself, so the unit current cancels from
tail over swing and the res_high_po share no longer compensates anything. It was tried first and
left the fast band's code 63 at vhi 21.7% faster at ss_cold than at ss_hot in the ring bench; with
res_xhigh_po alone the same figure is 18.6%. A run at a fixed code and vctrl over temperature has
not been made on that cut (see the third-cut note).

## Third cut in the model bench

The model bench measures the ring at codes 0, 32 and 63 at -40 and 125 C beside its 27 C table,
at the corner's process, supply and passives and at both window thresholds, and the drift runs
scale the ring by those ratios. On the third cut with its replica at twelve times an inverter
(one model bench run a corner on commit 2d900aa) the ring runs slower when hot:

| Corner | -40 C against 27 C | 125 C against 27 C |
|---|---|---|
| tt | +2.7 to +5.9% | -5.5 to -9.7% |
| ss_hot | +2.2 to +6.7% | -6.1 to -11.0% |
| ff_cold | +2.9 to +5.6% | -3.8 to -7.9% |

The hot side misses the plan's +-8% at tt and ss_hot, worst in the slow band at code 0 and vhi.
With the replica at twice an inverter (commit b2b13ae) the same runs gave up to +8.6% and
-12.4%. The drift rows hold on these fits. The sign has turned from the scratch sweeps above,
which ran at vmid on an earlier cut. The next section gives the cause.

## Third cut at a fixed code and vctrl

We ran the third cut's ring at fixed codes over temperature in scratch transients on the schematic
(commit 64d294c). Each deck takes the header and cells that one
`signoff sim signoff/ring_core.toml ring` wrote at tt and at ss_cold and changes only the header's
temperature, so tt runs at 1.8 V with typical resistors and capacitors and ss at 1.71 V with both
high, as ss_hot and ss_cold do. The circuit is the osc bench's: ring_core with v2i, bias, scl2cmos
and div2. The code is held from the start, filt_fast is low and vctrl comes from a DC source at vlo,
vmid or vhi. Each run lasts 12 ns and ten typical periods, with a time step of 20 ps or a fiftieth
of the period, whichever is shorter, and the frequency is read from the rising edges of clk over the
last five periods. Currents were read through 0 V sources added to a copy of the cells, in series
with the second inverter's tail in the first cell, with the swing reference's 24 units and with the
replica's load. They moved no frequency by more than one part in 10^10. A set of 54 runs (two
processes, three points, three levels, three temperatures) took 13 to 15 minutes of CPU.

| Process, band, code | 27 C at vlo, vmid, vhi (MHz) | vlo, -40 / 125 C (%) | vmid, -40 / 125 C (%) | vhi, -40 / 125 C (%) |
|---|---|---|---|---|
| tt, slow, 0 | 210.8, 237.7, 257.4 | +3.9 / -8.6 | +5.0 / -9.8 | +5.4 / -10.0 |
| tt, fast, 0 | 271.0, 306.0, 331.6 | +2.5 / -5.7 | +3.5 / -6.8 | +3.9 / -7.1 |
| tt, fast, 63 | 1452.3, 1480.1, 1499.8 | +4.5 / -8.1 | +4.6 / -8.3 | +4.7 / -8.4 |
| ss, slow, 0 | 182.5, 205.6, 222.6 | +4.3 / -9.9 | +5.7 / -11.1 | +6.0 / -11.2 |
| ss, fast, 0 | 241.1, 272.2, 295.3 | +1.8 / -5.8 | +3.2 / -7.1 | +3.5 / -7.4 |
| ss, fast, 63 | 1295.9, 1319.2, 1336.5 | +4.2 / -7.9 | +4.4 / -8.1 | +4.5 / -8.2 |

The ring slows down when hot at every code and level, and the figures agree with the model
bench's fits above to within 0.7 points. At 125 C the slow band misses the +-8% at tt and ss,
and code 63 misses it by up to 0.4 points (at every level at tt, at vmid and vhi at ss). The slow
band's code 0 at vhi is the worst point at both processes. Its bias figures:

| Slow band, code 0, vhi | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 27 C | ss, 125 C |
|---|---|---|---|---|---|---|
| Frequency (MHz) | 271.4 | 257.4 | 231.6 | 236.1 | 222.6 | 197.8 |
| Unit current of the swing reference (uA) | 3.62 | 3.84 | 4.08 | 3.22 | 3.42 | 3.59 |
| Second inverter's tail, first cell (uA) | 57.0 | 60.3 | 63.5 | 49.8 | 52.8 | 55.2 |
| ifine (uA) | 84.6 | 87.4 | 89.3 | 71.7 | 74.2 | 75.1 |
| Swing reference, VDD - swing_ref (mV) | 502 | 537 | 574 | 510 | 546 | 579 |
| Replica, VDD - replica_out (mV) | 501 | 534 | 566 | 509 | 543 | 573 |
| Cell swing, ph0p peak to peak (mV) | 499 | 527 | 548 | 493 | 517 | 533 |
| vbp (V) | 0.824 | 0.965 | 1.170 | 0.689 | 0.822 | 1.016 |

The unit current is the swing reference's 24 units over 24, at about 1.25 V of drain. At vlo,
ifine is 17.7, 20.2 and 22.9 uA at tt and 11.6, 14.3 and 17.1 uA at ss, and the other figures
are within a few mV or tenths of a uA of those above.

### Where the change comes from

We write the frequency as the cell's tail current over its swing, times a factor for the cell's
delay at a given swing and current, and split the tail over the swing into four ratios. Each
entry is the change of one ratio at -40 / 125 C against 27 C, as a change of frequency in per
cent, so a positive entry makes the ring faster. The fine current is ifine over six against the
swing reference's unit current, the coarse tail the cell's base and code units against the same
unit, the swing resistor the reference voltage over its current, and the cell swing the peak to
peak of ph0p against the reference.

| Process, band, code, vhi | Frequency | Fine current | Coarse tail | Swing resistor | Cell swing against reference | Cell delay at fixed swing and current |
|---|---|---|---|---|---|---|
| tt, slow, 0 | +5.4 / -10.0 | +0.7 / -0.9 | -0.3 / +0.2 | +0.7 / -0.9 | -1.4 / +2.7 | +5.8 / -11.0 |
| tt, fast, 0 | +3.9 / -7.1 | +0.7 / -0.9 | -0.3 / +0.1 | +0.7 / -0.9 | -2.2 / +3.9 | +5.1 / -9.1 |
| tt, fast, 63 | +4.7 / -8.4 | +0.1 / -0.2 | -0.1 / +0.3 | +0.7 / -0.9 | -1.1 / +1.3 | +5.1 / -8.9 |
| ss, slow, 0 | +6.0 / -11.2 | +0.6 / -0.8 | -0.4 / +0.3 | +0.7 / -0.9 | -2.0 / +2.8 | +7.2 / -12.3 |
| ss, fast, 0 | +3.5 / -7.4 | +0.6 / -0.8 | -0.2 / +0.4 | +0.7 / -0.9 | -3.0 / +3.9 | +5.4 / -9.7 |
| ss, fast, 63 | +4.5 / -8.2 | +0.1 / -0.2 | -0.7 / +0.3 | +0.7 / -0.9 | -0.5 / +1.6 | +5.0 / -8.9 |

- The unit current rises about 6% from 27 to 125 C and falls about 6% at -40 C, in the cells'
  tails and in the swing reference alike, so it cancels from tail over swing to within 0.7%.
- The fine current costs at most 0.9% at 125 C. At vmid and vhi ifine rises 1 to 2% against the
  units' 6%, and at vlo it rises 13 to 20%, so the same term is +0.5 to +0.8% there. This is why
  vhi is the worst level.
- The swing resistor rises 0.9% from 27 to 125 C, all of it from the quarter of res_high_po. A
  scratch DC deck at tt gave 4.32, 4.32 and 4.30 kOhm for the res_xhigh_po part at -40, 27 and
  125 C, and 1.46, 1.50 and 1.58 kOhm for the res_high_po part.
- The replica helps by 1.3 to 3.9% at 125 C, because the cell's swing grows less than the
  reference.
- What is left is the cell's own delay at a fixed swing and current. It costs 8.9 to 12.3% of
  frequency at 125 C and adds 5.0 to 7.2% at -40 C (8.5 to 12.5% and 4.9 to 7.0% over all three
  levels), most in the slow band, where the latch takes a quarter of the first tail. This is the
  cause.

The cell's sizes hardly move that term. Scratch runs at tt and vhi, with one change each and the
replica scaled with the cell:

| Change at tt, vhi | Slow band, code 0: 27 C (MHz), -40 / 125 C (%) | Fast band, code 63: 27 C (MHz), -40 / 125 C (%) |
|---|---|---|
| none | 257.4, +5.4 / -10.0 | 1499.8, +4.7 / -8.4 |
| no cross-coupled pair | 270.3, +5.2 / -9.3 | 1553.6, +4.8 / -8.0 |
| loads 12 um, replica load 144 um | 275.0, +5.6 / -10.2 | 1582.5, +5.2 / -9.0 |
| input pairs 16 um, replica input 192 um | 219.2, +5.4 / -9.8 | 1329.3, +4.6 / -8.2 |
| swing 0.85 times (R2 2.47 um, R3 4.5 um) | 285.4, +6.7 / -10.7 | 1616.7, +5.0 / -9.1 |
| R3 as 0.983 um of res_xhigh_po_1p41 | 257.4, +5.0 / -9.0 | 1499.9, +4.4 / -7.6 |

A narrower, more linear load and a wider input pair change the cell's term by less than a point,
the cross-coupled pair accounts for 0.4 to 0.7 points, and a smaller swing makes it worse. The
delay at a fixed swing and current is therefore set by the devices themselves (their
capacitance and the speed at which the pairs steer their current), which was not split further.
The rise with temperature of the earlier cuts came from the bias current, which the third cut
keeps out of the frequency.

### Fix

The ring can only be flattened by letting its tail current over its swing rise with temperature,
by at least 3 to 4% from 27 to 125 C, and by more in practice, because a smaller swing makes the
cell's term worse. The other resistors' coefficients in the kit are positive, and the negative
one in the res_xhigh_po body's model does not show in ngspice (see the DC deck above). The
swing's current must therefore rise less than the units. We tried these in scratch copies of
the cells, with the runs above at codes 0 and 63 at vlo and vhi (R3 alone only at tt and vhi, in
the table above):

- R3 in res_xhigh_po: R3 as 0.983 um of res_xhigh_po_1p41, the same 1.5 kOhm.
- Half share: 12 of the swing reference's 24 units, with 3.67 um of res_xhigh_po_0p35 from
  swing_top to VSS (about 27 kOhm, 47 uA at tt), so that half of the swing current is set by VDD
  and the resistors.
- Three-quarter share: 6 units with 2.45 um of res_xhigh_po_0p35 (about 69 uA at tt), and R3 as
  in the first item.
- Three-quarter share with the bias mix: as the previous item, with the bias's ib_ring and ib_v2i
  mirrors taking more of the pg branch (XM27 and XM30 at 26 um, XM28 and XM31 at 14 um, in place
  of 20 and 20 um) so that the units rise faster with temperature.

Each entry below is the range over vlo and vhi at -40 C, then at 125 C, in per cent against
27 C.

| Variant | Process | Slow band, code 0 | Fast band, code 0 | Fast band, code 63 | 27 C: slow band code 0 at vlo, fast band code 63 at vhi (MHz) |
|---|---|---|---|---|---|
| as drawn | tt | +3.9 to +5.4 / -10.0 to -8.6 | +2.5 to +3.9 / -7.1 to -5.7 | +4.5 to +4.7 / -8.4 to -8.1 | 210.8, 1499.8 |
| as drawn | ss | +4.3 to +6.0 / -11.2 to -9.9 | +1.8 to +3.5 / -7.4 to -5.8 | +4.2 to +4.5 / -8.2 to -7.9 | 182.5, 1336.5 |
| half share | tt | +0.7 to +2.2 / -7.8 to -6.3 | -0.6 to +0.8 / -4.7 to -3.1 | +2.2 to +2.4 / -6.8 to -6.5 | 209.4, 1492.8 |
| half share | ss | +1.8 to +3.6 / -9.9 to -8.7 | -0.9 to +0.7 / -5.8 to -4.2 | +2.3 to +2.6 / -7.3 to -7.0 | 186.3, 1358.4 |
| three-quarter share | tt | -0.9 to +0.7 / -6.2 to -4.6 | -2.1 to -0.7 / -2.9 to -1.3 | +1.0 to +1.3 / -5.6 to -5.2 | 208.5, 1488.3 |
| three-quarter share | ss | +0.5 to +2.3 / -8.7 to -7.6 | -2.3 to -0.7 / -4.4 to -2.8 | +1.3 to +1.6 / -6.4 to -6.1 | 187.2, 1363.0 |
| three-quarter share, bias mix 26 / 14 um | tt | -3.8 to -2.0 / -3.4 to -1.5 | -5.1 to -3.4 / 0.0 to +2.0 | -1.7 to -1.3 / -3.0 to -2.6 | 214.5, 1525.0 |
| three-quarter share, bias mix 26 / 14 um | ss | -2.3 to -0.3 / -5.8 to -4.4 | -5.1 to -3.3 / -1.5 to +0.5 | -1.3 to -0.8 / -3.9 to -3.5 | 191.6, 1390.0 |
| three-quarter share, bias mix 30 / 10 um | tt | -5.7 to -3.7 / -1.6 to +0.4 | -6.9 to -5.1 / +1.8 to +4.0 | -3.4 to -2.9 / -1.4 to -1.0 | 218.5, 1549.0 |
| three-quarter share, bias mix 30 / 10 um | ss | -4.2 to -2.0 / -3.9 to -2.4 | -6.9 to -4.9 / +0.3 to +2.5 | -2.9 to -2.4 / -2.3 to -2.0 | 194.5, 1407.7 |

The resistor changes alone are not enough. R3 in res_xhigh_po gains about one point, and even with
three quarters of the swing current from a resistor, which leaves the swing reference within 10 mV
from -40 to 125 C (518, 525 and 527 mV at ss), the slow band reaches -8.7% at ss and 125 C. The flat
swing then leaves the units' own 6% against the cell's 9 to 12%. With the bias mix at 26 / 14 um as
well, every point at tt and ss lies within +-6% (worst -5.8% in the slow band at code 0, vhi, ss and
125 C, and -5.1% in the fast band at code 0, -40 C). At 30 / 10 um the ring is over-corrected and
the fast band's code 0 rises 4% when hot. The bands and the two ends of the code range have
different coefficients, and a single correction of this kind leaves about 6 points between them.

### Cost

- The share takes part of the swing from VDD. By the divider (not simulated), a change of VDD
  reaches the swing by about R / (R + Rb), 0.24 for the three-quarter share (5.8 kOhm against
  about 18 kOhm), so 100 mV of supply moves the swing by about 24 mV and the ring by about 4%.
  The swing's filter passes this below 2.3 kHz, where the loop must follow it.
- The ring follows the unit current again by the share's weight, so the bias's process spread
  reaches the frequency, as it did in the second cut. At 27 C ss moved closer to tt (from 0.866
  to 0.893 of it in the slow band at code 0 and vlo, from 0.891 to 0.911 in the fast band at code
  63 and vhi), but ff was not run, so the spread at the fast corners and at the crossings is not
  known.
- The bias mix raises every unit current by about 3.6% at tt and 27 C and by about 7.4% at 125 C
  (the fast band's code 63 tail, 297.3 against 307.9 uA, and 315.6 against 338.9 uA at 125 C), so
  the ring core draws that much more. The change touches only those two mirrors of the bias.
- A short res_xhigh_po in R3 already stopped the loop bench's pump fit in its DC sweep (see the
  resistor note). These transients printed no such error, but R3 needs a geometry that passes
  that sweep. Otherwise R3 stays res_high_po and the share must make up about one more point.
- The swing reference loses 18 of its 24 units, so the units' flicker share in the swing falls.
  The new resistor's noise is behind the same filter. The jitter was not estimated.

### Proposed fix

Three quarters of the swing reference's current from about 18 kOhm of res_xhigh_po_0p35 from
swing_top to VSS (6 units kept), R3 in res_xhigh_po in a geometry that passes the pump fit, and the
bias's ib_ring and ib_v2i mirrors at 26 um on pg and 14 um on pc. In ring_core it adds one resistor,
moves R3 and takes XM48 from mult 24 to 6, and in bias it changes four widths. None of it is in the
schematics: the change must first run through every bench at every corner.

### Not run

The ff process and both crossings' benches, any bench of signoff on a variant (osc, ring, loop,
pump, noise, model), codes other than 0 and 63 on the variants, supply steps, and the extracted
layout. The cell's delay term was not split further into capacitance and pair current.
