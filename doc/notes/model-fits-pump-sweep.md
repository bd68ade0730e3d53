# model: the fits' pump sweep stops on the third-cut ring

One `signoff sim signoff/pll.toml model --corner tt` on the schematic of commit 1b9808d (the
third-cut ring core as of its commit 54efcfc) printed no figure. The model bench stopped in its
fits, before the loop dynamics and the jitter estimate. The pump deck, which sweeps vctrl in DC
with the pump, the bias, the V2I and a ring core, fails at its first point with ngspice's
"3.64282e+238, 2 out of range for ^" in `b.xring.xr3.x0.brbody`. That is the kit's model of the
swing divider's res_xhigh_po_1p41 at 0.86 um, so some node of the ring core runs away during the
first Newton steps of the sweep.

The noise bench's decks (operating points, transients and .noise) run on the same ring at all
three corners, so the estimate's own decks are not affected.

Cause and fix: not found yet. The deck and its log are in the run folder
(`build/signoff/model_tt/spec/model/tt/pump.sp`). The sweep starts at vctrl = 0.1 V with filt_fast
low, so the tail line and the swing reference sit behind their 14.8 and 13 MOhm resistors, and a
sweep started from the operating point at mid-supply is the first thing to try. Until then the
model bench gives no figure at tt on the third cut. The other corners were not run.
