# ring_core: code step ratio at ss_hot

The osc bench prints the code step ratio as the largest step between adjacent codes over the
smallest, at each window threshold, and the worse of the two bands. On the third cut it read
1.54, 1.75 and 1.45 at tt, ss_hot and ff_cold in the sign-off run of `.ci/run` on 64d294c,
against 1.5 in the frequency plan of "lithe-strobe architecture". The fast band is the worse
one at every corner.

We split each of that run's twelve tuning tables (two bands, two thresholds, three corners) into
a smooth law and a reading scatter with a cubic least-squares fit of frequency over code, made on the
tables outside the benches. The smooth ratio is the fit's largest step over its
smallest, and the scatter is the rms of the readings about the fit.

| Corner | Fast band, vlo: read, smooth | Fast band, vhi: read, smooth | Scatter, fast band (MHz) | Mean step, fast band (MHz) |
|---|---|---|---|---|
| tt | 1.43, 1.38 | 1.54, 1.40 | 0.26, 0.32 | 17.5, 17.2 |
| ss_hot | 1.75, 1.49 | 1.71, 1.51 | 0.64, 0.62 | 14.2, 14.0 |
| ff_cold | 1.40, 1.33 | 1.45, 1.35 | 0.34, 0.40 | 21.4, 21.1 |

The slow band reads 1.23 to 1.40 with smooth ratios of 1.17 to 1.27.

- The steps shrink smoothly towards the top codes, from 16.4 MHz at code 0 to about 12 MHz at code
  63 in the fast band at ss_hot, since frequency rises less than in proportion to the tail
  current at the top codes (the cause was not split further). At ss_hot this law alone is at the
  plan's 1.5.
- The readings scatter by 0.3 to 0.6 MHz, a fortieth to a twentieth of a step, most at ss_hot and
  at the top codes, where each window is three periods of under 1 ns. The smallest read steps (9.4 MHz from code 56 to 57 at ss_hot, a one-bit
  step) are scatter, not carries.

So the ratio above 1.5 at tt is the reading's. At ss_hot the law itself reaches 1.5, and reading
it to within 0.1 would need much longer windows at the top codes than the bench's time allows.

## With the temperature fix

The ring core's temperature fix (attempt 3 of the temperature note) takes three quarters of the
swing reference's current from a resistor to VSS. The same split of the osc bench's tables, from
one run a corner on commit 5479ca6:

| Corner | Fast band, vlo: read, smooth | Fast band, vhi: read, smooth | Scatter, fast band (MHz) | Mean step, fast band (MHz) |
|---|---|---|---|---|
| tt | 1.55, 1.37 | 1.43, 1.39 | 0.34, 0.29 | 17.5, 17.2 |
| ss_hot | 1.83, 1.59 | 1.71, 1.60 | 0.71, 0.58 | 15.1, 14.8 |
| ff_cold | 1.30, 1.27 | 1.36, 1.28 | 0.27, 0.30 | 20.0, 19.8 |

The slow band reads 1.22 to 1.51 with smooth ratios of 1.17 to 1.37. At ss_hot the fast band's
law is now 1.6, above the plan's 1.5, while tt and ff_cold stay under 1.4. The figure stays
printed and listed with the ring's tuning law.
