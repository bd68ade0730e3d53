# Ring core layout: ph2 and ph3 outputs tapped off the wrong wires

The first full ring core failed LVS on ph2p, ph2n and ph3p, which lacked the gates and drains of
the cells they join.

## Cause

The phase outputs are listed as a tap height and a side, and the height is mirrored for the
left side. The ph2 and ph3 heights were entered already mirrored, so the taps of the left side
started on empty channel or on the other link's wires.

## Fix

Every tap is entered as its right-side image, ph2 as ph0 and ph3 as ph1, which is how the
links are drawn.
