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
which ran at vmid on an earlier cut, and the cause has not been isolated. The next thing to try
is a run at a fixed code with the swing reference and the replica's tail current printed over
temperature.
