# Block and loop benches at the crossings

CI judges the blocks at tt, ss_hot and ff_cold only. The specification's ranges also allow six
crossings, and we ran every block bench of pfd, cp, lpf, wincomp, div2, div23, divider,
scl2cmos and outbuf once at each of them, outside CI. The pump bench and the model bench, which
give the reference spur and every row of the loop model, were later run the same way at every
crossing. Once the ring's second cut was final, the block benches of ring_core, bias and v2i and
the loop bench followed at every crossing, and the osc bench at the four passive crossings (it
had already been run at ss_cold and ff_hot, in the ring core's constant-swing note).

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.71 V | 125 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| ff_cold_rc_high | ff | 1.89 V | -40 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_hot_rc_low | ss | 1.71 V | 125 C | low |

ss_cold and ff_hot take the passives of the ring core's own corners of the same names. The four
passive crossings keep the supply and temperature of the CI corner whose transistors they share
and turn the resistors and capacitors the other way.

## How the run is made

`make crossings` runs `scripts/crossings.tcl`. For each block it takes the deck that
`signoff sim signoff/pll.toml NAME --corner tt` writes (run.sp and cells.spice) and writes a copy
under `build/crossings/NAME/CORNER/` in which the process's parameters_fet and corners files,
the parameters_res, parameters_cap and rescap files, `.temp` and every `.param vdd` are those of
the crossing. Any other line that names the typical corner stops the run. ngspice then runs the
copy single-threaded, and the script prints each bench's figures by corner and writes
`build/crossings/figures.csv`. `make crossings ONLY="cp ff_hot"` narrows it to some blocks or
corners, and its CSV then holds those alone.

The osc, loop, pump and model benches are command benches and have no deck of their own to copy. For them
the script takes the header.spice and cells.spice that `signoff sim signoff/pll.toml NAME --corner
tt` leaves and writes the header with the crossing's model files, `.temp` and `.param vdd`. Each
of those lines must be found exactly once, and any other line that names the typical corner,
temperature or supply in any form stops the run. The bench's command from signoff/pll.toml then
runs in the project's root with its folder under `build/crossings/NAME/CORNER/` and the SIGNOFF_*
variables of the crossing, as signoff sets them, and with signoff's own ngspice start-up file. The
benches read the corner's name only for deck titles and the parameter file's label. A run fails
when the bench exits non-zero, prints no figures or a nan, or leaves no deck that includes the
crossing's header and cells. `make crossings ONLY="pump model" JOBS=3` runs three at a time.

The same substitution also reruns ss_hot and ff_cold, so that every column below comes from one
kind of run. At ss_hot it gave the same figures as `signoff sim` for outbuf and wincomp, and its
pfd pulse widths and wincomp power agree with the earlier notes on those blocks.

## Results

Every figure is from the schematic (xschem netlists with junction areas and estimated wire
loads), from one run of `make crossings` with the script as first committed. The tt column is
signoff's own run of the typical deck.

| Block | Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | tt_rc_high | ff_cold_rc_high | tt_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| pfd | up width at zero offset (ps) | 302 | 382 | 247 | 394 | 282 | 302 | 247 | 302 | 382 |
| pfd | dn width at zero offset (ps) | 312 | 404 | 254 | 403 | 293 | 312 | 254 | 312 | 404 |
| pfd | reset pulse (ps) | 354 | 471 | 280 | 446 | 342 | 354 | 280 | 354 | 471 |
| pfd | up skew (ps) | 0.5 | 7.5 | -4.2 | 2.5 | 3.0 | 0.5 | -4.2 | 0.5 | 7.5 |
| pfd | dn skew (ps) | -4.5 | -11.6 | -2.1 | 4.9 | -9.1 | -4.5 | -2.1 | -4.5 | -11.6 |
| cp | current drift over 0.45 to 1.35 V, icp = 14 (%) | 1.07 | 1.02 | 1.29 | 1.07 | 1.69 | 1.07 | 1.29 | 1.07 | 1.02 |
| cp | up-down mismatch, icp = 14 (%) | 1.54 | 1.60 | 1.67 | 2.39 | 1.92 | 1.54 | 1.67 | 1.54 | 1.60 |
| cp | current drift, icp = 1 (%) | 1.07 | 0.99 | 1.29 | 1.04 | 1.04 | 1.07 | 1.29 | 1.07 | 0.99 |
| cp | up-down mismatch, icp = 1 (%) | 1.54 | 1.27 | 1.90 | 2.17 | **3.91** | 1.54 | 1.90 | 1.54 | 1.27 |
| cp | static phase error in lock (ps) | 19.3 | 41.1 | 1.4 | 37.7 | 50.7 | 19.3 | 1.2 | 19.4 | 41.3 |
| lpf | hold settling from 0 V (ns) | 344 | 475 | 248 | 469 | 276 | 433 | 410 | 264 | 294 |
| lpf | leakage at 1.35 V (nA) | 0.005 | 0.322 | 0.005 | 0.006 | 4.764 | 0.005 | 0.005 | 0.005 | 0.322 |
| lpf | R (kohm) | 16.01 | 19.12 | 13.37 | 17.56 | 14.54 | 18.21 | 17.84 | 13.65 | 14.32 |
| lpf | C1 (pF) | 30.04 | 33.74 | 26.56 | 33.70 | 26.60 | 33.70 | 33.69 | 26.57 | 26.61 |
| lpf | C2 (pF) | 1.214 | 1.366 | 1.080 | 1.356 | 1.090 | 1.357 | 1.358 | 1.079 | 1.088 |
| lpf | zero (kHz) | 331 | 247 | 448 | 269 | 411 | 259 | 265 | 439 | 418 |
| lpf | second pole (MHz) | 8.55 | 6.17 | 11.54 | 6.97 | 10.12 | 6.72 | 6.87 | 11.30 | 10.28 |
| wincomp | vlo (V) | 0.737 | 0.701 | 0.773 | 0.700 | 0.701 | 0.737 | 0.773 | 0.736 | 0.701 |
| wincomp | vhi (V) | 1.263 | 1.200 | 1.327 | 1.200 | 1.200 | 1.263 | 1.326 | 1.263 | 1.200 |
| wincomp | lo hysteresis (mV) | 22.9 | 21.7 | 24.1 | 21.7 | 21.7 | 22.9 | 24.1 | 23.1 | 21.8 |
| wincomp | hi hysteresis (mV) | 22.4 | 21.7 | 23.9 | 21.7 | 20.9 | 22.6 | 24.4 | 23.1 | 21.6 |
| wincomp | lo offset (mV) | -0.81 | -0.79 | -0.83 | -0.65 | -0.81 | -0.87 | -0.88 | -0.89 | -0.77 |
| wincomp | hi offset (mV) | 0.58 | 0.90 | 0.89 | 0.96 | 0.15 | 0.73 | 1.58 | 1.16 | 0.70 |
| div2 | frequency the bench takes as the top (GHz) | 1.45 | 1.1 | 1.85 | 1.1 | 1.1 | 1.45 | 1.85 | 1.45 | 1.1 |
| div2 | highest frequency that divides (GHz) | 5 | 4 | 5 | 3.6 | 5 | 5 | 5 | 5 | 4 |
| div23 | frequency the bench takes as the top (GHz) | 0.725 | 0.55 | 0.9 | 0.55 | 0.55 | 0.725 | 0.9 | 0.725 | 0.55 |
| div23 | highest frequency that divides by 2 and 3 (GHz) | 1.8 | 1.3 | 2.1 | 1.1 | 2.1 | 1.8 | 2.1 | 1.8 | 1.3 |
| divider | highest div2 input at P = 7 (GHz) | 3 | 1.65 | 3 | 1.65 | 2.4 | 3 | 3 | 3 | 1.65 |
| divider | fb_clk delay after the input edge, P = 8 (ps) | 540 | 721 | 422 | 737 | 509 | 540 | 422 | 540 | 721 |
| scl2cmos | duty at 800 MHz (%) | 50.88 | 50.92 | 50.23 | **53.06** | 50.01 | 50.88 | 50.23 | 50.88 | 50.92 |
| scl2cmos | duty at 1.4 GHz (%) | 51.28 | 51.39 | 50.03 | **55.18** | 49.70 | 51.28 | 50.03 | 51.28 | 51.39 |
| scl2cmos | least duty over the input window (%) | 49.39 | 49.78 | 47.62 | 52.34 | **46.61** | 49.39 | 47.62 | 49.39 | 49.78 |
| scl2cmos | largest duty over the input window (%) | 51.83 | 51.84 | 51.09 | **55.57** | 50.92 | 51.83 | 51.09 | 51.83 | 51.84 |
| outbuf | duty distortion (%) | 0.34 | -0.38 | 0.75 | -0.04 | 0.65 | 0.34 | 0.75 | 0.34 | -0.38 |
| outbuf | rise, 10 to 90% (ps) | 65.4 | 79.1 | 54.9 | 78.7 | 65.6 | 65.4 | 54.9 | 65.4 | 79.1 |
| outbuf | fall, 90 to 10% (ps) | 63.7 | 86.8 | 49.9 | 67.2 | 69.2 | 63.7 | 49.9 | 63.7 | 86.8 |

At every corner in the table the PFD held up and dn below 1 mV with en low, div2 divided by 2
with a latency of one cycle, div23 by 2 and 3 with a latency of two, and the divider gave
N = 8, 10, 12, 14 and 16 with latencies of N - 1 input cycles at 800 MHz.

## What holds

- The passive crossings move only lpf and wincomp. The other benches read the same figures as at
  the CI corner with the same transistors, because their blocks hold no kit resistor or
  capacitor and the cp bench's filter is made of plain elements.
- The filter's R, C1 and C2 move together with the kit's corners (R 13.4 to 19.1 kohm, C1 26.6 to
  33.7 pF). The zero stays between 247 and 448 kHz and the second pole between 6.2 and 11.5 MHz,
  which is the span of the CI corners. Hold settling from 0 V is longest at ss_hot (475 ns),
  and no crossing is slower.
- The window thresholds are ratios of VDD and do not move with temperature or passives (0.409 and
  0.702 of VDD within 0.3%). At 1.71 V they are 0.700 and 1.200 V, as planned. Hysteresis stays
  between 20.9 and 24.4 mV and the offset within 1.6 mV.
- The PFD's pulses at zero offset (247 to 404 ps) and its reset pulse (280 to 471 ps) stay within
  the CI corners' span. ss_cold is close to ss_hot. The edges of each complementary pair agree
  within 12 ps.
- The pump's current moves at most 1.69% over the compliance range (0.45 to 1.35 V), against
  5%. At icp = 14 up and down agree within 2.39% (ss_cold), against 3%. The static phase
  error that the cp bench reads in lock is largest at ff_hot (50.7 ps) and stays under the
  specification's 150 ps.
- The divider chain works to 1.65 GHz at the input of div2 at ss_cold, as at ss_hot, and to
  2.4 GHz at ff_hot. div2 alone works to 3.6 GHz at ss_cold. The chain covers 1.2 times the
  ring's highest frequency as long as that stays below 1.37 GHz at ss_cold and 2.0 GHz at
  ff_hot. The ring's highest frequency at the crossings is not part of this run.
- outbuf's duty distortion stays within 0.75% and its edges within 87 ps.

## Pump and model benches

Every figure below is from the schematic, from one run of `make crossings ONLY="pump model"
JOBS=3` with the script of the commit that added the command benches. The tt column is signoff's
own run of each bench. The model's rows come from its fits of the blocks at the corner and the
loop model built from them. The jitter row is an estimate from simulated sensitivities and device
noise. Limits are those of the specification's rows, and the pump's ripple, charge and phase error
are not judged by any row.

| Bench | Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | tt_rc_high | ff_cold_rc_high | tt_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pump | reference spur (dBc) | at most -35 | -83.1 | -84.6 | -81.5 | -91.5 | -75.8 | -85.6 | -85.7 | -79.9 | -79.7 |
| pump | vctrl ripple, peak to peak (mV) | none | 7.17 | 6.28 | 8.72 | 7.26 | 15.44 | 5.58 | 5.38 | 8.97 | 9.04 |
| pump | net pump charge a reference cycle (fC) | none | 0.094 | -0.131 | 0.737 | 0.724 | -0.001 | 0.104 | 1.340 | 0.031 | 0.105 |
| pump | phase error in lock (ps) | none | -27.8 | -32.2 | -21.4 | -30.7 | -44.6 | -24.9 | -16.6 | -28.9 | -34.2 |
| pump | preset code, fast band | none | 28 | 41 | 16 | 45 | 22 | 34 | 26 | 22 | 27 |
| pump | Kv at the preset (MHz/V) | none | 81.6 | 57.1 | 116.8 | 76.3 | 81.9 | 72.8 | 93.0 | 93.6 | 80.6 |
| model | least phase margin (deg) | at least 50 | 62.3 | 62.1 | 60.3 | 62.2 | 59.7 | 61.8 | 61.5 | 60.0 | 59.9 |
| model | least bandwidth (MHz) | at least 1 | 1.81 | 1.33 | 2.50 | 1.84 | 1.66 | 1.62 | 1.98 | 1.93 | 1.74 |
| model | greatest bandwidth (MHz) | at most 5 | 2.45 | 2.53 | 3.51 | 2.57 | 2.19 | 2.69 | 2.81 | 2.81 | 2.39 |
| model | jitter, 10 kHz to 25 MHz (ps rms) | at most 12 | **131.8** | **145.5** | **107.0** | **163.4** | **115.2** | **155.8** | **141.3** | **117.8** | **107.5** |
| model | drift, cycle slips | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model | drift, loss-of-lock flags | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| model | drift, time error after a code step (ns) | at most 2.5 | 0.006 | 0.645 | 0.774 | 0.617 | 0.418 | 0.441 | 0.005 | 0.434 | 0.388 |
| model | cold start to lock (us) | at most 20 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 |

The pump bench's phase error is read at its own preset and pump setting. The specification's
static phase error row (150 ps) is judged by the loop bench, which was not run here.

The script's pump runs at ss_cold and ff_hot agree with `signoff sim signoff/pll.toml pump --corner
ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.71`, which are the same two
points, in every printed digit of every figure (for example -91.5082 and -75.7513 dBc). The
substituted header also equals signoff's own header for ff_hot line by line, apart from its title
and the form of `.temp`. The model bench's jitter at ss_hot and ff_cold, 145.5 and 107 ps, is the
figure recorded for those corners in the pending list of the sign-off.

What holds:

- Every row of the pump and model benches except jitter is met at all six crossings.
- The reference spur stays at -75.8 dBc or below, at least 40 dB inside the limit. It is worst at
  ff_hot, where the ripple (15.4 mV peak to peak, about twice that at tt) and the phase error in
  lock (-44.6 ps) are also the largest.
- The least phase margin is 59.7 degrees (ff_hot). The bandwidth stays between 1.33 MHz (ss_hot)
  and 3.51 MHz (ff_cold), both CI corners, so no crossing widens the span. Turning the resistors
  and capacitors moves the least bandwidth by at most 0.52 MHz against the CI corner with the same
  transistors.
- The drift runs hold lock with no slip and no flag at every crossing, with at most 0.62 ns of time
  error after a code step (ss_cold), against 0.77 ns at ff_cold. Where the code never steps (N = 8 at ff_hot, tt_rc_high,
  tt_rc_low and ss_hot_rc_low, and both runs at tt and ff_cold_rc_high) the bench reports the peak
  over the whole ramp instead, which is a few picoseconds.
- Cold start locks at reference cycle 348 (6.96 us) at every corner. The time is set by the
  logic's code search, one trial a bit, which takes the same time wherever it ends.
- The model bench's ring fit gives the fast band's code 63 at the upper window threshold at
  1.00 GHz at ss_cold and 1.39 GHz at ff_hot, inside the 1.37 and 2.0 GHz that the divider chain
  covers there with a margin of 1.2.

## Ring, bias, V2I and loop benches

Every figure below is from the schematic, from one run of `make crossings ONLY="bias ring_core
v2i loop" JOBS=4` with the script of the commit that added these benches to it. The tt column is
signoff's own run of each bench, and ss_hot and ff_cold are rerun through the same substitution.
The loop bench's lock time and static phase error come from its settling run, in which a fitted
oscillator and dividers stand in for ring_core, v2i, scl2cmos and the divider chain, and its
power from the whole top on transistors. The ring_core block bench drives the fine tails from
fixed currents (20 and 70 uA), so its frequencies are not the range rows, which the osc bench
judges at the window thresholds.

| Bench | Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | tt_rc_high | ff_cold_rc_high | tt_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| loop | lock time (us) | at most 1.6 | 0.637 | 0.857 | 0.477 | 0.477 | 0.957 | 0.657 | 0.437 | 0.617 | 0.717 |
| loop | static phase error (ps) | at most 150 | 28.9 | 37.5 | 17.4 | 33.5 | 53.3 | 24.8 | 13.5 | 26.5 | 38.1 |
| loop | power at 800 MHz in lock (mW) | at most 16 | 5.79 | 5.74 | 6.11 | 4.76 | 6.63 | 5.41 | 5.32 | 6.34 | 6.92 |
| loop | model against the settling run (% of the step) | at most 20 | 10.3 | 10.8 | 11.1 | 9.7 | 15.4 | 8.0 | 9.1 | 10.2 | 14.6 |
| loop | model against the ten transistor cycles (% of the step) | none | 16.5 | 22.4 | 11.4 | 27.1 | 25.9 | 14.3 | 12.7 | 13.6 | 21.9 |
| loop | preset code, fast band | none | 28 | 41 | 16 | 45 | 22 | 34 | 26 | 22 | 27 |
| loop | Kv at the preset (MHz/V) | none | 82.1 | 57.9 | 117.1 | 77.0 | 82.3 | 73.1 | 94.0 | 93.7 | 80.6 |
| loop | pump units | none | 8 | 9 | 7 | 9 | 7 | 8 | 8 | 7 | 8 |
| bias | start-up (ns) | none | 164 | 188 | 123 | 193 | 183 | 163 | 131 | 167 | 195 |
| bias | ib_ring (uA) | none | 20.2 | 19.0 | 22.2 | 17.1 | 25.9 | 16.9 | 15.3 | 25.3 | 29.5 |
| bias | pump unit current times filter R (mV) | none | 230.6 | 218.6 | 239.2 | 241.7 | 219.6 | 226.5 | 230.8 | 236.2 | 229.7 |
| bias | ib_ring with the bias disabled (nA) | none | 0.21 | 4.10 | 0.02 | 0.004 | 100.6 | 0.21 | 0.02 | 0.21 | 4.10 |
| bias | power (uW) | none | 245 | 223 | 280 | 191 | 308 | 206 | 194 | 308 | 348 |
| v2i | mean slope (uA/V) | none | 109.6 | 97.3 | 124.5 | 108.7 | 114.2 | 100.8 | 103.5 | 120.3 | 114.3 |
| v2i | least and largest local slope (uA/V) | none | 89.9, 129.6 | 77.3, 133.5 | 70.0, 127.3 | 80.4, 175.4 | 78.2, 122.9 | 86.2, 133.7 | 93.5, 122.6 | 90.6, 127.6 | 76.4, 133.5 |
| ring_core | fast band, code 0, 20 uA fine (MHz) | none | 311.3 | 250.7 | 413.1 | 225.9 | 367.1 | 282.8 | 329.7 | 347.0 | 300.4 |
| ring_core | fast band, code 63, 70 uA fine (MHz) | none | 1233 | 1008 | 1555 | 990 | 1297 | 1143 | 1301 | 1337 | 1143 |
| ring_core | slow band, code 0, 20 uA fine (MHz) | none | 238.5 | 181.0 | 325.2 | 173.6 | 278.0 | 218.8 | 261.5 | 261.9 | 213.6 |
| ring_core | slow band, code 63, 70 uA fine (MHz) | none | 930 | 746 | 1199 | 737 | 986 | 862 | 1013 | 1009 | 855 |
| ring_core | power, fast band, code 44 (mW) | none | 3.89 | 3.53 | 4.52 | 2.89 | 4.13 | 3.89 | 4.50 | 3.90 | 3.54 |

The tt, ss_hot and ff_cold figures of the loop bench are those of the last sign-off run of CI.
The V2I's output rose with its input at every point of every corner.

What holds:

- The loop locks within 0.96 us at every crossing (ff_hot is the slowest) with at most 53.3 ps of
  static phase error (ff_hot), and the model follows the settling run within 15.4% of the step.
  Its power stays below 7 mW everywhere, without the corrector.
- The pump's current tracks the filter resistor. Their product stays within 218.6 to 241.7 mV,
  -5.2% to +4.8% of tt, while the unit current itself runs from 12.2 to 18.1 uA.
- The bias starts within 195 ns at every corner.
- Turning the resistors from low to high with the same transistors slows the ring by 14 to 20%
  in the ring_core bench (fast band, codes 0 and 63), through the swing resistor and ib_ring, and
  the loop takes a higher code (34 at tt_rc_high against 22 at tt_rc_low). The osc bench's range
  rows at these crossings are in the table that follows.

The osc bench at the four passive crossings, from one run of `make crossings ONLY="osc tt_rc_high
ff_cold_rc_high tt_rc_low ss_hot_rc_low" JOBS=4` on the schematic, with signoff's own tt run
beside them:

| Figure | Limit | tt | tt_rc_high | ff_cold_rc_high | tt_rc_low | ss_hot_rc_low |
|---|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | at most 400 | 251.0 | 227.5 | 276.3 | 282.9 | 237.7 |
| Slow band, code 63 at vhi (MHz) | at least 600 | 965.5 | 876.4 | 1027 | 1083 | 939.3 |
| Fast band, code 0 at vlo (MHz) | at most 550 | 331.0 | 300.2 | 353.2 | 372.7 | 332.1 |
| Fast band, code 63 at vhi (MHz) | at least 800 | 1287 | 1171 | 1340 | 1438 | 1264 |
| Least fine span (code steps) | at least 1.5 | 2.56 | 2.49 | 2.86 | 2.44 | 2.11 |
| Code step ratio | none | 1.51 | 1.53 | 1.53 | 1.61 | 1.80 |
| Kv, least and greatest (MHz/V) | none | 60.3, 83.8 | 53.9, 75.2 | 71.1, 95.2 | 68.2, 95.4 | 56.6, 80.1 |

Every range row and the fine span are met at the passive crossings, with the fast band's top at
1171 MHz or above. The code step ratio reaches 1.80 at ss_hot_rc_low, above the 1.68 at ss_hot.

Findings, none of which fails a row:

- At ff_hot the disabled bias still gives 100.6 nA of ib_ring, 25 times ss_hot's 4.1 nA. We
  have not traced the path. No row judges the power-down current.
- At ss_cold the V2I's largest local slope is 175.4 uA/V, against 122.6 to 133.7 uA/V at every
  other corner, so Kv within the window spreads more there (2.2 to 1 against 1.4 to 1 at tt). The
  model bench's least phase margin and bandwidths at ss_cold (62.2 degrees, 1.84 to 2.57 MHz)
  already include it.
- The model's comparison with the ten transistor cycles, which no row judges, reaches 27.1% at
  ss_cold and 25.9% at ff_hot against 16.5% at tt.

## Ring with the temperature fix

The third cut with the temperature fix of its swing reference and bias mirrors (commit deac6ff)
was run at the crossings only in part. The osc bench ran at tt_rc_low and ss_hot_rc_low through
`make crossings ONLY="osc tt_rc_low ss_hot_rc_low"`, and the block benches of bias, ring_core and
v2i at every crossing and at the three CI corners through `make crossings ONLY="bias ring_core
v2i"`, the two side by side.

| Osc bench | tt | tt_rc_low | ss_hot_rc_low |
|---|---|---|---|
| Slow band, code 0 at vlo (MHz) | 201.9 | 249.1 | 258.9 |
| Slow band, code 63 at vhi (MHz) | 1129 | 1360 | 1367 |
| Fast band, code 0 at vlo (MHz) | 261.8 | 323.8 | 355.0 |
| Fast band, code 63 at vhi (MHz) | 1408 | 1677 | 1646 |
| Least fine span (code steps) | 2.62 | 2.80 | 2.24 |
| Code step ratio | 1.55 | 1.61 | 2.01 |
| Kv over the window (MHz/V) | 84.8 to 110.6 | 102.9 to 134.4 | 99.8 to 124.5 |

Every band edge and the fine span hold at both, and the two fast-band tops are the ring-top
table's new rows for tt and ss with low passives (1677.3 and 1645.9 MHz, against 1630.3 and
1500.6 MHz before the fix). The ring bench gave the table's ss_cold and ff_hot rows (1269.5 and
1632.9 MHz), and the osc bench at ff_cold its ff_cold row (1604.0 MHz). The div2 bench then
divided by two at 1.2 times the new top at tt, ss_hot and ff_cold (2.013, 1.975 and 1.925 GHz).

