# ring_core: slow settling after a code step through the swing reference

The first replica-bias cut took its swing reference from a copy of tail_bias through the swing
resistor, with a 0.13 pF MIM capacitor across the resistor to filter supply noise. In a scratch
sweep at tt on the schematic, a step from code 36 to code 58 read 1018.7 MHz on code 58 and
918.6 MHz on code 59, against about 908 and 920 MHz once settled. Period by period after the step
the ring ran at 1258, 1113, 967, 947 and 931 MHz before it came within 1%.

Two things were slow. Every code step kicks tail_bias through the gate-drain capacitance of the
switched tails, and the kick reached swing_ref, whose resistor and capacitor have a time constant
of about 7 ns. The amplifier then slewed vbp from 0.83 to 0.75 V and back as the replica's tail
jumped.

The swing copy now hangs on the ib_ring diode, which no code step touches, the capacitor is gone,
and the amplifier's tail went from 12 to 48 uA. The osc bench steps one code at a time, where the
net change is one unit even at a major carry, and leaves two periods out after each step.

The operating point is still a weak spot. In an early cut one scratch run at ss, -40 C in the
slow band failed gmin and source stepping and stopped in the transient operating point for over
ten minutes. In the final cut's osc bench runs, dynamic gmin stepping fails at both cold corners
(ff_cold and ss_cold) in all four decks, and true gmin stepping then completes. A nodeset for
vbp and the tail line would be the next thing to try if a run stops there.
