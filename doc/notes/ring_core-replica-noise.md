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

The replica unit keeps the cell unit's width (0.5 um) and W/L, so the coarse tails stay at the
cell unit's overdrive on vtail. Its total gate area stays at nine times one cell's tails (2025
um² at 2 and 8 times the scale, 2109 um² at 12, 2032 um² at 16), so the filtered line's
capacitance and corner do not move, as "lithe-strobe architecture", section "Tails and noise", and design review T1 ask.
Only the swing reference is filtered, and vbp still follows ifine at loop rates.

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
| a7 | replica x8, amplifier pair 32/3 | 25.73 | 14.78 | 12.89 | 16.58 | -84.2 | 179 |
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

The blank groups are runs whose split missed by more than 2%, where the model prints none.

In v1 the replica's load gave 7.0% of the ring's weighted noise at 1 MHz (20.4% in the base run),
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

The peak is the replica loop's second crossing, through the replica's output pole and the mirror
pole. Two halves of R6 in parallel (mult=2) left every figure of v1 unchanged to the last digit,
so that resistor is not in the path, or its mult was not taken. Neither was looked into further.
The amplifier's pair can grow only once its loop is compensated for the larger gate, which was
not tried.

## Results

The split by source below is not printed by the benches on this tree (see "Split by source").
The figures were made from each run's own files with the bench's procedure and R6 placed in the
replica group.

### Model bench

One `signoff sim signoff/pll.toml model --corner CORNER` at each corner shown, on the schematic.
The third cut's columns are from the third-cut note (commit b3d338d). Its split by source at tt,
8.06 ps for the replica, 6.82 ps for the switching group and 6.41 ps for the cell tails, was made
on the schematic before the damped replica loop.

| Figure | tt, third cut | ss_hot, third cut | tt, attempt 7 | ss_hot, attempt 7 | tt, attempt 8 | ss_hot, attempt 8 | ff_cold, attempt 8 |
|---|---|---|---|---|---|---|---|
| Jitter estimate (ps rms) | 12.85 | 14.14 | 10.99 | 12.11 | 10.71 | 11.44 | 9.19 |
| Ring (ps) | 12.72 | 14.07 | 10.87 | 12.02 | 10.59 | 11.34 | 9.02 |
| V2I, pump, filter and reference (ps) | 1.58, 0.72, 0.41, 0.24 | 1.05, 0.90, 0.41, 0.22 | 1.33, 0.72, 0.40, 0.24 | 1.06, 0.89, 0.40, 0.21 | 1.35, 0.71, 0.40, 0.24 | 1.17, 0.89, 0.40, 0.21 | 1.58, 0.60, 0.37, 0.27 |
| Swing reference and replica (ps) | | | 5.69 | 5.56 | 4.74 | 4.53 | 4.01 |
| Cell tails (ps) | | | 6.41 | 6.79 | 6.38 | 6.71 | 5.42 |
| Switching pairs, loads, cross pairs and latch (ps) | | | 6.85 | 8.28 | 6.92 | 7.92 | 5.80 |
| Fine line's diode (ps) | | | 1.11 | 0.94 | 1.13 | 0.98 | 1.20 |
| Bias line and copies, filter resistors (ps) | | | 0.23, 0.003 | 0.30, 0.003 | 0.23, 0.003 | 0.29, 0.003 | 0.15, 0.002 |
| scl2cmos and the rest (ps) | | | 0.21 | 0.20 | 0.13 | 0.16 | 0.08 |
| Split error (%) | | | 1.45 | 0.66 | 0.09 | 0.31 | -0.43 |
| Free ring's white level at 1 MHz (dBc/Hz) | | | -92.06 | -90.92 | -92.77 | -91.94 | -93.83 |
| Code and vctrl (V) | 26, 1.038 | 37, 0.907 | 27, 0.967 | 37, 0.919 | 27, 0.973 | 37, 0.974 | 19, 1.034 |
| Ring fit error (%) | 0.07 | 0.25 | 0.09 | 0.11 | 0.05 | 0.05 | 0.07 |
| Least phase margin (deg) | 62.1 | 63.5 | 62.1 | 63.4 | 62.1 | 63.4 | 60.5 |
| Closed-loop bandwidth, least and greatest (MHz) | 1.81, 2.61 | 1.34, 1.96 | 1.80, 2.61 | 1.29, 1.96 | 1.79, 2.61 | 1.29, 1.95 | 2.28, 3.33 |
| Drift run time error (ns) | 0.90 | 1.01 | 0.89 | 0.98 | 0.88 | 0.97 | 0.93 |
| Cold start (us) | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 |
| CPU (s) | 579 | 545 | 752 | 776 | 760 | 725 | 672 |

Attempt 7 is commit ad9c7b6 and attempt 8 commit 6e77625. Every other row of the model bench
held in each run, and the drift runs had no slip and no lock flag. The stretched jitter row (at
most 9 ps) is still missed at every corner.

The ring fit error at ss_hot fell from 0.25% to 0.05%, so the replica settles a large code step
at least as well as before. The least bandwidth at ss_hot fell by 4% (1.34 to 1.29 MHz), and at
tt it moved by less than 1%, so the ring's gain at the loop's operating point moved by a few
percent at most and pll_icp was not refitted. The osc bench was not run, so the fine span and
Kv are not known on either attempt.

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
to 236.3 MHz in the fast band). The replica's tails now differ from the cells' in length and Vds, which is the likely cause,
but it was not looked into.

### Tail line and power

One `signoff sim signoff/pll.toml ring_core_line` at tt and at ss_hot, and one `signoff sim
signoff/pll.toml loop --corner tt`, both on the schematic of attempt 8:

| Figure | tt | ss_hot |
|---|---|---|
| Line settled after filt_fast (us) | 0.64 | 0.84 |
| Step when filt_fast opens (LSB) | -0.004 | 0.014 |
| Lasting shift and peak at a code step (LSB) | 0.008, 0.49 | 0.010, 0.21 |

| Figure | Third cut | Attempt 8 |
|---|---|---|
| Power in lock (mW) | 7.78 | 14.19 |
| Preset code, vctrl (V), Kv (MHz/V) | 26, 0.981, 128.4 | 27, 0.929, 133.5 |
| Lock time, settling run (us) | 0.737 | 0.657 |
| Static phase error, settling run (ps) | 31.2 | 23.6 |
| Model agreement (%) | 17.7 | 6.1 |
| Transistor run, worst phase error (ps) | 198.5 | 193.6 |
| CPU (s) | 389.6 | 475.4 |

Every row of the loop bench holds. The replica at sixteen times an inverter draws about 3.5 mA
more than at twice, because an inverter carries about 250 uA at the lock code, and the IP now
draws 14.19 mW against the 15 mW left below the 16 mW row for the corrector. The line settles
well inside the sequencer's wait at both corners, since the replica's tail area did not change.
Attempt 7 was not run through the loop bench. By the same current it would draw about 10.5 mW.

## Split by source

The noise and model benches print the groups as nan on this tree. R6, the resistor in series with
the vbp capacitor, is in no group of the split, so `noise::ring_shares` stops with "group_of: no
group places the generator xring.xr6.x0.rbody" and the noise bench exits 1. R6 belongs with the
replica. The total and every other figure are not affected.

## Still open

STILL_OPEN
