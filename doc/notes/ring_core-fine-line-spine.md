# Ring core: the fine line beside code0 in every delay cell

## Failure

On the extraction of the ring core (commit dd63241) the fine line ifine carried 28.7 fF of
coupling to code0_on, the largest to any switching net, and the carry-glitch note had left the
code buses and vfine to be moved apart. In one deck of the osc bench's kind (fast band at vhi, tt,
each code held 30 ns, codes 24 to 36 and 44 to 51, outside the project), the frequency read over
three periods after a step to an even code, where code0 falls, lay 9.5 MHz below its settled value
5 ns after the step and 1.5 MHz below after 10 ns (means of ten steps; an LSB is about 15 MHz),
while a step to an odd code read 0.8 MHz above after 5 ns and 0.1 MHz below after 10 ns.

## Cause

In delay_cell.tcl the spines sit near the mean of their pins, 1 um apart, and vfine's (metal4,
0.5 um, the cell's full height) fell at 7.0 um, 1.5 um from code0's at 9.0 um. Four cells give
about 720 um of parallel metal4 at that gap. A falling code0_on pulls the fine line down, and the
fine line's diode recovers from a fall more slowly than from a rise.

## Fix

The fine line's spine keeps 4 um from every other spine (fine_room in delay_cell.tcl, commit
5362a32). It now sits at 56.0 um, between band_n (51.5 um) and vcas (65.0 um), both static in
lock. The cell grows from 179 to 181 um in height. `signoff run signoff/ring_core.toml` on that
commit: SIGNOFF PASS (drc, lvs, pex, the layout fault, extracted_band_edges at all five corners
with a least margin of 33.1%), area 280,937 um2.

## Result

From the merged extraction: ifine's largest coupling to a code line is now 7.0 fF (code5_on), and
its total capacitance rises from 357.6 to 405.0 fF with the longer gate tracks to the new spine.
The same deck on the new extraction reads, after a step to an even code, 7.0 MHz low after 5 ns
and 1.0 MHz low after 10 ns, and after a step to an odd code 1.8 and 0.55 MHz low (means of ten
steps each). The readings at 10 ns are no longer one-sided by code parity: what is left, at both
parities, is the dip of every code step while the replica's loop resets vbp (the note on the
replica's settling), so the osc bench's 10 ns after each step stays, and its least fine span and
code step ratio still carry about 1 MHz of that dip.
