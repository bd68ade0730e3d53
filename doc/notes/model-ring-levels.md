# Model: copies of a fitted file lost the ring's measured levels

A fitted parameter file holds the ring's frequencies at the two levels of vctrl where the ring was
run (`ring.levels_v`, 0.737 and 1.263 V at 1.8 V), which differ from the comparators' measured
thresholds (0.747 and 1.252 V at tt) by their offsets. Two readers took the thresholds in their
place:

- The jitter estimate's operating point put the lock voltage at `window_v.vlo` plus the frequency
  step over Kv, so at tt its vctrl sat about 10 mV off the voltage at which the ring gives 800 MHz.
- The harness's `at_temperature` and `with_spread` rebuilt the ring without `levels_v`, so the
  logic bench's tracking cases read the fitted tables at the thresholds.

Both now use the levels through the accessor of the parameter module. A test shifts the levels of
a file by 50 mV and checks the lock voltage moves with them, and another checks that both harness
copies give the frequency of the file they came from.
