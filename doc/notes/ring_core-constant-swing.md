# ring_core: loads held at a constant swing

The first two cuts loaded each SCL inverter with a diode-connected PMOS beside the
cross-coupled pair. The swing of such a load grows with the tail current, so the frequency went
as about the square root of the current. A code step was three to five times larger at the
bottom of a band than at the top, the fixed latch tail moved the ring by only one fine window,
and Kv ran from 10 to 124 MHz/V over codes and corners.

The third cut keeps the delay cell of "A 3.48ps Jitter @ 1.45GHz Fully Differential Dual band
DCO with a new Reconfigurable Delay Cell" (Section II.B) and changes its loads and tails:

- Every load is a PMOS in triode whose gate, vbp, is set by a replica half-cell at half scale and
  a five-transistor amplifier, so that the low level of each output sits one swing below VDD at
  the tail current of the moment. The cross-coupled pair stays beside the load at 1 um.
- The swing is a copy of ib_ring (20 uA) through about 22 kOhm, 0.50 V at tt. The units are
  copies of ib_ring as well, so the delay, which goes as load capacitance times swing over tail
  current, follows the resistor and the capacitance and not the bias current. Three quarters of
  the resistor is res_high_po and a quarter res_xhigh_po (see the temperature note).
- The code is summed once, in a DAC of unit devices (12 fixed units, 1 to 32 coded units and
  the fine part from ifine), and the sum feeds one tail line. Every tail in the ring, in the
  replica and in the latches is built from one 8-finger segment on that line.
- In the slow band the latch of each cell takes a quarter of the first inverter's tail (one of
  four segments, switched by band), so the mid nodes carry one tail current in either band and
  keep the replica's swing.
- The wire loads count the coupling between the p and n line of each pair, 0.05 fF/um beside
  0.1 fF/um to ground, which doubles the old estimate because the two lines swing in anti-phase.
  The lengths are those of the old floorplan sketch (15 um inside a cell, 40 um to the next cell,
  70 um back to the first).

This cut's schematic was written by a script, since removed, because the DAC repeats its unit
device 75 times and every tail repeats one segment.

Every figure below is from the schematic.

## Attempts

| Attempt | Change | Runs | Result |
|---|---|---|---|
| 1 | triode loads and replica, per-inverter binary tails as in the second cut, 6 uA unit | scratch sweep at tt | code 0 at 1285 MHz, f(31)/f(0) 1.56 against 1.97 for a linear law; far too fast and still compressed |
| 2 | 3 uA unit, 16 um loads, 12 um lvt inputs, 24 fixed units, about 0.65 V swing | osc bench at tt and ss_hot | tt met every range row, steps 15.7 falling to 11 MHz, fine span 1.42; at ss_hot the steps alternated between 6 to 10 and 13 to 24 MHz, fine span 0.64 |
| 3 | one code DAC of unit devices and a common tail line | scratch sweeps at tt and ss_hot | steps at ss_hot even (10.0 to 10.4 MHz); replica lost regulation at low codes, ss_cold did not oscillate |
| 4 | lvt mirror in the amplifier | scratch, every corner | replica within 15 mV of the reference at every corner tried |
| 5 | lvt sum mirror at L = 0.5 um | scratch at ss_cold | fast top at ss_cold from 846 to 984 MHz |
| 6 | latch share taken from the first tail | scratch, five corners | slow over fast 0.72 to 0.78 at codes 0 and 63, against 0.73 falling to 0.65 with the latch current added |
| 7 | every mirror pair drawn as one device, 12 fixed units, swing resistor 3.2 um of res_xhigh_po | osc bench at tt, ss_hot, ff_cold and both crossings, loop bench at tt and ss_hot | every range and span row met with 10% margin at the five corners; loop locked in 0.737 us at tt and 0.957 us at ss_hot |
| 8 | swing resistor three quarters res_high_po | scratch temperature sweeps, then the same benches | see the results below and the temperature note |

Attempt 2 failed on a property of the kit's corner models: the threshold shift of a corner
(delvto) is scaled by terms in the device's total width, not its finger width. By that formula
a 2-finger unit at ss sits about 7 mV above a 64-finger bit 5, which is about 10% of current in
the weak inversion where these tails run at 125 C, and more when cold. A scratch DC deck at ss,
125 C showed 1.43, 1.58 and 1.59 uA a finger for 2, 16 and 64 fingers on the same gate. In the
osc bench at ss_hot the step into each multiple of 8 was about twice the LSB. The same term made the ratio of the unit diode to the units depend
on temperature at ss. Mirror pairs of equal geometry cancel it, which is why the DAC repeats its
unit device and every tail repeats one segment.

In attempt 3 the amplifier's pfet_01v8 mirror needed 1.33 V of Vsg at 20 uA, which left the
input pair 90 mV of drain and held vbp at 0.93 V. In attempt 5 a pfet_01v8 sum mirror at 270 uA
needed 1.3 V at ss_cold, which left the DAC units 0.41 V.

