# Noise bench: kick phases and the linearity check

The first cut of the impulse sensitivity run spaced its 24 single kicks by three periods plus a
twenty-fourth of the period expected from the parameter file (800 MHz). With the plan's typed
parameters the ring runs at 767 MHz at tt, so each kick stepped 0.083 of a cycle back instead of
0.042 forward. The kicks fell in pairs on 12 phases, and the sensitivity, which peaks within about
0.1 of a cycle of each crossing of ph0p, was read at two or three points per peak. Three periods
were also too short for the ring to settle: the shift of one kick rang from 0.40 to 0.52 ps and
settled at 0.47 ps only after four to five periods.

The double kicks then fell at phases where the sensitivity is small, and read 0.62 of twice the
single kicks, because the residue of earlier kicks (about 0.1 mrad) was as large as their shift.

A short run of the free-running ring now measures the period first, and the kicks are placed from
its rising crossing, four periods apart, 28 single kicks once through the cycle. The four double
kicks repeat the phases on each side of the rising and falling crossings, where the shifts are
largest. At tt the check reads 0.988.
