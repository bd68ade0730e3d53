# UP edge late behind DN

With the same output pair on both sides, the pfd bench at tt put the rising edge of up 57 ps after that of dn at zero offset. The up and upb lines drive the PMOS steering switches of the pump (3 um a unit), an estimated 2.4 times the gate load on dn and dnb.

Tripling the final drivers alone left 34 ps. Scaling the pass gate and its inverter with them made it worse again, since the larger pair loaded the NAND3 output gate and delayed its falling edge. We scaled the whole up pair (pass gate, its matching inverter and both drivers) by 2.4 and the NMOS stack of the up output gate by 2.1, with its PMOS at 1.9 times so that the reset edges also agree. The rising edges now agree within 7 ps at tt, and the pulse widths at zero offset are 302 ps (up) and 312 ps (dn).