The bias bench starts within 292 ns at every crossing (ss_hot_rc_low the slowest), and its
compliance figure stays within 1.9%. ib_ring runs from 29.2 uA (ff_cold_rc_high) to 63.0 uA
(ss_hot_rc_low) against 40.5 uA at tt. The v2i bench's fine current at 0.95 V lies between 44.1
and 53.3 uA at every corner.

The ring_core block bench, which drives the fine tail from an ideal current of 20, 45 or 70 uA,
reads a negative fine span at the slow band's code 0 at ss_hot (-0.46 steps) and ss_hot_rc_low
(-1.03 steps), because its 20 uA reading there lies above its 70 uA one (208.3 against 202.5 MHz
at ss_hot). Before the fix the same bench read 177.3 and 189.3 MHz there, +0.25 steps (one run at
ss_hot on commit 64d294c). The osc bench, which tunes through the V2I, reads a least fine span of
2.33 steps at ss_hot over every code of both bands. The block bench's windows after each current step are three
periods long, about 15 ns at 200 MHz, and whether the slow band's code 0 had settled in them was
not checked. No row reads this bench.

The loop, pump and model benches were not run at the crossings on this ring.

## Extracted ring core at ss_cold and ff_hot

With the ring core drawn and signoff/pll.toml naming its layout, the osc, loop, pump and model
benches were run once more at ss_cold and ff_hot, the two crossings of the ring core's own
corners, by `make crossings ONLY="osc loop pump model ss_cold ff_hot" JOBS=4` on commit d1bac4a,
outside CI. The typical runs that the script starts from are `signoff sim` runs on the same tree
(fd4c72f for loop, pump and osc, c05ba12 for model, whose benches are the same); the osc bench's
own tt folder had been emptied before the script ran, so its tt column printed no figures and the
script counted that as its one problem; the tt figures below come from the osc run of fd4c72f.
Every crossing run finished with figures.