## Results

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Slow band, code 0 at vlo (MHz), at most 360 for 10% margin | 251.0 | 188.9 | 340.2 | 175.2 | 293.9 |
| Slow band, code 63 at vhi (MHz), at least 660 | 965.5 | 765.7 | 1260.3 | 742.4 | 1044.2 |
| Fast band, code 0 at vlo (MHz), at most 500 | 331.0 | 265.6 | 434.9 | 232.5 | 390.4 |
| Fast band, code 63 at vhi (MHz), at least 880, 960 at ss_hot | 1287.0 | 1037.7 | 1643.3 | 1005.8 | 1384.6 |
| Least fine span (code steps) | 2.56 | 2.06 | 2.66 | 2.80 | 2.09 |
| Code step ratio, slow and fast band | 1.46, 1.51 | 1.48, 1.68 | 1.55, 1.68 | 1.35, 1.42 | 1.64, 1.69 |
| Kv at 400 and 500 MHz, slow band (MHz/V) | 63.3, 60.3 | 46.2, 43.2 | 95.5, 89.8 | 56.3, 54.2 | 64.8, 60.8 |
| Kv at 600, 700 and 800 MHz, fast band (MHz/V) | 83.8, 80.6, 77.1 | 60.0, 58.4, 52.8 | 119.2, 114.6, 110.2 | 76.5, 73.2, 69.6 | 84.2, 79.8, 76.4 |
| osc bench CPU (s) | 433 | 414 | 479 | 438 | 458 |

The tt, ss_hot and ff_cold columns are one `signoff sim` of the osc bench each. The crossings
ran the same bench outside signoff with a header that copies signoff's, with the process,
temperature and resistor and capacitor files changed (ss at 1.71 V and -40 C with resistors and
capacitors high, ff at 1.71 V and 125 C with them low).

Every range edge keeps at least 10% margin at the five corners, and the slow band's bottom at
ff_cold (340.2 MHz against 360) is the closest. The slow band stays at 0.72 to 0.78 of the fast
band at every code.

The ring core alone draws 1.69 mA at tt with code 28 at 0.95 V of vctrl, where it runs at
800.8 MHz in the fast band. That is 3.05 mW against the 7 mW that "lithe-strobe architecture"
(Blocks) gives it, from a scratch run of the osc bench's circuit with the ring on its own supply.

Two figures are missed:

- The code step ratio is 1.51 at tt and up to 1.68 at ss_hot and ff_cold, against 1.5. The steps
  are smooth and the DAC's units match, but the law compresses at the top of each band, where
  the ring runs at 1.0 to 1.6 GHz and the inverters' own switching time adds to the load's time
  constant. In the fast band at ff_cold the step falls from 22.9 MHz at code 0 to about 15.5 MHz
  at code 63.
- Kv against its tt value at the same operating point runs from 0.68 (ss_hot, 800 MHz) to 1.51
  (ff_cold, 400 MHz), against 0.7 to 1.5. The LSB follows 1/RC, 0.8 to 1.3 of typical, and the
  fine span in code steps moves the same way (2.06 at ss_hot, 2.66 at ff_cold), because the v2i
  slope is set by its res_xhigh_po while the unit follows the bias. A v2i whose slope tracks the
  unit current would hold the span and bring the spread to that of the LSB.

## Loop

The loop bench's own fit of the preset code gives 82 MHz/V at tt, against 55 MHz/V with the
second cut, so the pump at N = 16 went from 14 to 7 units of 15 uA. That holds Icp times Kv
within 3% of the 140 uA at 63 MHz/V of "lithe-strobe architecture" (Loop). One `signoff sim` of
the loop bench at each corner, on the schematic:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset code, vctrl (V) | 28, 0.944 | 41, 0.884 | 16, 0.991 |
| Kv at the preset (MHz/V) | 82.1 | 57.9 | 117.1 |
| Lock time, settling run (us) | 0.717 | 1.097 | 0.477 |
| Static phase error, settling run (ps) | 27.2 | 40.4 | 17.3 |
| Worst phase error, transistor run (ps) | 199 | 200 | 201 |
| Power in lock, transistor run (mW) | 5.76 | 5.70 | 6.11 |
| loop bench CPU (s) | 385 | 357 | 399 |

Every transistor run held 16 output cycles in each of its ten reference cycles, and every judged
comparison stepped vctrl the right way. Lock at ss_hot, 1.797 us with the second cut, is now
inside the specification's 1.6 us. With 8 units the same bench gave 0.737 us at tt and 0.957 us at
ss_hot before the swing resistor took its share of res_high_po, and 0.637, 0.957 and 0.417 us at
tt, ss_hot and ff_cold after it, where the gain at the preset rose from 72 to 82 MHz/V at tt.
