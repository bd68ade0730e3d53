# ring_core: third cut, switched tails in every cell behind a filtered line

The second cut summed its code DAC, fixed units and fine current into one tail line and copied it
into the cells, so the flicker of every copy moved all tails together (131.8 ps at tt). The third
cut draws the tails as "lithe-strobe architecture", section "Tails and noise", gives them.

## Design

The delay cell is its own schematic (`xschem/delay_cell.sch`), placed four times in ring_core.
Each of its two SCL inverters keeps the second cut's 16 um triode loads on vbp, 1 um
cross-coupled pair and 12 um lvt inputs, and has its own tails:

| Tail | Device | Gate | Current at tt |
|---|---|---|---|
| base | unit 0.5/3 um, mult 12 | vtail | 40 uA |
| code bit k | unit 0.5/3 um, mult 2^k | vtail | 3.33 uA a unit |
| fine | 1/2 um | ifine diode (6 devices) | a sixth of ifine |

Every code tail is the unit device with mult set to its count, so the kit's width-dependent
threshold shift is the same in each. One .noise run at tt gave exactly the same output noise for
an nfet_01v8 0.5/2 with m=4 as for four separate devices (2.1415e-12 V/rtHz at 1 MHz in both,
and 6.711 uA of current in both). A code tail that is off is steered into VDD by a dummy switch,
so it stays in saturation. The drivers of each bit are skewed so that one switch of a pair always
conducts (see the steering note).

In the slow band the latch takes a quarter of the first inverter's tail. The first inverter's
tails drain into a divider of four lvt cascodes (mult 3 and 1, gates on swing_mid), whose one
quarter goes back to the pair in the fast band and to the latch in the slow band. The split holds
at every code and fine current, so the mid nodes carry one tail current in either band.

The coarse tails' line vtail follows two diodes of 12 units each (ib_ring and ib_v2i, 40 uA each
from the bias) through 14.8 MOhm of res_xhigh_po_0p35 each, 7.4 MOhm together. About 18 pF of
tail gate sits on the line, most of it the replica's, so the corner is near 1.2 kHz. An lvt
transmission gate across each resistor closes with filt_fast. The V2I's tails are six units each
on vtail, so only the path from vctrl to ifine is unfiltered.

The swing is 80 uA of units through 5.8 kOhm (0.47 V), res_xhigh_po_1p41 but for a quarter of
res_high_po_1p41 (see the resistor note), filtered near 2.3 kHz
by 13 MOhm and a 5 pF MIM capacitor to VDD, with a PMOS bypass on filt_fast. The replica is one
side of an inverter at twice the scale, its tails on the same code and lines. Its coarse tails use
a 0.5/9 um unit with mult 6, nine times a cell's tail area, and its amplifier has a 16/1.5 um pair
on 133 uA with 4.2 pF on vbp through one square of res_high_po (see the replica-loop and
replica-step notes). Only the swing reference is filtered, so vbp follows ifine at loop rates.

ring_core now has 313 transistors (237 in the second cut), 59 of them in each cell.

## Noise attempts

Every figure is the noise bench's estimate on the schematic
(`PARAMS=model/typical_params.json signoff sim signoff/pll.toml noise --corner tt`, code 28 at
0.954 V from the typical parameter file), in ps rms from 10 kHz to 25 MHz.

