# Ring core layout: pins landed on the wrong bus tracks

After the quad was first placed, LVS found the cells' vtail, vbp and VDD nets each joined
among the four cells but not to the rest of the block, and the code lines crossed.

## Cause

Two slips in layout/ring_core.tcl:

- A cell pin narrower than 1.2 um got no via at all on its bus track, because the loop that
  spreads vias across a wide pin ran zero times.
- The bus ring lists VSS twice (the inner supply track and the shield track between the bias
  and the digital lines). The track of a net was looked up among the ring's dict keys, which hold
  VSS once, so every track after the shield was taken one place too far in. VDD's stubs landed
  on code5_b's track and each code line on its neighbour's.

## Fix

- One via at the pin's centre when the pin is narrow, one every 0.8 um otherwise.
- Each net's track offset is recorded once, from the list in order.
