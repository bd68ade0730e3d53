# Pump: steering check

The pump has four binary-weighted branches of 1, 2, 4 and 8 units, each enabled by its icp bit.
A branch steers its PMOS source current to vctrl through its UP switch (gate upb) or to the dummy
node vdum (gate up), and takes its NMOS sink current from vctrl through its DN switch (gate dn) or
from vdum (gate dnb). A steering fault can leave the loop locked with its spur inside the row, as
the planted fault `tests/faults/cp_up_phase.patch` does on the resized ring (note "Pump:
reference spur in lock", section "Planted fault"). We therefore check the steering of the pump on
its own.

## Check

`make check-pump` runs `scripts/pump_check.tcl` on `build/xschem/cp.spice` in one ngspice
session of 15 operating points, about 0.6 s of CPU.

- The kit's combined models at tt, 27 C and VDD = 1.8 V.
- ib_cp comes from a 10 uA source. One unit is then 10 uA, since the pump's mirrors are 1:1.
- vctrl is held at 0.95 V, the middle of the window, by a source whose current is the pump's
  output.
- up, upb, dn, dnb and icp[3:0] come through kit buffers (buf_2) on a supply of their own.
- Each branch is enabled alone (icp = 1, 2, 4 and 8), then all four (icp = 15).
- Each setting is taken idle (up and dn low), with UP held and with DN held.

| State | Pass rule for the current into vctrl |
|---|---|
| Idle | at most 0.2 uA either way (2% of a unit) |
| UP held | within 5% of icp × 10 uA |
| DN held | within 5% of -icp × 10 uA |

Every miss prints a line beginning "pump steering fails" and the script exits 1. A run that
cannot complete (no netlist, an ngspice error, a missing or garbled result line) exits 2 without
that line, and signoff does not count it as a catch. `make test` runs the unit tests of the script
and the whole check on the built schematic, and on a copy with branch 2's DN switch on dnb, which
must fail.

A held state stands for the pulse. We first tried a transient with pulses of 20 ns, long enough
to average over (scratch deck, tt, schematic of 8b167bc). It took 20 s of CPU for the five
settings, stopped on a time step too small at the end of the DN pulse unless the step was held to
10 ps, and read 83.2 uA for DN at icp = 8 because vdum drifts while the pulse lasts. Past two
units the dummy buffer cannot take the whole steered current, so in a held state vdum runs to a
rail (0.035 V with UP held and 1.77 V with DN held, at icp = 8). A sound pump keeps that off
vctrl.

## Results

From `make check-pump` at tt on the schematic, commit 72b093f.

| icp | Idle (nA) | UP (uA) | DN (uA) |
|---|---|---|---|
| 1 | -0.0004 | 9.935 | -10.030 |
| 2 | -0.0004 | 19.870 | -20.060 |
| 4 | -0.0004 | 39.740 | -40.120 |
| 8 | -0.0004 | 79.479 | -80.241 |
| 15 | -0.0004 | 149.023 | -150.451 |

Every branch is within 0.7% of its units, and the idle current is the junction leakage of the
switches on vctrl, the same at every setting.

With the planted fault, from `signoff run` of its own (below) on the same commit:

| icp | Idle (nA) | UP (uA) | DN (uA) |
|---|---|---|---|
| 1 | 16.7 | 9.935 | -7.151 |
| 2 | 7589 | 0.0003 | -7.043 |
| 4 | -50.8 | 39.740 | -19.665 |
| 8 | -139.5 | 79.479 | -21.775 |
| 15 | 7354 | 129.154 | -22.952 |

Branch 1 (icp = 2) puts 7.59 uA into vctrl while idle and gives nothing with UP held, and the
fault fails both rules on its own branch. Its two UP switches both conduct while UP is idle,
which joins vdum to vctrl even when the branch is off. With DN held, vdum is pulled up by the
idle UP current and feeds vctrl through that path, so every DN reading falls short as well.

## Sign-off

The fault's entry in `signoff/pll.toml` runs `make check-pump` after `make netlists` and looks
for "pump steering fails". To run it without the other faults (the filter fault reruns the model
bench at three corners), we ran signoff on a copy of `pll.toml` with the other two faults left
out, kept under `build/`:

```
signoff run build/cp_fault.toml --only faults -j 2 --out build/signoff/cp_fault
```

It passed the clean copy and caught the fault in 2 s ("the command exited with 2 and printed
'pump steering fails'"), with the verdict SIGNOFF PARTIAL because only the faults ran.