| Attempt | Change | Jitter | Ring | V2I | Pump | Filter | Reference | Free ring at 1 MHz (dBc/Hz) | Ring (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | second cut, as merged | 131.8 | | | | | | | |
| 1 | third cut: unit 0.5/2, replica at twice the scale with 0.5/6 mult 6 units, amplifier pair 4/6 on 17 uA | 15.41 | 15.35 | 1.13 | 0.72 | 0.27 | 0.25 | -86.7 | 809.5 |
| 2 | unit 0.5/3 (0.45 V overdrive), replica unit 0.5/9 mult 6, amplifier pair 8/3 then 16/1.5 on 67 uA, cascode gates on swing_mid | 11.95 | 11.89 | 0.87 | 0.72 | 0.27 | 0.25 | -88.9 | 834.4 |
| 3 | 2 with 40 uA bias lines, the transmission-gate bypass and the swing resistor all res_xhigh_po | 12.09 | 12.03 | 0.87 | 0.72 | 0.27 | 0.25 | -88.8 | 848.1 |
| 4 | 3 with twice the cell: loads 32 um, inputs 24 um, cross pair 2 um, latch 6 um, twice the tail units, the replica at the new inverter's scale | 12.70 | 12.63 | 1.10 | 0.64 | 0.34 | 0.21 | -90.7 | 916.3 |
| 5 | 3 with the lower part of the swing divider in res_high_po_1p41 (the committed schematic) | 15.50 | 15.44 | 1.10 | 0.64 | 0.34 | 0.21 | -88.9 | 832.6 |
| 5, refit | 5 with a parameter file from the model bench at tt on this ring (code 26) | 12.59 | 12.45 | 1.69 | 0.72 | 0.41 | 0.24 | -89.0 | 807.4 |

Attempt 1 ran on commit 6439188 and attempt 3 on commit 34ce15d. Each took about 190 s of CPU.
Attempts 1 to 3 took the pump setting from the second cut's pump table (119.3 uA at code 28), and
attempts 4 and 5 from the table refit to this ring (74.6 uA). The typical parameter file, from
which the bench takes its loop, still holds the second cut's Kv, so the loop of attempts 4 and 5
is about 40% narrower than the plan's and lets more of the ring through. Their figures are not
comparable with attempts 1 to 3: attempt 5 has the same free-running ring as attempt 3 (-88.9
against -88.8 dBc/Hz at 1 MHz) and reads 15.50 against 12.09 ps. With a parameter file made by
`scripts/typical_params.py` from the model bench's tt run on this ring (kept outside the tree, so
the logic bench's file is unchanged), the same schematic reads 12.59 ps, as the model bench does.
Attempt 4 halved the ring's impulse sensitivity and gained 1.9 dB at 1 MHz, but it drew 8.6 mW in
the ring core, and its filtered line took 1.90 us to settle at ss_hot with a lasting shift of
0.37 LSB at a code step (one `ring_core_line` run at ss_hot), so it was left out for now.

In the bench's .noise summary at 1 MHz at the first frozen phase of attempt 3, the ring's weighted
noise comes from the cells' input pairs (26% thermal, 1.5% flicker), the cells' loads (21.7%
thermal, 7.9% flicker), the cells' tails (13.4% flicker, 8.9% thermal), the replica's load (9.4%),
the replica's tails (about 4.5%) and the amplifier (about 4%). The bias diodes, the filter
resistors and the swing reference no longer appear. Against the budget of "lithe-strobe
architecture" (Budgets), that puts the pairs and loads near 9 ps, the cell tails near 6 ps and the
replica and amplifier near 5 ps, so the cell itself must scale (more current and wider devices at
the same swing) for the 6.2 ps target. The 12 ps row is missed by 0.09 ps at tt.

## Results

Every figure below is from the schematic of attempt 3 (commit 34ce15d, the ring bench at tt and
ff_cold on the same cells one commit later). The committed schematic differs only in the swing
divider's lower resistor, which makes the ring about 2% slower (830.1 against 845.6 MHz at code 28
and 0.95 V in a scratch run at tt). The ring bench (`signoff sim signoff/ring_core.toml ring`) at
its five corners:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band edge margin (%) | 48.4 | 46.9 | 35.2 | 52.5 | 44.0 |
| Slow band, code 0 and 63 (MHz) | 206.4, 1167.2 | 157.5, 945.7 | 259.3, 1447.4 | 190.1, 1110.6 | 223.9, 1237.2 |
| Fast band, code 0 and 63 (MHz) | 268.6, 1457.9 | 219.3, 1175.6 | 328.6, 1810.9 | 248.2, 1393.7 | 292.6, 1540.1 |
| CPU (s) | 28.9 | 28.3 | 34.7 | 29.5 | 31.2 |

One `signoff sim signoff/pll.toml osc` at each corner, and one at tt on the committed schematic:

| Figure | tt | ss_hot | ff_cold | tt, committed |
|---|---|---|---|---|
| Slow band, code 0 at vlo and code 63 at vhi (MHz) | 206.4, 1162.7 | 157.5, 935.8 | 259.3, 1448.7 | 202.6, 1146.2 |
| Fast band, code 0 at vlo and code 63 at vhi (MHz) | 268.6, 1452.4 | 219.3, 1164.0 | 328.6, 1812.1 | 262.8, 1431.0 |
| Least fine span (code steps) | 2.68 | 2.07 | 2.88 | 2.66 |
| Code step ratio, slow and fast band | 1.23, 1.49 | 1.78, 2.35 | 1.28, 1.39 | 1.27, 1.55 |
| Kv at 400, 500, 600, 700 and 800 MHz (MHz/V) | 87.9, 86.8, 113.8, 110.4, 108.7 | 72.7, 71.1, 89.3, 85.1, 80.4 | 113.0, 111.0, 142.8, 140.8, 139.1 | 85.3, 85.1, 110.9, 109.5, 106.6 |
| CPU (s) | 491.9 | 465.3 | 534.3 | 483.9 |

Every range row and the fine span hold with margin at the three corners, and the plan's targets
hold at tt (fast band 268.6 MHz at code 0 and vlo, 1452.4 MHz at code 63 and vhi) and at ss_hot
(1164.0 MHz against 960). The slow band runs at 0.72 to 0.80 of the fast band at codes 0 and 63.

