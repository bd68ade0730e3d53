# Second pole low with a full 1.2 pF MIM for C2

C2 was first drawn as one 24.35 um square of cap_mim_m3_1, which is 1.20 pF on its own. The AC run of the lpf bench at tt (schematic) then put the second pole at 8.20 MHz instead of 8.6 MHz, and read C2 as 1.27 pF. The vctrl wire load (30 fF), the junctions of the hold switches and the comparator gates add the difference.

We trimmed the C2 unit to 23.8 um square (1.15 pF). The same run now reads 1.21 pF and a pole at 8.55 MHz, with the zero at 331 kHz. Note that the pump output and the V2I input also load vctrl, and the lpf bench does not include them.
