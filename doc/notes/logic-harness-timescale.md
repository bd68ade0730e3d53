# Feedback delays read in nanoseconds

The first cut of ctrl_harness, the test harness that plays the plant's feedback edges into
pll_ctrl, carried the `1ns / 1ps` timescale of the rest of the RTL. Its delays are written in
picoseconds, so `#(delay)` waited a thousand times too long, and the feedback edges of every
search trial arrived after the trial had been read. The search then found every code too slow,
and 86 of the 105 cases of the logic bench failed with vctrl at the rail and cal_err set.

The harness now has its own `1ps / 1ps` timescale, and the bench passes again. Because the whole
search failed at once, this slip cannot hide, but a delay that is off by a smaller factor would
shift the trials' counts and show first in the R1 and R2 cases.