The ring core alone draws 2.73 mA at tt at 830.1 MHz (code 28, 0.95 V, fast band), 4.9 mW, from
a scratch run of the osc bench's circuit with the ring on its own supply, on the committed
schematic. The bias lines add 40 uA
and the replica's twice-scale inverter and amplifier are included. Each steered-off code tail
still draws its current into VDD, so the ring draws the same current at every code.

## Loop and pump at tt

pll_icp's gain table now holds the mean gain of each group of eight codes from the osc bench's
tuning table at tt (88 to 117 MHz/V in the fast band, 76 to 89 MHz/V in the slow band), so Icp Kv
/ N stays near the plan's 140 uA at 63 MHz/V for N = 16. On the committed schematic:

| Figure | Value |
|---|---|
| Preset code, vctrl (V), Kv (MHz/V) | 26, 1.003, 91.1 |
| Pump setting from pll_icp (units of 15 uA) | 5 |
| Lock time, settling run (us) | 0.817 |
| Static phase error, settling run (ps) | 34.3 |
| Transistor run | 10 reference cycles of 16 counts, worst phase error 198.1 ps, 6 corrections of the right sign |
| Power in lock, transistor run (mW) | 7.68 |
| Reference spur, pump bench (dBc) | -81.5 |

The loop figures are one `signoff sim signoff/pll.toml loop --corner tt` (394 s of CPU) and the
spur one `signoff sim signoff/pll.toml pump --corner tt` (67 s), both on the committed schematic.
The first loop run, on the cut before the swing divider's change, held the same ten transistor
cycles (worst 199.3 ps) and then stopped in its pump fit on the resistor fault of the resistor
note.

## Model bench at tt

One `signoff sim signoff/pll.toml model --corner tt` on the committed schematic (561 s of CPU),
which fits its own parameters to this ring and takes icp from the refit pll_icp:

| Figure | Value | Limit |
|---|---|---|
| Jitter, 10 kHz to 25 MHz, estimate (ps rms) | 12.59 | 12 |
| Least phase margin (deg) | 62.1 | 50 |
| Closed-loop bandwidth, least and greatest (MHz) | 1.84, 2.60 | 1 to 5 |
| Drift run: slips, lock flags, time error (ns) | 0, 0, 0.92 | 0, 0, 2.5 |
| Cold start (us) | 6.96 | 20 |

## Replica loop for large code steps

The model bench at ss_hot first read the ring's tuning table with a 3.09% error, because its fit
decks step the code by up to 15 and the replica loop rang for about 10 ns after such a step. The
amplifier now runs on 40 units and its vbp capacitor (4.2 pF) sits behind one square of
res_high_po, which damps the loop (the replica-step note has the cause and each attempt). On this
schematic (commit b3d338d), one run of each bench at each corner shown:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring fit error, model bench (%) | 0.07 | 0.25 | 0.05 |
| Least phase margin (deg) | 62.1 | 63.5 | 60.5 |
| Closed-loop bandwidth, least and greatest (MHz) | 1.81, 2.61 | 1.34, 1.96 | 2.30, 3.34 |
| Jitter estimate (ps rms) | 12.85 | 14.14 | 10.62 |
| Ring, V2I, pump, filter and reference (ps rms) | 12.72, 1.58, 0.72, 0.41, 0.24 | 14.07, 1.05, 0.90, 0.41, 0.22 | 10.46, 1.67, 0.61, 0.37, 0.27 |
| Jitter estimate's code and vctrl (V) | 26, 1.038 | 37, 0.907 | 18, 1.073 |
| Drift run: slips, lock flags, time error (ns) | 0, 0, 0.90 | 0, 0, 1.01 | 0, 0, 0.93 |
| Cold start (us) | 6.96 | 6.96 | 6.96 |
| Model bench CPU (s) | 579.2 | 544.9 | 630.6 |

The figures above are from `signoff sim signoff/pll.toml model` and the ring figures below from
`signoff sim signoff/ring_core.toml ring`, both on the schematic. The ring bench on the same
schematic at its five corners:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band edge margin (%) | 49.1 | 42.7 | 36.3 | 52.9 | 45.0 |
| Slow band, code 0 and 63 (MHz) | 203.5, 1147.4 | 155.2, 919.0 | 254.8, 1428.4 | 188.3, 1096.5 | 219.9, 1205.6 |
| Fast band, code 0 and 63 (MHz) | 264.2, 1432.6 | 215.1, 1142.0 | 322.8, 1785.5 | 245.3, 1376.0 | 287.2, 1500.4 |
| CPU (s) | 28.5 | 28.2 | 29.8 | 27.9 | 26.8 |

