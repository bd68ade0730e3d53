# Loop filter fault through the phase margin row

The lpf cell holds the loop's second-order filter: R1 (res_high_po, 1.41 um wide, 68.27 um long,
about 16 kohm) in series with C1 (17 MIM units) from vctrl to VSS, and C2 (one MIM unit) across
it. The model bench fits R, C1 and C2 to the cell's impedance at each corner, and its loop
dynamics give the phase margin and bandwidth rows.

The planted filter fault types R1 at a tenth of its length. It was first caught through the
phase margin row, which reruns the whole model bench at every corner, and at the time that bench
also ran the jitter estimate, so the fault cost most of CI's fault phase (1577 s in the sign-off
run of `.ci/run` on 66e86bd). To shorten it we wrote a check of our own, `make check-filter`,
which fitted the filter at tt, ran the loop dynamics on the typical parameter file and failed
where the least phase margin fell under 50 deg or the bandwidth left 1 to 5 MHz.

That check typed the specification's bounds and judged the loop dynamics against them, a second
judge of rows that signoff checks (the design review, D3). It is gone, with its script, its
parameter helper and their tests, and the fault is caught by signoff again as a failure of
spec:phase_margin. To keep the fault's rerun short, the jitter estimate left the model bench for
a noise bench of its own, which the jitter rows read, so the fault's three reruns of the model
bench cost the fits, the loop dynamics, the drift and the cold start alone.

Figures that the removed check printed, for reference (make check-filter at tt on the schematic,
commit 1bd688a, gain table of the extracted ring core and typical file of 65234a0): the drawn
filter read 62.32 deg and 1.784 to 2.460 MHz, and the planted fault 9.49 deg and 0.965 to 1.125
MHz, with R fitted at 1.85 kohm against 16.0.
