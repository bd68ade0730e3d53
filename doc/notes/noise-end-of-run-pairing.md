# noise: kicked crossing past the end of the run

At ss_hot the model bench gave no jitter figure in the sign-off run on the second-cut ring.
The cause was in the measurement, not in the ring. The charge kicks leave the kicked copy of the
ring ahead of the unkicked copy. So near the stop time the kicked copy's last crossing can
fall just before the end while its partner in the unkicked copy falls just after it. The nearest
reference crossing was then the one before, half a period away, and `noise::shifts` refused
the pair as a large shift. Two runs of a quieter ring cut stopped in the same way, at 175 and
178 ns.

Fix: `noise::shifts` leaves out a kicked crossing that lies more than a quarter period beyond
either end of the reference run, because its partner is outside the run. Any crossing inside
the run that has no reference crossing within a quarter period is still refused, and two tests
cover the two ends of the run. After the fix, one `signoff sim signoff/pll.toml model --corner ss_hot`
on the schematic gave a jitter estimate of 145.5 ps.
