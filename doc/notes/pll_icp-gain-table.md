# pll_icp: gain rows from the osc bench

pll_icp's FAST_GAIN and SLOW_GAIN rows were typed by hand from the osc bench's tuning table at tt
on the schematic. Kv at 800 MHz scales with the extraction ratio while typed rows stay, so Icp Kv /
N falls by the same ratio on the extracted ring, and the least bandwidth at ss_hot (1.39 MHz)
would drop below 1 MHz for a ratio under 0.72 (design review of the third-cut ring, X3).

## Fix

scripts/icp_table.tcl reads tuning.csv from an osc bench run folder, takes each code's gain as
its frequency step across the window divided by the window, averages it over each group of eight
codes, rounds it to a whole MHz/V and writes both rows between the GAIN TABLE markers of
rtl/pll_icp.sv, group 7 first. The block names the script and the run folder. `make icp-table`
runs the osc bench at tt and then the script, and it must be run again on the extracted ring. The
osc bench's tuning table now carries the two vctrl levels in every row, so the gain needs nothing
outside the table. A table with a missing code, a code that did not oscillate, a field that is
not a number, no level columns, or a group mean outside 1 to 255 is refused and the RTL is left
as it was. The rewritten RTL builds in Icarus and in Yosys with read_slang (synth -top pll_icp,
0 errors and 0 warnings).

## Rows on the schematic at tt

One `make icp-table` on commit 0657c88 (osc bench 533 s of CPU). Its frequencies are the same, to
the last digit, as those of an osc bench run at tt on commit 5373388.

| Group | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Fast band, typed (MHz/V) | 117 | 114 | 111 | 107 | 103 | 98 | 93 | 88 |
| Fast band, retaken (MHz/V) | 115 | 112 | 109 | 105 | 101 | 97 | 93 | 88 |
| Slow band, typed (MHz/V) | 89 | 88 | 87 | 86 | 84 | 82 | 79 | 76 |
| Slow band, retaken (MHz/V) | 87 | 86 | 85 | 84 | 82 | 80 | 78 | 75 |

The typed rows sit 1 to 2 MHz/V above the retaken ones in 14 of the 16 groups. Why they differ
was not traced. Six of the 80 pump entries rise by one unit:

| Band | N | Group | Units, typed | Units, retaken |
|---|---|---|---|---|
| fast | 10 | 3 | 3 | 4 |
| fast | 16 | 3 | 5 | 6 |
| slow | 8 | 3 | 3 | 4 |
| slow | 10 | 5 | 4 | 5 |
| slow | 12 | 5 | 5 | 6 |
| slow | 16 | 6 | 7 | 8 |

The preset code at tt (27, fast band, N = 16) is in the fast band's group 3, so the pump there
goes from 5 to 6 units.

## Model bench with the retaken rows

One `signoff sim signoff/pll.toml model --corner C` a corner on the schematic, with the retaken
rows and the plant that carries the bias line's lag through the temperature ramp (commits 84c0a82
and 26f8a1c). The earlier figures are those of the README's loop model table (one model bench run
a corner on commit deac6ff), and at tt one model bench run on commit 5373388.

| Figure | Limit | tt, earlier | tt | ss_hot, earlier | ss_hot | ff_cold, earlier | ff_cold |
|---|---|---|---|---|---|---|---|
| Least phase margin (deg) | at least 50 | 62.14 | 62.14 | 63.1 | 63.15 | 60.4 | 60.45 |
| Least bandwidth (MHz) | at least 1 | 1.790 | 1.815 | 1.39 | 1.412 | 2.15 | 2.194 |
| Greatest bandwidth (MHz) | at most 5 | 2.598 | 2.598 | 2.13 | 2.127 | 3.04 | 3.040 |
| Jitter, estimate (ps rms) | at most 12 | 10.83 | 9.81 | 11.63 | 11.63 | 9.08 | 9.08 |
| Drift slips, flags | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Drift time error (ns) | at most 2.5 | 0.005 | 0.503 | 1.006 | 0.974 | 0.560 | 0.560 |
| Cold start (us) | at most 20 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 | 6.96 |

The jitter at tt falls by 1 ps because the pump at the preset code rises from 74.6 to 89.5 uA.
At ss_hot (preset code 33) and ff_cold (code 22)
the jitter point's pump is unchanged. The drift time error at tt rises because of the bias line's
lag (the note on the coarse bias line through the temperature ramp), not because of the rows.

At tt the pump and loop benches read the same rows. One pump bench run reads -83.4 dBc of
reference spur at 6 units, and one loop bench run reads a lock time of 0.557 us, a static phase
error of 26.9 ps, 12.41 mW and 10 transistor cycles with a worst phase error of 194.6 ps, all on
the schematic. Attempt 3 of "ring_core: frequency over temperature" read -84.5 dBc, 0.657 us,
25.6 ps, 12.39 mW and 194.6 ps at tt.

## Open

The rows and every figure above are from the schematic. The table must be retaken with `make
icp-table` on the extracted ring, and the model bench rerun at tt, ss_hot and ff_cold, before the
bandwidth and jitter rows can be judged there.