| Bench | Figure | Limit | tt | ss_cold | ff_hot | Status at the crossings |
|---|---|---|---|---|---|---|
| osc | slow band, code 0 at vlo (MHz) | at most 400 | 189.0 | 168.4 | 231.7 | met |
| osc | slow band, code 63 at vhi (MHz) | at least 600 | 985.6 | 892.1 | 1125.7 | met |
| osc | fast band, code 0 at vlo (MHz) | at most 550 | 241.6 | 214.5 | 304.8 | met |
| osc | fast band, code 63 at vhi (MHz) | at least 800 | 1270.8 | 1149.1 | 1454.3 | met |
| osc | least fine span (code steps) | at least 1.5 | 2.33 | 2.29 | 1.93 | met |
| osc | code step ratio (printed) | | 2.27 | 2.97 | 2.13 | |
| osc | Kv, 400 to 800 MHz (MHz/V) | | 74.7-96.8 | 76.2-101.8 | 77.8-101.6 | |
| loop | lock time (us) | at most 1.6 | 0.277 | 0.217 | 0.237 | met |
| loop | static phase error (ps) | at most 150 | 28.3 | 34.6 | 52.1 | met |
| loop | power (mW) | at most 16 at tt | 14.29 | 11.09 | 17.83 | not judged off tt |
| loop | model against transistors (%) | at most 20 | 23.9 | 39.7 | 10.9 | missed at ss_cold |
| loop | model against the settling run (%) | | 5.1 | 22.5 | 3.1 | |
| loop | preset code, pump units | | 31, 6 | 36, 7 | 23, 6 | |
| pump | reference spur (dBc) | at most -35 | -84.0 | -90.0 | -77.0 | met |
| model | least phase margin (deg) | at least 50 | 62.3 | 61.7 | 59.4 | met |
| model | bandwidth (MHz) | 1 to 5 | 1.78-2.45 | 1.93-2.76 | 1.61-2.34 | met |
| model | jitter estimate (ps rms) | at most 12 (stretch 9) | 8.46 | 8.98 | 8.58 | met, stretch met |
| model | switching, tails, replica (ps) | | 5.40, 4.60, 4.32 | 5.63, 5.27, 4.38 | 5.79, 4.38, 4.25 | |
| model | drift slips, flags, peak time error (ns) | 0, 0, at most 2.5 | 0, 0, 0.414 | 0, 0, 0.758 | 0, 0, 0.479 | met |
| model | cold start (us) | at most 20 | 6.96 | 6.96 | 6.96 | met |

