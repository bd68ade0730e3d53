# ring_core: the replica loop rang with a large amplifier pair

The first third-cut amplifier had a 40/5 um input pair (200 um2 each) for its flicker, on a 48 uA
tail. In a scratch transient at tt, code 28, the replica loop oscillated at about 50 MHz: vbp
swung from 0.67 to 1.45 V, and the ring stopped for several nanoseconds in each cycle.

The pair's gate sits on the replica's output, whose resistance is the triode load's. At low codes
the load runs near saturation, so that resistance is several times the swing over the current,
and with 1.2 pF of gate the output pole fell near the loop's crossing. The amplifier's mirror
pole is close by as well.

Three changes keep the loop damped at every code:

- The replica runs at twice an inverter's scale, which halves its output resistance.
- The pair is 16/1.5 um (24 um2), which cuts the gate on the output fivefold.
- A 36/20 um PMOS capacitor (about 6 pF) to VDD on vbp sets the crossing.

A step from code 28 to 29 then settles within three periods, and a step from code 0 to 63 within
about 8 ns once vbp has slewed (scratch transient at tt). A step from 63 to 0 stops the ring for
about 30 ns while vbp slews up, since the tail current falls fivefold under a load set for code
63. The search and the tracking step one code at a time, so no bench or loop state meets it.
