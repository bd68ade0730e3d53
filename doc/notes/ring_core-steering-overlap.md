# ring_core: a code step kicked the filtered line through a gap in the steering

The first third-cut drivers took each code bit straight to the on switches and through one
inverter to the dummy switches. The block run of the filtered line at tt
(`signoff sim signoff/pll.toml ring_core_line --corner tt` on the schematic) found vtail pulled
down by 8.9 mV after the steps from code 28 to 32, 2.2 LSB in frequency, which the 7.4 MOhm
filter would hold for about 80 us.

When a bit falls, its on switch opens as soon as the bit passes the tail node's voltage plus a
threshold, and the dummy switch closes only once the inverter's output is a threshold above VDD
less a Vgs. Between the two the tail's drain floats, the tail falls into triode and its channel
charge comes out of the gate line.

Each bit now has a fast-rising, slowly falling drive on both gates: the dummy gate is an inverter
with a 2 um PMOS and a 0.42/1 um NMOS, and the on gate two inverters skewed the same way, so one
switch of each pair conducts through every step. The same run then read a lasting shift of at most
0.02 LSB and a peak of 0.22 LSB that lasts under a nanosecond (see the filtered-line note).