Every row of the model bench holds at the three corners except jitter (at most 12 ps, missed at tt
and ss_hot) and the stretched jitter (at most 9 ps, missed at all three). ff_cold and ss_hot had
not been run through the model bench on this branch before. The jitter at tt was 12.59 ps on the
previous schematic, at code 26 and 1.066 V. The noise bench at tt with the plan's parameter file,
which holds the code and vctrl fixed, gives 16.08 ps on this schematic against 16.03 ps on the
previous one (-88.69 against -88.62 dBc/Hz for the free ring at 1 MHz), so the amplifier and
resistor add little. The rest of the 0.26 ps at tt is most likely the model bench's different
operating point.

One `signoff sim signoff/pll.toml osc --corner ss_hot` on this schematic (466.8 s of CPU):

| Figure | ss_hot |
|---|---|
| Slow band, code 0 at vlo and code 63 at vhi (MHz) | 155.2, 919.5 |
| Fast band, code 0 at vlo and code 63 at vhi (MHz) | 215.1, 1141.9 |
| Least fine span (code steps) | 2.21 |
| Code step ratio, slow and fast band | 1.54, 1.98 |
| Kv at 400, 500, 600, 700 and 800 MHz (MHz/V) | 69.3, 68.2, 86.0, 81.6, 75.5 |

The fast band's code step ratio at ss_hot fell from 2.35 (attempt 3) to 1.98, so the one-code
steps now settle better as well, but it is still above the plan's 1.5. The pump bench was not
rerun on this schematic. One `signoff sim signoff/pll.toml loop` at tt and at ss_hot on it:

| Figure | tt | ss_hot |
|---|---|---|
| Preset code, vctrl (V), Kv (MHz/V) | 26, 0.981, 128.4 | 37, 0.891, 96.4 |
| Pump setting from pll_icp (units) | 5 | 6 |
| Lock time, settling run (us) | 0.737 | 0.797 |
| Static phase error, settling run (ps) | 31.2 | 40.9 |
| Model agreement (%) | 17.7 | 10.7 |
| Transistor run, worst phase error (ps) | 198.5 | 199.8 |
| Power in lock, transistor run (mW) | 7.78 | 6.86 |
| CPU (s) | 389.6 | 352.0 |

Every row of the loop bench holds at both corners. The model agreement at tt went from 5.6% on
the previous schematic to 17.7% (limit 20). The preset's Kv is the slope of the bench's
five-point tuning curve, which has a knee at 1.0 V, and the preset moved from 1.003 V (91.1 MHz/V,
the segment above) to 0.981 V (128.4 MHz/V, the segment below) because the ring now runs 0.4%
faster at a given code and vctrl. The ring's own Kv did not change: in a scratch transient at tt
with code 26 held and vctrl stepped from 0.93 to 1.05 V in 30 mV steps, the previous and the new
schematic read 117.1, 111.2, 106.1, 104.2 and 118.6, 110.8, 106.7, 105.0 MHz/V. A finer preset
curve would make the figure steadier. The bench times are where they were before the change (the
model bench took 561 s at tt on the previous schematic and 579 s now, the osc bench 465 s at
ss_hot on attempt 3 and 467 s now).

## Still open

- The code step ratio is 1.49 at tt (1.55 on the third cut as first committed) and 1.98 at ss_hot
  with the damped replica loop (2.35 before). The steps at ss_hot scattered by about 2 MHz
  and the step into each multiple of 16 read low, so the replica's amplifier had not settled the
  carry's glitch 6 ns after the step there. A scratch run at tt held at codes 31, 32 and 33 gave
  steps of 18.5 and 18.0 MHz, where the osc bench had read 23.6 and 13.6 with a 4 ns wait. A faster
  replica loop, or a longer wait at the price of bench time, is the next step.
- The osc bench takes 465 to 534 s of CPU a corner against about 300, with five periods a code.
- At the ss corner the band edges move by 13 to 21% from -40 to 125 C (ss_cold against ss_hot
  above), which points at more than the plan's +-8% at a fixed code and vctrl. That spread was
  not run at a fixed code. With the unit current cancelling from tail over swing, only a resistor
  or a sink whose current falls with temperature against the units would flatten it.
- The replica then grew to twelve times an inverter (design note "ring_core: replica noise"),
  which takes the jitter to 10.83, 11.65 and 9.16 ps at tt, ss_hot and ff_cold in the model bench
  and the power to 12.35 mW at tt. The stretch row of 9 ps needs the cell to scale.
- pll_ctrl now drives filt_fast, from bias enable to the hand-over (pll_ctrl document).
- The range of the extracted layout is not known yet; the ring is drawn for rows of unit devices
  (0.5/3 um for the cells, 0.5/3.75 um for the replica) with the MIM capacitor above them.
