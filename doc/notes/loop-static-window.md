# Loop: static phase error read while the loop still moved at ss_hot

The loop bench took the static phase error as the mean of the last 20 reference cycles of its
settling run, whether or not the loop had settled. At ss_hot the 3 us run gave -11.6 ps, but
the phase error drifted by -5.65 ps across those 20 cycles (a least-squares slope times their
span), so the figure was still moving (review finding L3). At tt the same window drifted by
0.98 ps against 28.2 ps.

The bench now prints the static phase error only when the drift across its window is at most a
quarter of the figure, or 1 ps where the figure is under 4 ps, and prints the drift as
loop.static_window_drift_ps. A window that moves more gives nan, so the row fails rather than
carrying a transient as a static figure. The settling run goes on 4 us after the hand-over
instead of 3 us, which leaves the slow ss_hot loop about 50 more cycles to settle.
