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

With the 4 us run the loop bench gave 27.5 ps at tt (drift -0.55 ps), 24.9 ps at ff_cold (0.21 ps)
and 35.0 ps at ss_hot, where the drift was -5.16 ps, inside the rule's 8.8 ps. The ss_hot loop
still creeps: its phase error went from -11 ps at 2.6 us to -35 ps at 4 us, while vctrl settled
within 2 mV.
