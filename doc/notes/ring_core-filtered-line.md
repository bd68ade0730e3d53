# ring_core: the filtered tail line at start-up, acquisition and code steps

The coarse tails' line vtail sits behind 7.4 MOhm and about 18 pF, a corner near 1.2 kHz, so
without its bypass it would take a few hundred microseconds to settle. pll_ctrl holds filt_fast
high from bias enable through the band search, and the sequencer waits 64 reference cycles
(1.28 us) after bias enable before the search starts.

The block bench `bench/blocks/ring_core_line.sp` runs bias, ring_core, v2i and scl2cmos as in the
top, with vctrl at 0.95 V and code 28 in the fast band. bias_en rises at 100 ns, filt_fast opens
at 2.1 us, and the code steps to 29, 31 and 32 at 2.6, 2.7 and 2.8 us. A unit device on vtail with
its drain held at 0.9 V reads the unit current throughout. A tenth of an LSB is a tenth of the unit
current over the units in the tail (about 42.4 at code 28 with the fine tail), 0.24% of it.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Settling from bias enable to within 0.1 LSB, bypass closed (us) | 0.68 | 0.88 | 0.52 | 1.28 |
| Step of vtail when filt_fast opens (mV) | -0.02 | +0.11 | -0.10 | |
| The same, in LSB | -0.011 | +0.012 | -0.013 | 0.1 |
| Largest lasting shift after a code step (LSB) | 0.007 | 0.009 | 0.009 | 0.1 |
| Peak during a code step, under 1 ns (LSB) | 0.46 | 0.19 | 0.74 | |
| vtail with the bypass closed (V) | 0.999 | 1.061 | 0.958 | |

Each column is one `signoff sim signoff/pll.toml ring_core_line` on the schematic of the ring with
the temperature fix of its swing reference and bias mirrors (commit deac6ff). The lasting shift is
what the line keeps for the filter's time constant after a step, and it is the figure that moves
the ring. The peak is the short dip of the unit current while the steering pairs change over, and
it moves the phase by a few femtoseconds. Before the temperature fix (commit b2b13ae) the line
settled in 0.64, 0.84 and 0.47 us, stepped by -0.018, +0.014 and -0.033 LSB when filt_fast opened
and kept at most 0.008 LSB after a code step. Where the 0.04 to 0.05 us of slower settling
comes from was not split. The model's plant takes its bypassed time constant from the ss_hot column.

Two faults were found in this run before these figures. A plain NMOS bypass at 1 V of line voltage
was barely on because of its body effect, so the line trailed the diodes by 4 mV at 1 us and
settled in 1.49 us; the bypass is now an lvt transmission gate. The first steering drivers let a
tail's drain float during a step, which moved the line by 2.2 LSB (see the steering note).
