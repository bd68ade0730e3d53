# ring_core: noise of the replica and its amplifier

Every source inside the replica moves vbp, and vbp sets the load of every inverter in the ring, so
the replica's noise is common to all four cells. On the third cut it was the largest source of the
jitter estimate (8.06 ps of 12.45 ps at tt in the model bench). Within the replica the load came
first, then the 32-unit code tail and the amplifier pair. We scaled the replica's half-cell, with
its tails and switches, so that the swing is unchanged while its own noise falls as a share of its
current. The committed schematic (attempt 9) has the replica at twelve times an inverter. The
amplifier pair was kept as it was, because a larger pair peaks the replica loop (see below).

## Design

| Device | Third cut | Attempt 7 | Attempt 8 | Attempt 9 |
|---|---|---|---|---|
| Replica scale, in inverters | 2 | 8 | 16 | 12 |
| Load M50, pfet_01v8 | 32/0.15 | 128/0.15 | 256/0.15 | 192/0.15 |
| Held input M51, nfet_01v8_lvt | 24/0.15 | 96/0.15 | 192/0.15 | 144/0.15 |
| Coarse tail unit (M52, M54 to M59) | 0.5/9, mult 6 | 0.5/4.5, mult 12 | 0.5/3.19, mult 17 | 0.5/3.75, mult 15 |
| Fine tail M53, 1/2 | mult 2 | mult 8 | mult 16 | mult 12 |
| Steering and dummy switches M60 to M71 | twice the cells' | eight times the cells' | eight times the cells' | eight times the cells' |
| Amplifier pair M72, M73 | 16/1.5 | 16/1.5 | 16/1.5 | 16/1.5 |
| Commit | b2b13ae | ad9c7b6 | 6e77625 | 8d861b7 |

The replica unit keeps the cell unit's width (0.5 um), and its W/L is the cell unit's times the
scale (to within 0.1% at 16), so the coarse tails stay at the cell unit's overdrive on vtail.
Their total gate area stays at nine times one cell's tails (2025 um² at 2 and 8 times the scale,
2109 um² at 12, 2032 um² at 16), so the filtered line's capacitance and corner do not move, as
"lithe-strobe architecture", section "Tails and noise", and design review T1 ask. Only the swing
reference is filtered, and vbp still follows ifine at loop rates.

At 12 and 16 times the scale the steering switches stay at eight times the cells' widths, so the
code drivers carry no more load than at attempt 7. The replica's switches then drop 1.5 and 2
times the cells' voltage (up to about 30 mV at the top bit).

## Screening in the noise bench

Each row is one `signoff sim signoff/pll.toml noise --corner tt` on the schematic, with the plan's
parameter file (code 32 at 0.953 V, 90 uA of pump current). Figures are in ps rms from 10 kHz to
25 MHz. The white level is the bench's mean of the frozen ring's density at and above 300 MHz.

