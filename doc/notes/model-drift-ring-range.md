# Model: drift runs fail where the ring cannot reach the output frequency

The model bench runs pll_ctrl around the plant of its fitted parameter file from -40 to 125 C and
back at N = 8 and N = 16. At tt both runs hold lock, with at most 0.90 ns of time error after a
code step. At the other two corners one run of each fails, and in both the cause is the ring's
range over temperature at the corner's process and supply, not the logic:

- At ss_hot (1.71 V) the fitted ring's fast band reaches about 690 MHz at -40 C with code 63 and
  768 MHz at 27 C. At N = 16 the logic's search at -40 C finds no code for 800 MHz, so the drift
  run does not start and its three figures are nan. N = 8 holds lock with no slip and 0.66 ns.
- At ff_cold (1.89 V) the slow band's code 0 runs at 393 MHz at 27 C and 471 MHz at 125 C with
  vctrl at the V2I's lower limit, so by the fitted tables it can run at 400 MHz only below about
  35 C. At N = 8 the run slips 9523 cycles and raises loss of lock once. The code stays at 0 throughout, so no time
  error after a step is measured. N = 16 holds lock with no slip and 0.48 ns.

The ring core's own bench shows the same limits at the crossings ss_cold and ff_hot. The fix
belongs to the ring's tuning range, which must cover 400 and 800 MHz over -40 to 125 C at each
process and supply corner, and the drift runs need no change for it.
