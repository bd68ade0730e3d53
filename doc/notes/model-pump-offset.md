# Model: the pump's offset charge cannot be read against a held vctrl

The loop model carries the pump's up and down currents and the PFD's reset delay, and nothing
else that acts at zero phase error. It settles with 3 to 5 ps of static phase error, where the
settling runs settle at -28 ps (tt), -35 ps (ss_hot) and -25 ps (ff_cold). In the loop bench's
ten-cycle transistor run, whose step is only 200 ps, that offset alone is about 15% of the step,
and the comparison gives 26.8% at tt, 19.4% at ss_hot and 24.9% at ff_cold.

We tried to fit the missing charge from the PFD run: the current into the held vctrl source over
one cycle with the reference and feedback edges together, less the share that the up and down
mismatch explains, added by the plant at each reset. At tt this gave 4.1 fC and moved the
model's static error to -16 ps, and at ss_hot the transistor comparison fell to 10.8%. At
ff_cold the same run gave 616 fC, from a 4 mA spike while both switches turn on: the pump's
internal nodes share their charge with an ideal source, where in the loop they share it with
C2. The model then slewed away and the comparison read 148%.

The term was taken out again. A fit of it needs the lpf cell on vctrl and the change of its
charge over a cycle, not a held source. The model now follows a charge law measured that way, and
the row reads the transistor comparison (design note "Model: the pump's charge law, and the
agreement with the transistor run").