| Run | Change from the third cut | Jitter | Replica | Tails | Switching | White at 1 MHz (dBc/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|
| base | none (commit b2b13ae) | 16.08 | 10.40 | 8.31 | 8.90 | -89.8 | 192 |
| a7 | replica x8, amplifier pair 32/3 (first netlist of attempt 7) | 25.73 | 14.78 | 12.89 | 16.58 | -84.2 | 179 |
| v2 | amplifier pair 32/3 alone | 16.95 | 10.63 | 8.58 | 10.11 | -88.3 | 201 |
| v3 | replica x8, amplifier pair 32/1.5 | 14.06 | | | | -90.2 | 206 |
| w1 | replica x8, amplifier pair 24/2.25 | 14.62 | | | | -89.6 | 262 |
| v1 | replica x8 (attempt 7) | 13.77 | 7.15 | 8.14 | 8.50 | -91.8 | 195 |
| m1 | v1 with the mirror at 8/0.5 | 13.75 | | | | -91.5 | 259 |
| w2 | replica x16 on 0.5/3 units, amplifier pair 32/3 | 18.77 | 10.10 | 9.86 | 12.40 | -87.0 | 225 |
| w3 | replica x16 on 0.5/3 units, amplifier pair 24/2.25 | 13.36 | | | | -91.1 | 273 |
| p | replica x16 on 0.5/3 units | 13.40 | 6.12 | 8.13 | 8.53 | -92.5 | 244 |
| a8 | replica x16 on 0.5/3.19 units (attempt 8) | 13.37 | 6.09 | 8.08 | 8.53 | -92.5 | 262 |
| s1 | replica x12 on 0.5/3.75 units (attempt 9) | 13.40 | 6.39 | 8.11 | 8.42 | -92.3 | 190 |
| s2 | v1 with the amplifier pair at 24/2.25 and the mirror at 8/0.5 | 18.93 | | | | -86.9 | 202 |
| x1 | v1 with R6 as two squares in parallel (mult=2) | 13.77 | 7.15 | 8.14 | 8.50 | -91.8 | 230 |

The groups come from the split redone with R6 in the replica group (see "Results"). The blank
ones are runs whose split missed by more than 2%, where the model prints none.

Shares of single devices are the mean over the 16 frozen phases of each device's share in the
bench's .noise summaries at 1 MHz, with the four cells' devices added together. In v1 the
replica's load gave 7.0% of the ring's weighted noise at 1 MHz (20.4% in the base run),
its 32-unit code tail 3.8% (7.7%) and the amplifier pair 11.2% (8.2%). The cells' second-inverter
loads (32%) and 32-unit code tail (22%) now lead.

## The replica loop peaks near 500 MHz

A larger amplifier pair made the estimate worse in every run, although the frozen ring's noise at
1 MHz fell. The frozen ring's density has a peak between 300 MHz and 1 GHz, and the bench reads its
white level as the mean over that range. In the base run the peak is twice the flat level near 630
MHz. With the pair at 32/3 the peak was 28 times the flat level at 500 MHz (run a7), and the white
level rose by 5.6 dB. The peak follows the capacitance on the replica's output and on the
amplifier's mirror node:

- A larger pair lowered the peak's frequency and raised it (v2, w1, v3, a7, w2).
- A larger replica with the same pair raised its frequency and lowered it (v1, p).
- A mirror of half the length (m1) moved it above 1 GHz, but moved the ring by 1% and gave
  nothing. With the larger pair as well (s2) it peaked 14 times the flat level at 800 MHz.

The peak is most likely the replica loop's second crossing, through the replica's output pole and the mirror
pole. Two halves of R6 in parallel (mult=2) left every figure of v1 unchanged to the last digit,
so that resistor is not in the path, or its mult was not taken. Neither was looked into further.
The amplifier's pair can grow only once its loop is compensated for the larger gate, which was
not tried.

## Results

The split by source below is not printed by the benches on this tree (see "Split by source").
The groups were taken from each run's own files with the bench's `noise::ring_shares` and
`python -m model.noise figures`, run by hand outside the tree with R6 added to the replica group.
Their jitter and every other figure are the bench's own.

### Model bench

One `signoff sim signoff/pll.toml model --corner CORNER` for each row, on the schematic. The third
cut's rows are from the third-cut note (commit b3d338d), whose split by source at tt (8.06 ps for
the replica, 6.82 ps for the switching group, 6.41 ps for the cell tails) was made on the
schematic before the damped replica loop. Figures are in ps rms.

| Run | Jitter | Ring | Replica | Cell tails | Switching group | Fine diode | V2I | Pump | White at 1 MHz (dBc/Hz) | Split error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| Third cut, tt | 12.85 | 12.72 | | | | | 1.58 | 0.72 | | |
| Third cut, ss_hot | 14.14 | 14.07 | | | | | 1.05 | 0.90 | | |
| Attempt 7, tt | 10.99 | 10.87 | 5.69 | 6.41 | 6.85 | 1.11 | 1.33 | 0.72 | -92.06 | 1.45 |
| Attempt 7, ss_hot | 12.11 | 12.02 | 5.56 | 6.79 | 8.28 | 0.94 | 1.06 | 0.89 | -90.92 | 0.66 |
| Attempt 8, tt | 10.71 | 10.59 | 4.74 | 6.38 | 6.92 | 1.13 | 1.35 | 0.71 | -92.77 | 0.09 |
| Attempt 8, ss_hot | 11.44 | 11.34 | 4.53 | 6.71 | 7.92 | 0.98 | 1.17 | 0.89 | -91.94 | 0.31 |
| Attempt 8, ff_cold | 9.19 | 9.02 | 4.01 | 5.42 | 5.80 | 1.20 | 1.58 | 0.60 | -93.83 | -0.43 |
| Attempt 9, tt | 10.78 | 10.66 | 5.07 | 6.37 | 6.88 | 1.13 | 1.38 | 0.72 | -92.52 | 0.65 |
| Attempt 9, ss_hot | 11.64 | 11.55 | 4.85 | 6.79 | 8.01 | 0.93 | 1.05 | 0.89 | -91.56 | 0.50 |
| Attempt 9, ff_cold | 9.20 | 9.02 | 4.14 | 5.39 | 5.76 | 1.22 | 1.64 | 0.61 | -93.74 | -0.36 |

