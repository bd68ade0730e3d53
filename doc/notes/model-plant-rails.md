# Model: the plant's pump drove the filter past the rails

The plant steps the loop in segments between events (a reference edge, a feedback edge, the PFD's
reset, the end of a division) and holds the pump's current constant within each, so the filter's
two states follow their exact solution. The pump's current fades linearly from its compliance
edge to nothing at the rail, but the plant read the fade once, from v2 at the start of each
segment. A segment of up to one reference period (20 ns) then kept the full current after v2 had
passed the compliance edge. In a drift run of the first-cut ring at ff_cold, vctrl reached
-0.174 V, which no pump can drive. With the plan's parameters, one reference period of 12 units
of down current from 0.5 V took v2 to -1.38 V.

## Fix

Within each span of v2 the pump's current is linear in v2:

- Inside the compliance range it is constant, and the plant's arithmetic there is unchanged.
- Between a compliance edge and its rail the pump acts as a conductance to the rail, of
  icp times the unit current over the fade's width (2.5 kohm for 12 units with the plan's
  parameters). The filter is then a passive RC network with two real rates, which is solved
  exactly, together with the integral of v2 that the ring's phase needs.
- Beyond a rail that side of the pump gives no current.

A segment whose v2 ends outside the span it started in now ends where v2 crosses the span's edge,
found by bisection to 1 fs, and the next segment starts in the next span. A division found beyond
the crossing is found again in the next segment. Within one segment v2 turns at most once, so an
end outside the span is the only way to leave it. A visit outside the span that returns before
the segment ends is not followed. It can happen only against the pump's net current, so it cannot
carry v2 past a rail. The hold mux sets v2 directly and is not a pump current, so hold is unchanged.

The plant's tests hold a long down pulse from 0.5 V and a long up pulse from 1.3 V, check v2
against a small-step integration of the two node equations with the faded current, check the
faded current and the cut at the compliance edge, and check that a 1 ns phase step, which stays
inside compliance, gives the previous figures to the last bit.

## Results

One `signoff sim signoff/pll.toml model --corner ff_cold` after the fix, from the model fitted to
the schematic at ff_cold, against the last CI run at ff_cold:

| Figure | Last CI run | After the fix |
|---|---|---|
| Least phase margin (deg) | 60.3 | 60.3 |
| Least and greatest bandwidth (MHz) | 2.50, 3.51 | 2.50, 3.51 |
| Drift cycle slips, lol flags | 0, 0 | 0, 0 |
| Drift peak time error (ns) | 0.774 | 0.774 |
| Cold start to lock (us) | 6.96 | 6.96 |
| Jitter estimate (ps rms) | 107 | 107 |
| Model bench CPU (s) | | 583 |

The drift runs kept vctrl between 0.889 and 1.327 V, inside the pump's compliance range (0.275 to
1.625 V at ff_cold), and took 55 s (N = 8) and 52 s (N = 16) of CPU. On that run's parameter file,
and on the typical parameter file from the tt run, the plant before and after the fix gave the
same drift and cold-start results to the last digit of their result files. In the logic bench all
cases pass, and the one case that drives vctrl to the rail (R2, top outside, where no code reaches
the target) ends at 1.769 V where it ended at 1.791 V.

The phase margin, bandwidth and jitter estimate do not use the plant. The loop bench and the model
bench at ss_hot were not run. The loop bench's model run can move where the settling run's 2 ns
step carries v2 past the compliance edge. Over the fast-band codes and 7 to 14 pump units on the
ff_cold and tt parameter files, the model's phase error moved by at most 0.85% of the step, with
the preset near 1.35 V and 14 units, against a limit of 20%. The ss_hot figures can move only
where a pump pulse carries v2 past the compliance edge.
