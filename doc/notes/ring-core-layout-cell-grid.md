# Ring core layout: the delay cell read back from .mag

The first drawn ring core read the delay cell from build/layout/delay_cell.mag and ended its
session with `writeall force`. From the second run on, Magic's DRC in the script reported about
a thousand errors inside the four cells (contact and poly slivers 10 nm wide), and LVS found the
cells' output and latch nets split, though the cell alone was clean and matched.

## Cause

`writeall force` rewrote the cell's generated device views too. Written from the ring core's
session they lost their `magscale 1 2`, so their 5 nm coordinates were stored on the 10 nm grid.
The next run read those views back: an XOR of the cell's GDS against the copy inside ring_core.gds
showed every device cell 5 nm off at some edges, in diffusion, poly, licon, li, mcon and metal1.

## Fix

- layout/ring_core.tcl reads the cell from delay_cell.gds, which holds its devices exactly.
- It writes only its own cells: ring_core and the devices it generates.
- The XOR of the two copies of the cell is now empty, Magic's DRC reads 0 and LVS matches.