The bias line and its copies gave 0.15 to 0.30 ps, the filter resistors 0.003 ps and scl2cmos with
the rest at most 0.21 ps in every run. The loop filter and the reference gave 0.37 to 0.41 ps and
0.21 to 0.27 ps.

| Run | Code, vctrl (V) | Ring fit error (%) | Least phase margin (deg) | Bandwidth, least and greatest (MHz) | Drift time error (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| Third cut, tt | 26, 1.038 | 0.07 | 62.1 | 1.81, 2.61 | 0.90 | 579 |
| Third cut, ss_hot | 37, 0.907 | 0.25 | 63.5 | 1.34, 1.96 | 1.01 | 545 |
| Attempt 7, tt | 27, 0.967 | 0.09 | 62.1 | 1.80, 2.61 | 0.89 | 752 |
| Attempt 7, ss_hot | 37, 0.919 | 0.11 | 63.4 | 1.29, 1.96 | 0.98 | 776 |
| Attempt 8, tt | 27, 0.973 | 0.05 | 62.1 | 1.79, 2.61 | 0.88 | 760 |
| Attempt 8, ss_hot | 37, 0.974 | 0.05 | 63.4 | 1.29, 1.95 | 0.97 | 725 |
| Attempt 8, ff_cold | 19, 1.034 | 0.07 | 60.5 | 2.28, 3.33 | 0.93 | 672 |
| Attempt 9, tt | 27, 0.982 | 0.08 | 62.1 | 1.80, 2.61 | 0.88 | 607 |
| Attempt 9, ss_hot | 37, 0.916 | 0.03 | 63.4 | 1.29, 1.96 | 0.98 | 596 |
| Attempt 9, ff_cold | 19, 1.062 | 0.05 | 60.5 | 2.28, 3.33 | 0.93 | 601 |

Every other row of the model bench held in each run. The drift runs had no slip and no lock flag,
and the cold start took 6.96 us in each. The stretched jitter row (at most 9 ps) is still missed
at every corner. Attempt 9 reads 0.07 ps more than attempt 8 at tt and 0.20 ps more at ss_hot,
for 1.8 mW less.

The ring fit error at ss_hot fell from 0.25% to 0.03%, so the replica settles a large code step
at least as well as before. The least bandwidth at ss_hot fell by 4% (1.34 to 1.29 MHz), and at
tt it moved by less than 1%, so the ring's gain at the loop's operating point moved by a few
percent at most and pll_icp was not refitted. One `signoff sim signoff/pll.toml osc --corner tt`
on attempt 9 (494.8 s of CPU) agrees:

| Figure | Third cut, committed | Attempt 9 |
|---|---|---|
| Fast band, code 0 at vlo and code 63 at vhi (MHz) | 262.8, 1431.0 | 262.3, 1409.5 |
| Slow band, code 0 at vlo and code 63 at vhi (MHz) | 202.6, 1146.2 | 202.2, 1130.1 |
| Least fine span (code steps) | 2.66 | 2.87 |
| Code step ratio, worse band | 1.55 | 1.46 |
| Kv, least and greatest (MHz/V) | 85.1, 110.9 | 84.8, 111.1 |

The third cut's column is its one osc run at tt on the committed schematic, before the damped
replica loop.

### Ring bench

One `signoff sim signoff/ring_core.toml ring --corner CORNER` at each corner, on the schematic.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band edge margin, third cut (%) | 49.1 | 42.7 | 36.3 | 52.9 | 45.0 |
| Band edge margin, attempt 7 (%) | 49.5 | 43.1 | 37.3 | 54.3 | 44.7 |
| Band edge margin, attempt 8 (%) | 49.3 | 42.6 | 37.1 | 54.5 | 44.2 |
| Band edge margin, attempt 9 (%) | 49.4 | 43.2 | 37.4 | 54.4 | 44.5 |
| Slow band, code 0 and 63, attempt 9 (MHz) | 202.2, 1129.0 | 156.4, 921.4 | 250.6, 1383.4 | 182.3, 1040.6 | 222.1, 1209.1 |
| Fast band, code 0 and 63, attempt 9 (MHz) | 262.3, 1407.6 | 217.2, 1145.9 | 317.2, 1725.7 | 236.3, 1301.4 | 290.1, 1505.1 |
| CPU, attempts 7, 8 and 9 (s) | 37.0, 46.3, 36.0 | 43.2, 30.5, 27.7 | 36.6, 33.7, 29.4 | 37.9, 34.8, 30.7 | 36.6, 40.4, 32.0 |

Every band edge holds at the five corners in each attempt. The top of each band fell by up to 3%
at tt, ss_hot and ff_cold and by up to 6% at ss_cold (1376.0 to 1294.9 MHz in the fast band in
attempt 8, 1301.4 MHz in attempt 9). Code 0 moved by less than 2%, but by 3.7% at ss_cold (245.3
to 236.3 MHz in the fast band). The replica's tails now differ from the cells' in length and
Vds, which is the likely cause, but it was not looked into.

### Tail line and power

One `signoff sim signoff/pll.toml ring_core_line` at tt and at ss_hot on attempts 8 and 9:

| Figure | Attempt 8, tt | Attempt 8, ss_hot | Attempt 9, tt | Attempt 9, ss_hot |
|---|---|---|---|---|
| Line settled after filt_fast (us) | 0.64 | 0.84 | 0.65 | 0.86 |
| Step when filt_fast opens (LSB) | -0.004 | 0.014 | -0.006 | 0.013 |
| Lasting shift and peak at a code step (LSB) | 0.008, 0.49 | 0.010, 0.21 | 0.007, 0.46 | 0.009, 0.19 |

One `signoff sim signoff/pll.toml loop --corner tt` on each:

| Figure | Third cut | Attempt 8 | Attempt 9 |
|---|---|---|---|
| Power in lock (mW) | 7.78 | 14.19 | 12.35 |
| Preset code, vctrl (V), Kv (MHz/V) | 26, 0.981, 128.4 | 27, 0.929, 133.5 | 27, 0.935, 131.7 |
| Lock time, settling run (us) | 0.737 | 0.657 | 0.657 |
| Static phase error, settling run (ps) | 31.2 | 23.6 | 24.4 |
| Model agreement (%) | 17.7 | 6.1 | 3.6 |
| Transistor run, worst phase error (ps) | 198.5 | 193.6 | 194.6 |
| CPU (s) | 389.6 | 475.4 | 474.8 |

Every row of the loop bench holds. An inverter carries about 250 uA at the lock code, so each
further inverter's worth of replica costs about 0.45 mW. The IP draws 12.35 mW with the replica at
twelve times an inverter, against the 15 mW left below the 16 mW row for the corrector. Attempt 7
was not run through the loop bench (about 10.5 mW by the same count). The line settles well inside
the sequencer's wait at both corners, since the replica's tail area did not change.

## Split by source

The noise and model benches print the groups as nan on this tree. R6, the resistor in series with
the vbp capacitor, is in no group of the split, so `noise::ring_shares` stops with "group_of: no
group places the generator xring.xr6.x0.rbody" and the noise bench exits 1. R6 belongs with the
replica. The total and every other figure are not affected.

## Still open

- The stretched jitter row (at most 9 ps) is missed at every corner. The replica now gives 4.8 to
  5.1 ps, and the cells' own devices lead: the second inverter's loads and its 32-unit code tail
  gave 34% and 23% of the ring's weighted noise at 1 MHz in the noise bench of attempt 8. The cell
  itself must scale for more.
- The amplifier pair is the largest part of what is left in the replica (about 12% of the ring's
  weighted noise at 1 MHz at tt). A larger pair peaks the replica loop between 300 MHz and 1 GHz,
  which the estimate takes as white noise. The amplifier's compensation must change before the
  pair can grow.
- The noise and model benches need R6 (`xring.xr6`) in the replica group of the split by source.
- The osc bench was run at tt only, on attempt 9, and the pump bench not at all. ss_cold and
  ff_hot were run in the ring bench only.
- The top of each band fell by up to 6% at ss_cold, and its cause was not found.
