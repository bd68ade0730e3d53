# Noise bench: the preset search and the model bench's ring table pick different codes

## Finding

The jitter estimate moved from the model bench into a noise bench of its own (the design review,
D3), which fits the ring at the preset code alone. At tt the two benches do not run the estimate
at the same point. One `signoff sim signoff/pll.toml noise --corner tt` and one
`signoff sim signoff/pll.toml model --corner tt`, both on the uncommitted tree on top of 7aa1615
with the extracted ring core, gave:

| | Model bench's table | Noise bench's preset |
|---|---|---|
| Code of the fast band | 32 | 31 |
| Lock voltage for 800 MHz (V) | 0.969 | 0.905 |
| Kv (MHz/V) | 90.7, chord from 0.737 to 1.263 V | 110.1, local slope at the lock voltage |
| pll_icp's setting (units) | 7 | 6 |
| Kv times Icp (MHz/V times uA) | 9470 | 9850 |

## Cause

The model bench reads the codes from its code sweeps, in which each code is held for five typical
periods with two left out, and interpolates code 32 between the codes measured. The preset search
reads one code held while vctrl steps, each level after 30 ns of settling (the note on the
preset's fit). At the window's low threshold (0.737 V) the two disagree by about 2%:

| Code, 0.737 V | Model bench's table (MHz) | osc bench's sweep (MHz) | Held code (MHz) |
|---|---|---|---|
| 31 | 764.0 | 775.0 | 780.7 |
| 32 | 778.9 | 786.4 | 796.5 |

The osc bench's column is its own run at tt on the same tree. The held runs agree with the
settled scratch run of the preset's fit note (780.5 MHz at code 31), so the sweeps read low, most likely because the code has not settled in their short windows. On
the held curve code 32 reaches 800 MHz at 0.77 V, in the window's lowest quarter, and the
search's centring step moves to code 31 at 0.905 V. The loop bench lands on the same code and
setting at tt (31 and 6 units in the crossings note).

The same holds at the other corners (one model bench run and one noise bench run a corner, same
tree). At ss_hot the table gives code 38 at 761.2 MHz at 0.70 V against 777.6 MHz held, and the
benches pick codes 40 and 38 (chord 64.9 against local 70.2 MHz/V, 7 units in both). At ff_cold
code 27 reads 759.9 against 776.3 MHz at 0.774 V, and they pick codes 28 and 27 (chord 111.6
against local 131.8 MHz/V, 6 units in both).

## Effect on the estimate

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Noise bench (ps) | 8.49 | 9.80 | 7.52 |
| Its inputs at the model bench's loop point (ps) | 8.62 | 10.18 | 8.17 |
| Model bench in the sign-off run of 91e8db8 (ps) | 8.76 | 10.20 | 8.33 |
| Noise bench without the ring's lag (ps) | 8.20 | 9.47 | 7.27 |

With the noise bench's own ISF and .noise inputs, the model bench's loop point accounts for most
of the difference. The rest is the ring measured at another code and vctrl (at tt, ring 8.54
against 8.65 ps through the same loop). A higher Kv widens the loop, so less of the ring's noise
passes. The design review's D4 measured 102.0 MHz/V at tt between two open-loop runs of the
whole top, below both the local slope and the preset's segment (114.7 MHz/V), and at 102.0 MHz/V
the tt estimate reads 8.81 ps. The sweep's offset also reaches the model bench's own rows through
its lock voltages and chords, and it is left to that bench.
