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
moves R3 and takes XM48 from mult 24 to 6, and in bias it changes four widths. None of it was in the
schematics at this point. Attempts 2 and 3 below ran it through the benches.

### Not run

The ff process and both crossings' benches, any bench of signoff on a variant (osc, ring, loop,
pump, noise, model), codes other than 0 and 63 on the variants, supply steps, and the extracted
layout. The cell's delay term was not split further into capacitance and pair current.

## Attempt 2: the proposed fix through the benches

We put the proposed fix into the schematics as it stands above: R7, 2.45 um of res_xhigh_po_0p35
(about 17.8 kOhm) from swing_top to VSS, XM48 at mult 6, R3 as 0.983 um of res_xhigh_po_1p41, and
in bias XM27 and XM30 at W = 26 um (nf 13) and XM28 and XM31 at W = 14 um (nf 7), each still with
mult 2. These R3 and R7 values were not kept (see attempt 3). Each figure below comes from one
`signoff sim` of the bench at that corner on the schematic, one core a run and three runs at a
time. The current design's figures are those of the project overview ("lithe-strobe", section
"Results"), from the same benches.

| Ring bench (ring_core.toml) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| band_edge_margin_pct, current design | 49.4 | 43.2 | 37.4 | 54.4 | 44.5 |
| band_edge_margin_pct | 53.3 | 46.9 | 48.6 | 49.4 | 41.3 |
| Slow band, code 0 at vlo (MHz) | 186.8 | 161.4 | 205.5 | 162.7 | 234.7 |
| Slow band, code 63 at vhi (MHz) | 1052.0 | 943.4 | 1187.7 | 943.5 | 1261.7 |
| Fast band, code 0 at vlo (MHz) | 241.1 | 224.1 | 260.2 | 209.8 | 306.8 |
| Fast band, code 63 at vhi (MHz) | 1327.2 | 1175.4 | 1490.7 | 1195.5 | 1572.6 |
| CPU (s) | 27.8 | 26.1 | 29.2 | 27.8 | 26.5 |

| Model and osc benches | tt | ss_hot |
|---|---|---|
| Ring fits, -40 C against 27 C (%) | -5.0 to -1.7 | -4.8 to -0.2 |
| Ring fits, 125 C against 27 C (%) | -1.8 to +3.8 | -4.6 to +1.6 |
| jitter_rms_ps | no value | no value |
| Least phase margin (deg) | 62.1 | 63.3 |
| Bandwidth (MHz) | 1.67 to 2.39 | 1.26 to 1.99 |
| Drift: slips, lol flags, time error (ns) | 0, 0, 0.006 | 0, 0, 0.006 |
| Cold start (us) | 6.96 | 6.96 |
| Model bench CPU, up to the failure (s) | 259 | 246 |
| Slow band, osc (MHz) | 186.8 to 1053.8 | 161.4 to 945.0 |
| Fast band, osc (MHz) | 241.0 to 1331.7 | 224.1 to 1176.0 |
| fine_span_steps | 2.65 | 2.25 |
| code_step_ratio | 1.49 | 1.76 |
| Kv over the window (MHz/V) | 78.1 to 103.6 | 68.0 to 86.3 |
| Osc bench CPU (s) | 448 | 428 |

The temperature figures are the model bench's ring fits at codes 0, 32 and 63 of both bands at both
window thresholds, against 27 C at the corner's process, supply and passives. On the current design
the same fits give +2.7 to +6.7% at -40 C and -5.5 to -11.0% at 125 C at these two corners. The
ring now stays within 5% from -40 to 125 C, now a little slower when cold at most points, and the
drift runs never step the code.

