# Model: the coarse bias line through the temperature ramp

The plant applied the coarse line's time constants only while the line settled after bias_en.
Once settled, the line was taken to be at its final current at every temperature, so through the
drift run's ramp (-40 to 125 C in 2 ms and back) the ring ran exactly at its tables, which hold
the ring with its line settled. On the chip the line sits behind its filter (125.8 us with the
filter in use, 0.15 us with filt_fast) and trails the bias cell's current as that current moves
with temperature.

## Fix

The line now follows the bias's current at the present temperature through the first-order
filter at all times, and the ring's frequency is scaled by the line's share of that current, as
it already was at start-up. The bias's current over temperature is a new part of the parameter
file's bias_line entry:

| Key | Value | Source |
|---|---|---|
| current_temps_c | -40, 27, 125 | |
| current_share | 0.911, 1, 1.121 | ib_ring of 36.8, 40.4 and 45.3 uA at tt, DC run of the bias on the schematic ("ring_core: frequency over temperature", bias mix) |

The share is linear between those temperatures, held beyond them, and taken relative to the
corner's temperature. The fit writes the same shares at every corner because it runs no DC point
of the bias over temperature. A plant without the law still runs while its temperature stays
where it started, and is refused once the temperature moves.

At the ramp's 82.5 C/ms the line trails the bias by the change of current over 10.4 C of the
ramp (rate times the slow constant): 1.5% of the current at -40 C, 1.4% at 27 C and 1.2% at 125 C. At the turn at 125 C the
lag changes sign within a few time constants, so the ring's share swings by about 2.6% there.
The swing reference's own filter is not modelled. Because the swing copies the same current, a
lag in it would offset part of this one.

## Drift runs before and after

Each figure is one `python -m model.closed drift` run, before the change and on commit 26f8a1c.
The tt runs use the parameter file of one model bench run at tt on the schematic (commit 5373388),
with the bias law added for the second column. The plan's spread case is
tests/cases/plan_spread_params.json, whose slow constant is 79.6 us. Both use the pump table as it
stood before the table was retaken.

| Run | Before: slips, flags, time error (ns) | After: slips, flags, time error (ns) | Code steps, before and after | vctrl span (V), before and after |
|---|---|---|---|---|
| tt fit, N = 8 | 0, 0, 0.005 | 0, 0, 0.012 | 0, 0 | 0.976 to 1.080, 0.916 to 1.143 |
| tt fit, N = 16 | 0, 0, 0.005 | 0, 0, 0.546 | 0, 1 | 0.824 to 1.011, 0.736 to 1.157 |
| plan spread, N = 8 | 0, 0, 0.816 | 0, 0, 0.816 | 11, 11 | 0.726 to 1.274, unchanged |
| plan spread, N = 16 | 0, 0, 0.497 | 0, 0, 0.500 | 17, 20 | 0.726 to 1.274, unchanged |

The lag widens the span of vctrl at tt by about 0.1 V at each end, and at N = 16 it takes vctrl
to the low threshold, so the logic steps the code once. The time error after that step, 0.55 ns,
stays well inside the 2.5 ns limit. No run slips or flags. With the retaken pump rows as well,
the model bench's drift runs read 0.503, 0.974 and 0.560 ns at tt, ss_hot and ff_cold, with no
slip or flag at any corner (the note on pll_icp's gain rows from the osc bench).

## Tests

tests/model/test_plant.py steps the temperature from 27 to 125 C and checks the line against the
exact first-order response, and ramps it at 82.5 C/ms up from -40 C and down from 27 C, checking
the lag of rate times tau (1 - exp(-t / tau)) in both directions. A constant off by a factor of 2,
a lag of the wrong sign, or a plant that ignores temperature fails them.