Every row holds at both crossings but the model agreement at ss_cold, which misses as at tt and
ff_cold (`signoff/pending`, model_agreement, and the design note on the loop bench's preset fit).
At ss_cold the settling run, whose oscillator is the fitted curve, also sits 22.5% from the model,
against 3 to 5% at the other corners, so there the pump or filter fits differ from the loop's
transistors as well; that was not pursued further. ff_hot draws 17.8 mW, over the 16 mW that the
specification sets at tt only. The fine span at ff_hot, 1.93 steps, is the least of the five
corners after ss_hot's 1.83.

## Loop bench at ss_cold with the measured lock voltage

The loop bench now takes the transistor run's lock voltage on the secant through two open-loop
runs of the whole top, and the model's ring for that comparison runs at 800 MHz there (the
design review, D4, and the design note on the loop bench's preset fit, fourth attempt). It was
run once at ss_cold by `make crossings ONLY="loop ss_cold"`, outside CI, on the extracted ring
core, uncommitted tree on top of 7aa1615. The script's typical run at tt was a `signoff sim` of
the same tree:

| Figure | Limit | tt | ss_cold |
|---|---|---|---|
| model against transistors (%) | at most 20 | 2.34 | 6.31 |
| model against the settling run (%) | | 1.82 | 14.97 |
| first feedback edge's miss of the step (ps) | | -2.3 | 3.8 |
| open top at the lock voltage (MHz) | | 799.988 | 799.939 |
| lock voltage (V), secant (MHz/V) | | 0.9451, 101.9 | 0.9181, 102.1 |
| lock time (us) | at most 1.6 | 0.257 | 0.197 |
| static phase error (ps) | at most 150 | 27.3 | 34.3 |
| power (mW) | at most 16 at tt | 14.28 | 11.08 |
| preset code, pump units | | 31, 6 | 36, 7 |
| CPU (s) | | 546 | 696.5 |

The model agreement is met at ss_cold, where it read 39.7% on d1bac4a. The settling comparison,
which no row reads, falls from 22.5 to 15.0% but stays above the 2 to 3.5% of the CI corners. There the
model pulls in from the 2 ns step faster than the settling run (0.92 against 1.17 ns at the
fourth cycle), so at this crossing the fitted pump, filter or V2I differ from the transistors for
a large step. That was not pursued.

## Findings

### scl2cmos duty at ss_cold

At ss_cold the converter's duty is 53.06% at 800 MHz and 55.18% at 1.4 GHz for the nominal input,
and 52.34 to 55.57% over the input window and bias currents. At the three CI corners it stays
between 47.62 and 51.84%. Every case of the window moves up, by 2 to 6 points against tt.

The excess is a fixed time. For the nominal input, 3.06% of 1.25 ns and 5.18% of 714 ps are 37
to 38 ps of stretched high time, against 9 to 12 ps at tt and ss_hot. Scratch runs of the
bench's nominal case at 800 MHz measured each edge's delay from the input's zero crossing, at o1
and at clk:

| Corner | o1 rise (ps) | o1 fall (ps) | clk rise (ps) | clk fall (ps) | o1 fall less rise (ps) | clk fall less rise (ps) |
|---|---|---|---|---|---|---|
| tt | 115.3 | 124.4 | 230.8 | 241.5 | 9.1 | 10.7 |
| ss_hot | 130.4 | 145.1 | 267.8 | 279.0 | 14.7 | 11.2 |
| ss_cold | 111.8 | 132.8 | 247.4 | 285.9 | 21.0 | 38.6 |
| ff_hot | 119.3 | 123.5 | 233.9 | 233.6 | 4.2 | -0.3 |

About half of the ss_cold skew is at o1, which falls through two mirrors (M7 to M9, then M10) and
rises through one (M8), the cause found at tt in the note on the scl2cmos duty cycle. The width
trim of M10 was set at tt and does not hold at ss and -40 C. The other half, 17.6 ps against
1.6 ps at tt and -3.5 ps at ss_hot, is added by the two inverters after o1, whose falling path
(M11 pulling o2 up, then M14) is the slower one at ss_cold. We have not separated the two parts
further.

The specification's duty row is 50 ±2% after the corrector, which is not built yet. The corrector
will have to correct errors of up to 5.6 points at ss_cold, against 2.4 points at the CI corners.

### scl2cmos duty at ff_hot with a low bias current

At ff_hot the least duty is 46.61%, at 1.4 GHz with the bias at 12 uA (0.6 of nominal). ff_cold
gives 47.62% in the same case, and the nominal input gives 50.01% and 49.70% at ff_hot. The
crossing adds about one point to a trend that ff_cold already shows.

### Pump up-down mismatch at icp = 1 at ff_hot

At ff_hot and icp = 1 the UP current is 10.32 uA at 0.45 V against 9.92 uA for DN, a mismatch of
3.91% against the 3% that the plan sets for the compliance range (2.71% at 0.9 V, 1.57% at
1.35 V). At icp = 14 the mismatch is 1.92%, and at the CI corners at most 1.90%.

A scratch DC run of the same deck with every pump unit off (icp = 0) gave 0.36 uA out of the UP
side at ff_hot, against 0.024 uA at ss_hot and 3e-5 uA at ff_cold, and 0.004 uA on the DN side.
The disabled UP units leak into vctrl when the transistors are fast and hot, and the leak adds to
the enabled current. It counts most at a small icp, which is where a loop that lowers icp for
a high Kv at ff corners will run.

### div2 and div23 benches take their top frequency from the supply

The div2 and div23 benches choose the frequency at which they check the ratio from VDD alone
(below 1.75 V it is the ss_hot top, 1.1 and 0.55 GHz). At ff_hot the transistors are fast and
the ring runs faster than at ss_hot, yet the benches check the ratio at ss_hot's top. Both blocks
still divide far above it (5 and 2.1 GHz), so no block fails, but their ratio_at_ftop figures
at ff_hot do not test the frequency that they name.

The benches now take the corner from the header's process switch (the kit's nfet threshold
shift), the supply and the simulation temperature, and look up the fast band's code 63 at vhi
from the osc bench on the schematic at that corner. Where the corner's transistors also run with
the other passive setting at a crossing, the higher of the two is taken. div2 is checked at 1.2
times that frequency and div23 at half of that, and a corner that is not in the table prints nan
for the figures at the top. The ss_cold and ff_hot rows come from one run of `make crossings
ONLY="osc ss_cold ff_hot"` (1005.8 and 1384.6 MHz). The tt, ss_hot and ff_cold columns below
come from one `signoff sim` of each bench at each corner, and ss_cold and ff_hot from one run of
`make crossings ONLY="div2 div23 ss_cold ff_hot"`, all on the schematic:

