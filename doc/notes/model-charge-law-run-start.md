# Model: the charge-law run must enable the PFD after its first reference edge

The first charge-law run enabled the PFD from the operating point. At ff_cold the operating point
left one PFD flop set, so the down switch was on from the start and pulled vctrl from 0.99 V to
0.56 V within 5 ns, with only C2 to hold it. From then on every comparison gave 300 to 450 fC
through a spike of about 3 mA lasting 0.25 ns, whatever the feedback offset, and the fit refused
the run because the charge did not rise with the offset. At tt and ss_hot the same run gave
sound charges. The spike after the disturbance was not traced further.

The loop never meets this case, because cp_en holds the PFD in reset until just after a
reference edge. The run now does the same: the PFD is enabled 1 ns after the first reference
edge. ff_cold then gave 1.6 fC with the edges together and a charge that rises with the offset
on both sides, in one `signoff sim signoff/pll.toml loop --corner ff_cold` on the schematic.
