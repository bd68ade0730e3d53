# Cold start: the same 6.96 us at every corner

The model bench printed a cold start of 6.96 us, 348 reference cycles, at tt, ss_hot and ff_cold.
Every part of that figure was a fixed count of the sequencer:

| Part | Cycles |
|---|---|
| bias wait | 64 |
| search, six trials of 2 cycles of div_rst and 34 of counting | 216 |
| range check (only for a result of 0 or 63) | 0 |
| hand-over, div_rst held in acquisition | 2 |
| lock count, hand-over to the lock flag | 66 |

The lock detector needs D to hold one value and both comparators to stay quiet for 64 cycles,
and the synchroniser adds two. Because the divider starts aligned, D holds from the first cycle
after the hand-over as long as the phase error stays within half a reference period, and the
search leaves vctrl well inside the window. So the flag rose 66 cycles after the hand-over at
every corner, whatever the loop was doing, and the figure could not see the loop at all. The run
also stopped at the flag, so nothing checked that the phase had settled by then.

## Fix

The cold-start run now goes on for 200 cycles past the flag, finds where the phase error settles
(the first of at least 20 consecutive feedback edges within 300 ps of their reference edges, the
loop bench's criterion, lasting to the end of the run), and reports lock at the later of the flag
and that point. It prints the parts above with the acquisition measured in the plant, and the
ring's frequency error and the first feedback edge's phase error at the hand-over.

On tests/cases/plan_params.json the acquisition takes 41 cycles from a ring 1.22% slow and a
first edge 1.04 ns late, and on model/typical_params.json 48 cycles from 1.41% slow and 1.41 ns
early (`python -m model.closed cold_start`, model only). In one `signoff sim` of the model bench
at each corner it took 48 cycles at tt and 61 at ss_hot, where the ring was 1.19% slow and the
first edge 0.90 ns early. ff_cold was not run. Every one is shorter than the lock count, so the
figure stays 6.96 us. It now moves at a corner where the acquisition outlasts the lock count, and
ss_hot is 5 cycles from doing so.