The attempt misses both jitter rows at both corners. In the jitter estimate's DC solutions
(noise_v2i at tt, noise_frozen at ss_hot) ngspice stopped with "out of range for ^" in R3's body
(b.xring.xr3.x0.brbody), after a singular-matrix warning at swing_mid, so the bench printed no
jitter figure and the rows fail. The pump fit's DC sweep passed at both corners with this R3, so
passing that sweep ("ring_core: mult has no effect on the kit's resistors", section "A short
res_xhigh_po in the swing divider") is not enough. swing_mid carries only the voltage-dependent
bodies of R2 and R3 and the gates of the tail cascodes. With R3 back on res_high_po the same
noise_v2i deck ran clean in a scratch copy at tt. The loop bench was not run on this attempt.

The ring also ran 5.7 to 8.1% slower at tt than the current design at the four band edges (slow
band code 0 at vlo 186.8 against 202.2 MHz in the ring bench), where the scratch runs of the
section "Fix" gave about 1.8% faster. Those scratch runs used plain ngspice, without the start-up
file of signoff, which sets the HSPICE compatibility mode. Under that mode the beta multiplier
gives less current (note "bias: scratch decks must use the HSPICE compatibility mode"). One scratch
run of the current design at tt, slow band code 0 at vlo, gives 210.8 MHz in plain ngspice and
202.2 MHz under the start-up file, with vtail at 1.030 and 0.998 V. Under the start-up file 2.45 um
of R7 carries 71 uA against the 61 uA of the 18 units that it replaces, so the swing is 533 mV
against 475 mV. The per cent figures of the section "Fix" were made in the same plain mode, so the
model bench's fits above replace them. A scratch pair of runs with filt_fast high and low gave the
same frequency to 0.03%, so the bypass (high in the ring and osc benches and in the model's ring
fits, low in lock) is not a cause.

## Attempt 3: R3 on res_high_po, R7 for the current swing

Attempt 3 keeps R3 as on the current design (5.3 um of res_high_po_1p41) and sets R7 to 2.95 um of
res_xhigh_po_0p35 (about 21.6 kOhm), so that the swing at tt and 27 C is that of the current
design. Scratch runs at tt with R7 at 2.85, 2.95 and 3.05 um gave a swing reference of 487.6, 477.7
and 468.3 mV against 474.6 mV. XM48 (mult 6) and the bias mix (26 / 14 um) are as in attempt 2. The
jitter estimate's split by source failed on the new resistor ("no group places the generator
xring.xr7.x0.rend1"), so R7 now belongs to the group of the swing reference and replica, beside R2,
R3 and XM48 ("Jitter estimate", section "Split by source").

The runs are those of attempt 2, each one `signoff sim` on the schematic, and the loop bench at tt.
Since these held, the osc and model benches also ran at ff_cold, and the loop and pump benches at
tt, ss_hot and ff_cold.

| Ring bench (ring_core.toml) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| band_edge_margin_pct, current design | 49.4 | 43.2 | 37.4 | 54.4 | 44.5 |
| band_edge_margin_pct | 49.5 | 52.6 | 43.4 | 55.7 | 37.5 |
| Slow band, code 0 at vlo (MHz) | 201.9 | 170.8 | 226.3 | 177.2 | 250.1 |
| Slow band, code 63 at vhi (MHz) | 1126.3 | 997.2 | 1277.1 | 1014.0 | 1331.4 |
| Fast band, code 0 at vlo (MHz) | 261.8 | 237.7 | 286.6 | 229.7 | 327.1 |
| Fast band, code 63 at vhi (MHz) | 1405.3 | 1220.5 | 1600.5 | 1269.5 | 1632.9 |
| CPU (s) | 28.3 | 27.0 | 29.1 | 27.1 | 26.7 |

In the tables below each cell gives the current design's figure, then attempt 3's.

| Model bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring fits, -40 C against 27 C (%) | +2.7 to +5.9, -3.9 to -0.4 | +2.2 to +6.7, -3.7 to +1.3 | +2.9 to +5.6, -4.7 to -0.8 |
| Ring fits, 125 C against 27 C (%) | -9.7 to -5.5, -3.5 to +1.8 | -11.0 to -6.1, -5.2 to -0.3 | -7.9 to -3.8, -0.6 to +6.5 |
| jitter_rms_ps (at most 12) | 10.83, 10.83 | 11.65, 11.63 | 9.16, 9.08 |
| Least phase margin (deg) | 62.1, 62.1 | 63.5, 63.1 | 60.5, 60.4 |
| Least bandwidth (MHz) | 1.78, 1.79 | 1.34, 1.39 | 2.30, 2.15 |
| Greatest bandwidth (MHz) | 2.61, 2.60 | 1.96, 2.13 | 3.33, 3.04 |
| Drift slips and lol flags | 0, 0 | 0, 0 | 0, 0 |
| Drift time error (ns) | 0.885, 0.005 | 0.984, 1.006 | 0.926, 0.560 |
| Cold start (us) | 6.96, 6.96 | 7.00, 6.96 | 6.96, 6.96 |
| CPU of attempt 3 (s) | 448 | 430 | 480 |

The worst point of the fits is now +6.5%, the fast band's code 0 at vlo, ff_cold, 125 C, and the
worst fall is -5.2%, the slow band's code 0 at vhi, ss_hot, 125 C. At tt the drift runs never step
the code (vctrl moves from 0.976 to 1.080 V at N = 8), and the code steps once at ss_hot (N = 8)
and at ff_cold (N = 16). The cold start locks on code 26, 32 and 22, in 348 reference cycles at
every corner.

The jitter figures at tt and ss_hot are the same in the first model bench run of attempt 3, where
the split failed, and in the run after R7 was placed in its group (436 and 417 s of CPU). By source
the split gives 6.92 and 8.18 ps at tt and ss_hot for the switching pairs and loads, 6.39 and 6.77
ps for the tails and 5.12 and 4.56 ps for the swing reference and replica (6.9 and 8.0, 6.4 and
6.8, 5.1 and 4.9 ps on the current design), 1.15 and 0.90 ps for the fine line and less than 0.4 ps
for the rest, so R7 adds no noise that shows. The ff_cold run came after the change too.

| Osc bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| Slow band (MHz) | 202.3 to 1130.5, 201.9 to 1128.5 | 156.4 to 921.4, 170.8 to 998.0 | 250.6 to 1385.5, 226.3 to 1279.1 |
| Fast band (MHz) | 262.3 to 1409.5, 261.8 to 1407.8 | 217.2 to 1147.4, 237.8 to 1221.4 | 317.3 to 1727.5, 286.6 to 1604.0 |
| fine_span_steps (at least 1.5) | 2.82, 2.62 | 2.29, 2.33 | 3.03, 3.11 |
| code_step_ratio | 1.54, 1.55 | 1.75, 1.83 | 1.45, 1.36 |
| Kv over the window (MHz/V) | 84.9 to 111.2, 84.8 to 110.6 | 67.2 to 84.6, 74.3 to 91.0 | 108.7 to 139.6, 101.1 to 128.7 |
| CPU of attempt 3 (s) | 447 | 434 | 480 |

| Loop and pump benches | tt | ss_hot | ff_cold |
|---|---|---|---|
| power_mw (at most 16, 15 with the corrector's 1 mW) | 12.35, 12.39 | 10.93, 11.41 | 14.36, 14.12 |
| lock_time_us (at most 1.6) | 0.657, 0.657 | 0.857, 1.057 | 0.537, 0.717 |
| static_phase_error_ps (at most 150) | 24.4, 25.6 | 37.8, 47.7 | 17.4, 24.6 |
| step_error_pct (at most 20) | 3.59, 4.89 | 10.14, 6.76 | 10.08, 5.87 |
| Preset code, Kv there (MHz/V) | 27 and 131.7, 27 and 131.1 | 37 and 98.3, 32 and 77.0 | 19 and 160.0, 22 and 111.2 |
| Transistor run, attempt 3 | 16 output cycles in each of 10, at most 194.6 ps | 16 in each of 10, at most 203.0 ps | 16 in each of 10, at most 200.1 ps |
| Loop bench CPU of attempt 3 (s) | 388 | 348 | 444 |
| ref_spur_dbc (at most -35) | -84.5, -84.5 | -84.3, -80.1 | -84.6, -84.3 |
| Pump bench CPU of attempt 3 (s) | 61 | 56 | 64 |

Every corrective step of the transistor runs had the right sign. The loop bench's fits, the pump
fit's DC sweep among them, ran clean at all three corners. The lock time rose by 0.2 us at ss_hot
and ff_cold, where the preset code's gain is 22% and 30% lower than on the current design, and it
stays within the 1.6 us.

### Cost

The scratch runs below use the deck of the section "Third cut at a fixed code and vctrl", under
signoff's start-up file. The swing now follows VDD through R7, so the ring is pushed by the supply.
Scratch runs at tt and 27 C held the code and vctrl at the 1.8 V window's vhi (1.263 V) and stepped
only VDD, for attempt 3 and for the current design in the same deck (12 runs, 91 s of CPU):

| tt, vctrl 1.263 V | 1.71 V (MHz) | 1.80 V (MHz) | 1.89 V (MHz) | MHz per 100 mV | % per 100 mV |
|---|---|---|---|---|---|
| Slow band, code 0, current design | 249.8 | 248.8 | 247.2 | -1.4 | -0.6 |
| Slow band, code 0, attempt 3 | 254.8 | 248.4 | 241.6 | -7.3 | -2.9 |
| Fast band, code 63, current design | 1409.4 | 1417.0 | 1423.3 | +7.7 | +0.5 |
| Fast band, code 63, attempt 3 | 1430.0 | 1416.0 | 1399.8 | -16.8 | -1.2 |

The swing reference moves 22 mV per 100 mV of supply against 5 mV, near the divider's estimate
above. Above about 2 kHz the swing's filter, whose capacitor goes to VDD, holds the swing, so the
loop only has to follow slow supply changes, at the cost of some of the window.

The bias mix raises ib_ring and ib_v2i by 23% from -40 to 125 C at tt against 13% (36.8, 40.4 and
45.3 uA at -40, 27 and 125 C, against 38.1, 40.2 and 43.1 uA, in a scratch DC run), so the ring
core draws about 5% more at 125 C. At 27 C the currents are within 0.3% of the current design's,
and the loop bench's power at tt rose 0.04 mW to 12.39 mW, within the 15 mW left for the IP before
the corrector.

Process spread at 27 C, in scratch runs of the current design and of attempt 3 (tt at 1.8 V with
typical passives, ss and ff at 1.71 V with them high and low; 12 runs at ss and ff, 94 s of CPU,
and the tt runs above):

| 27 C | ss (MHz) | tt (MHz) | ff (MHz) | ss / tt | ff / tt |
|---|---|---|---|---|---|
| Slow band, code 0 at vlo, current design | 173.5 | 202.2 | 236.6 | 0.858 | 1.170 |
| Slow band, code 0 at vlo, attempt 3 | 178.1 | 201.9 | 242.4 | 0.882 | 1.201 |
| Fast band, code 63 at vhi, current design | 1254.9 | 1417.0 | 1636.3 | 0.886 | 1.155 |
| Fast band, code 63 at vhi, attempt 3 | 1280.0 | 1416.0 | 1666.2 | 0.904 | 1.177 |

The range from ss to ff stays the width it was (ff over ss 1.36 and 1.30 for both), and it moves up
against tt by 2 to 3%. Most of that is the supply, since ss and ff run at 1.71 V here and the ring
now speeds up as VDD falls. With the temperature added, the ring bench's least margin at ff_hot
fell from 44.5 to 37.5%, which is now the least of the five corners (37.4% at ff_cold before), and
ss_hot rose from 43.2 to 52.6%.

The ff process over temperature, in scratch runs of attempt 3 as in the third-cut table (ff at 1.71
V with low passives, 27 runs, 216 s of CPU):

| Process, band, code | 27 C at vlo, vmid, vhi (MHz) | vlo, -40 / 125 C (%) | vmid, -40 / 125 C (%) | vhi, -40 / 125 C (%) |
|---|---|---|---|---|
| ff, slow, 0 | 242.4, 274.3, 297.7 | -4.0 / +3.1 | -2.6 / +1.1 | -1.9 / +0.2 |
| ff, fast, 0 | 309.5, 350.3, 380.5 | -4.8 / +5.6 | -3.5 / +3.6 | -2.9 / +2.5 |
| ff, fast, 63 | 1613.4, 1643.8, 1666.2 | -1.3 / -0.7 | -1.1 / -1.1 | -0.9 / -1.3 |

The worst ff point is +5.6%, the fast band's code 0 at vlo and 125 C, within the +-8%. Every
scratch run of attempts 2 and 3 used signoff's start-up file, except the one plain-mode run above.

Two osc figures moved the wrong way without a limit of their own: the least fine span at tt fell
from 2.82 to 2.62 code steps, and the fast band's code step ratio at ss_hot rose from 1.75 to 1.83,
further from the plan's 1.5, which the current design misses too.

### Rows

| Row | Limit | Corners run | Attempt 3, worst | Status |
|---|---|---|---|---|
| ring_core extracted_band_edges, on the schematic | at least 0% | tt, ss_hot, ff_cold, ss_cold, ff_hot | 37.5% (ff_hot) | met |
| Slow band, code 0 at vlo | at most 400 MHz | tt, ss_hot, ff_cold | 226.3 (ff_cold) | met |
| Slow band, code 63 at vhi | at least 600 MHz | tt, ss_hot, ff_cold | 998.0 (ss_hot) | met |
| Fast band, code 0 at vlo | at most 550 MHz | tt, ss_hot, ff_cold | 286.6 (ff_cold) | met |
| Fast band, code 63 at vhi | at least 800 MHz | tt, ss_hot, ff_cold | 1221.4 (ss_hot) | met |
| Least fine span | at least 1.5 steps | tt, ss_hot, ff_cold | 2.33 (ss_hot) | met |
| Jitter | at most 12 ps | tt, ss_hot, ff_cold | 11.63 (ss_hot) | met |
| Jitter stretch | at most 9 ps | tt, ss_hot, ff_cold | 11.63 (ss_hot) | missed at every corner, as before |
| Phase margin | at least 50 deg | tt, ss_hot, ff_cold | 60.4 (ff_cold) | met |
| Least bandwidth | at least 1 MHz | tt, ss_hot, ff_cold | 1.39 (ss_hot) | met |
| Greatest bandwidth | at most 5 MHz | tt, ss_hot, ff_cold | 3.04 (ff_cold) | met |
| Drift slips, lol flags | 0 | tt, ss_hot, ff_cold | 0, 0 | met |
| Drift time error | at most 2.5 ns | tt, ss_hot, ff_cold | 1.006 (ss_hot) | met |
| Cold start | at most 20 us | tt, ss_hot, ff_cold | 6.96 | met |
| Lock time | at most 1.6 us | tt, ss_hot, ff_cold | 1.057 (ss_hot) | met |
| Static phase error | at most 150 ps | tt, ss_hot, ff_cold | 47.7 (ss_hot) | met |
| Power | at most 16 mW | tt, ss_hot, ff_cold | 14.12 (ff_cold), 12.39 at tt | met |
| Model against transistor run | at most 20% | tt, ss_hot, ff_cold | 6.76 (ss_hot) | met |
| Reference spur | at most -35 dBc | tt, ss_hot, ff_cold | -80.1 (ss_hot) | met |

Every row that these benches print holds at every corner run, and the ring's frequency at a fixed
code and vctrl stays within +-6.5% of 27 C in the model bench's fits at tt, ss_hot and ff_cold and
in the ff scratch runs. Attempt 3 is in the schematics.

### Not run on attempt 3

The PLL benches at the crossings, the block benches (ring_core_line among them, for the filtered
line and the swing reference's start-up with 6 units and R7), the logic bench (the plant's typical
parameters were not refreshed), mismatch between R7 and the units, and the extracted layout. The
supply pushing was run at tt only, and the process spread at 27 C at codes 0 and 63 only.