| Bench | Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| div2 | ring's top at the corner (MHz) | 1438 | 1264 | 1643.3 | 1005.8 | 1384.6 |
| div2 | frequency the bench takes as the top (GHz) | 1.726 | 1.517 | 1.972 | 1.207 | 1.662 |
| div2 | ratio at the top | 2 | 2 | 2 | 2 | 2 |
| div2 | highest frequency that divides (GHz) | 5 | 4 | 5 | 3.6 | 5 |
| div2 | clock to q at the top (ps) | 197.5 | 248.4 | 163.2 | 242.0 | 188.7 |
| div23 | frequency the bench takes as the top (GHz) | 0.863 | 0.758 | 0.986 | 0.604 | 0.831 |
| div23 | ratios at the top, p = 0 and 1 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 |
| div23 | highest frequency that divides by 2 and 3 (GHz) | 1.8 | 1.3 | 2.1 | 1.1 | 2.1 |
| div23 | clock to out at the top (ps) | 320.8 | 448.3 | 253.4 | 486.6 | 299.3 |

The table must be taken again when the ring changes.

### lpf leakage at ff_hot

With hold open the filter leaks 4.76 nA at 1.35 V at ff_hot, 15 times the CI corners' largest
(0.32 nA at ss_hot), from the off hold switches. This is 34 ppm of a 140 uA pump and a droop of
0.15 mV/us on 31.2 pF, which the pump corrects every reference cycle with about 0.7 ps of phase
error. No figure fails.

### Jitter at the crossings

The jitter estimate misses its 12 ps at every crossing, as it does at the three CI corners. It
runs from 107.5 ps (ss_hot_rc_low) to 163.4 ps (ss_cold), against 107 to 145.5 ps at the CI
corners, and the ring gives over 99.8% of its power everywhere. The cause is the flicker noise of the
ring's bias and copy devices, which the pending list of the sign-off and the design note on their
flicker describe. The crossings add one trend: the kit's high resistors raise the jitter by 34 to
38 ps against the same transistors with low resistors (tt_rc_high 155.8 against tt_rc_low 117.8,
ss_hot 145.5 against ss_hot_rc_low 107.5, ff_cold_rc_high 141.3 against ff_cold 107). With high
resistors the bias currents are lower (a pump unit gives 12.8 uA at tt_rc_high against 17.8 uA at
tt_rc_low) and the ring locks at a higher code (34 against 22). We have not separated the two
effects. Any fix of the ring's flicker must be judged at ss_cold, the worst case.

## Not covered

- The noise bench, which runs the jitter estimate on its own with a parameter file and which no
  row reads. The model bench runs the same estimate on its own fits at every crossing.
- Mismatch. Every run is a single sample at nominal matching.
