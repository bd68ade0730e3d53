# ring_core: the extracted netlist too large to simulate in time

The first `signoff run signoff/ring_core.toml` with the drawn ring core timed out. The ring bench
at tt had not finished after 10 minutes (signoff's limit of the bench), where the schematic takes
about a minute.

## Cause

signoff's extraction keeps every finger and every unit device as a transistor of its own. The
ring core came out with 2,990 transistors against a few hundred instances in the schematic, where
a tail of 32 units is one instance with m=32, so every time step evaluated ten times the devices.

## Fix

`make extract` runs signoff's extraction and then `scripts/merge_parallel.tcl`, which merges
transistors of one model and size whose gate, body and two diffusions meet the same nets into one
device of m units, turning a device round where its drain and source are swapped and keeping the
mean areas and perimeters. Capacitors and resistors pass untouched. The ring core drops from 3,045
transistors to 325, and the ring bench on the extracted ring core takes 56 to 60 s of CPU a corner.
signoff/ring_core.toml names the merged netlist as the cell's extraction, and signoff's LVS still
runs on the layout itself. A first version averaged the areas in integer arithmetic where Magic
wrote whole numbers; its test with unequal drain and source areas caught it before use.
