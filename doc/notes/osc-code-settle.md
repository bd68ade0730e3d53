# Oscillator bench: a settling gap after each code step

The plan's oscillator bench steps the code every 8 periods and measures every period. The first
ring_core cut took several nanoseconds after a code step to settle its tails' gate line (2% off
3 ns after a step from code 16 to 32 at tt), so a window that starts at the step reads a blend of
two codes.

Each code now runs for a fixed 6 ns before its window opens, then 8 periods at the typical
frequency, which are measured. The second ring_core cut drives the tails from a buffered line
that settles to 0.5% in 3.0 to 4.5 ns across the three corners, inside the gap. The gap adds
about 0.4 us of simulated time a run.

The PWL sources of the code bits first wrote their times with four decimals, which at over 1 us
put a step's two points on the same time, and ngspice refused the deck as "incomplete or empty".
They now carry seven.
