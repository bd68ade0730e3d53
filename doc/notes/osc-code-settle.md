# Oscillator bench: a settling gap after each code step

The plan's oscillator bench steps the code every 8 periods and measures every period. The first
ring_core cut took several nanoseconds after a code step to settle its tails' gate line (2% off
3 ns after a step from code 16 to 32 at tt), so a window that starts at the step reads a blend of
two codes.

Each code now runs for a fixed gap before its window opens, then 8 periods at the typical
frequency, which are measured. The second ring_core cut drives the tails from a buffered line
that settles to 0.5% in 3.0 to 4.5 ns. A 6 ns gap was tried first. At ss_hot the code steps near
the top of the fast band then alternated between about 4.8 and 2.9 MHz (codes 55 to 57), and the
least fine span read 1.445 code steps. To rule out residue of the many-bit steps, the gap went to
12 ns, which adds about 0.8 us of simulated time a run. The steps still alternate (4.4 and
3.4 MHz) and the span reads 1.447, so the alternation is the code's own differential
nonlinearity at the top of the band, not the bench.

The PWL sources of the code bits first wrote their times with four decimals, which at over 1 us
put a step's two points on the same time, and ngspice refused the deck as "incomplete or empty".
They now carry seven.

The gap has since gone. Each code is now held for 8 periods of its typical frequency, of which
the first two are left out, to bring the bench within CI's time on two cores (see the note
"Benches over their time-outs on two cores").
