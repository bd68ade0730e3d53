# Search window read on the falling edge

The first cut of pll_ctrl read every feedback count through the one two-flop synchroniser on the
falling edge of ref_clk. A search trial releases div_rst at a rising edge, so a count read on a
falling edge covers 31.5 or 32.5 reference periods, not 32. With the threshold left at 32 the
decision moves by 1.6% against the target, which is more than the fast band's LSB at 800 MHz.

Two scratch runs of the logic bench on the plan's parameters showed it:

- Read after 31.5 periods, every R1 case passed, but the least locked vctrl was 0.751 V, 4 mV
  above the lower comparator's threshold, and the R2 target 1% inside the top of the range
  raised cal_err.
- Read after 32.5 periods, three R1 cases (N = 12 at 0.70 and 0.85 of typical speed) locked at
  1.255 to 1.259 V, beyond the upper threshold, and the R2 target 1% inside the bottom raised
  cal_err.

The search now reads the count through its own two-flop synchroniser on the rising edge, exactly
32 periods after the release, and lock detection keeps the falling-edge one. The bench's R1
cases then lock between 0.976 and 1.187 V, and both R2 targets inside the range pass.
