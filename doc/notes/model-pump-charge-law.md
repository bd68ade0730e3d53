# Model: the pump's charge law, and the agreement with the transistor run

The model agreement row (loop.step_error_pct) compares the loop model with the loop bench's
ten-cycle transistor run, in which every block is transistors. The settling run's oscillator is
the model's own fitted curve, so its comparison is printed beside the row as
settling_step_error_pct and judges nothing.

## The transistor run's start

The transistor run starts from its operating point with vctrl and the filter's C1 node forced at
the lock voltage (.ic without uic), and the force is released when the transient begins, so every
bias line, a filtered one too, starts settled. The lock voltage is where the preset code's curve,
scaled to the frequency of the whole top in the open-loop run, gives 800 MHz. It lies 2.6 to
5.5 mV below the preset vctrl, because the whole top runs 0.038 to 0.049% fast there. Every edge
after the start moves with the ring's period, so the open-loop run's first feedback edge is
scaled by the frequency ratio to place the 200 ps step. The bench prints the first comparison
(transistor_first_error_ps) and its miss against the step (transistor_step_miss_ps).

## What the transistor run showed

Against the transistor run the model's phase error fell too slowly. Its largest difference was
36 ps at tt, 49 ps at ss_hot and 26 ps at ff_cold, and it ended the ten cycles 33, 49 and 15 ps
above the transistors. The transistor runs head for the static error at which the settling runs
settle (-29, -37 and -17 ps), while the model settles within a few ps of zero. With the run
started at the preset vctrl, as before, the comparison gave 16.5, 22.4 and 11.4% (one loop bench
run a corner on the tree of commit 60dbe22).

A block run of the PFD and the pump at the loop's setting, driving the lpf cell with its vctrl
started at the lock voltage, gives the pump's charge into the filter in each cycle against the
measured offset of the feedback edge (0, ±50, ±100 and ±200 ps). The charge is not the DC units
times the pulse width:

- with the edges together the pump gives 1.6 to 4.1 fC, which the model's unequal units over the
  reset delay explain only in part (the offset charge beyond them is 1.9 to 4.4 fC);
- within 50 ps of zero the charge rises at 1.1 to 1.3 times the DC current of the side that
  turns on first;
- between 100 and 200 ps it rises at 0.80 to 0.86 times the DC up current when the feedback edge
  is late, and 0.88 to 0.90 times the DC down current when it is early.

## What the model gained

The plant follows this charge law. At each PFD reset it adds to C2 the law's charge for that
comparison's offset less the charge that its own DC units gave over the time each side was on.
Between the measured offsets the law is linear, and beyond ±200 ps it runs on with the slope of
its last two points, which the settling run's 2 ns step uses. The law is measured at the loop's
pump setting, and the plant refuses it at any other setting. Removing it from the same parameter
files gives back the lag shown above.

## Figures

Each column comes from one `signoff sim signoff/pll.toml loop --corner X` on the schematic, on
the tree of commit f2273d8, three corners run at once. A run of each corner on commit 78d2fc2
gave the same figures. The model figures come from the model
fitted to the block runs of the same bench. No figure comes from an extracted layout.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pump setting (units) | 8 | 9 | 7 |
| Lock voltage (V) | 0.939 | 0.878 | 0.989 |
| Charge with the edges together (fC) | 2.86 | 4.06 | 1.57 |
| Offset charge beyond the DC units (fC) | 3.25 | 4.41 | 1.92 |
| Charge slope late, 100 to 200 ps, of the DC up current | 0.835 | 0.863 | 0.797 |
| Charge slope early, 100 to 200 ps, of the DC down current | 0.898 | 0.879 | 0.901 |
| First comparison of the transistor run (ps) | 198.5 | 198.8 | 203.1 |
| Its miss against the 200 ps step (ps) | -1.5 | -1.2 | 3.0 |
| Model against transistor run, without the law (%) | 18.4 | 24.8 | 12.9 |
| Model against transistor run, the row (%) | 3.16 | 2.65 | 2.56 |
| Model against settling run, without the law (%) | 10.3 | 10.8 | 11.1 |
| Model against settling run, with the law (%) | 4.45 | 6.48 | 2.90 |
| Loop bench CPU (s) | 381 | 342 | 466 |

The figures without the law come from the same runs' parameter files with the law taken out and
the model run again. Lock time, static phase error and power are unchanged from the runs before
(0.637, 0.857 and 0.477 us; 28.9, 37.5 and 17.4 ps; 5.79, 5.74 and 6.11 mW), and every
transistor cycle held 16 output cycles with every judged comparison stepping vctrl the right way.
The block run adds about 45 s of CPU a corner. With three runs at once the loop bench took 340,
318 and 403 s before the change.

## Open

- The model bench does not run the charge-law deck, so the loop dynamics, the jitter estimate,
  the drift and the cold start still use the pump's DC units.
- The start from the operating point was run on the present ring only. On a ring whose tail bias
  sits behind a slow filter, the first comparison's miss is the figure to watch.
