# ring_core: mult has no effect on the kit's resistors

The third cut first set the swing resistor of 80 uA as the second cut's pair of resistors
(res_high_po_0p35 at 16.4 um and res_xhigh_po_0p35 at 0.82 um) with mult=4, expecting a quarter
of their 23 kOhm. In the first scratch operating point the swing reference sat at 0.23 V instead
of 1.34 V, and the cascodes of the tail dividers, whose gates it set, were off.

A scratch deck at tt gave 17.28 kOhm for res_high_po_0p35 at 16.4 um with mult=1 and with
mult=4 (and m=4, as the xschem symbol writes both). The kit's resistor subcircuits pass mult to
an inner resistor that ignores it. The MOS subcircuits do take m: an nfet_01v8 0.5/2 with m=4
carried exactly the current of four separate devices.

The swing resistor is now drawn wider instead: res_high_po_1p41 at 18 um and res_xhigh_po_1p41 at
0.9 um, 5.8 kOhm together, with about the old share of res_high_po (77%).
