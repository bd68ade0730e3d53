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

## A short res_xhigh_po in the swing divider

The lower part of the swing divider was first 0.86 um of res_xhigh_po_1p41. The loop bench at tt
then stopped in its model fits: in the pump fit's DC sweep, which holds the ring core with the
bias, the pump and the V2I, ngspice printed "out of range for ^" in that resistor's body-effect
source (b.xring.xr3.x0.brbody) at every point, and the bench refuses a log with an error. A
3.4 um res_xhigh_po_5p73 in its place gave the same. With 5.3 um of res_high_po_1p41 the deck ran
clean, so the lower part is now that resistor, about a quarter of the divider.

Passing that sweep is not enough. In the temperature study's attempt 2, R3 as 0.983 um of
res_xhigh_po_1p41 ran clean through the pump fit at tt and ss_hot, and then stopped the model
bench's jitter estimate with the same error in b.xring.xr3.x0.brbody, in the DC solutions of its
noise decks, after a singular-matrix warning at swing_mid. swing_mid then carries only the two
voltage-dependent resistor bodies and the cascode gates. R3 stays on res_high_po ("ring_core:
frequency over temperature", section "Attempt 3").
