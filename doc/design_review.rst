Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the
specification and the plan. They worked concrete cases through it and reported faults that they
could show. The third-cut ring was read again before it was drawn (cases X1 to X5), and the drawn
ring core with its benches once it was back in the loop (cases D1 to D4) and its documents (D5).
The table keeps each finding with its failing case, its severity, the fix taken into the plan,
and the test or run that covers it now. "Not yet built" names the part of the design that will
carry the test. A second reading of the plan added case S1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - N = 16, ring 1.07 times typical. A free-running divider counts 16 in a 16-cycle window in
       a third of start phases, so the search keeps bit 5 and returns code 32, which needs
       vctrl = 0.40 V to lock.
     - Blocks the design
     - Each trial releases div_rst just after a reference edge and counts over 32 reference
       cycles, so the count is exact to within the divider's latency.
     - Hardware: div2 and every div23 cell take div_rst, and the loop bench measures the
       latency from its release to the first feedback edge (divider_latency_ns). Logic bench:
       the search at every N, ring speeds 0.7 to 1.35 of typical and three start phases locks
       with vctrl inside the window (cases R1).
   * - R2
     - ff_cold, N = 8. Every trial is too fast, so the search returns code 0, and a ring that
       cannot reach 400 MHz gives the same six decisions.
     - Misses a row
     - A result of 0 is tried again with vctrl held at vlo, and 63 at vhi. The hold switch is a
       mux to vlo, vmid or vhi.
     - Hardware: the lpf hold mux selects vlo, vmid or vhi from the wincomp ladder (lpf block
       bench). Logic bench: targets 1% inside each end of the range give no flag and 3% outside
       set cal_err (cases R2).
   * - R3
     - N = 16, one LSB of error left and -19 ns of phase at hand-over. Lock is declared at cycle
       64 with 6 ns of error, and tracking steps the code the wrong way.
     - Misses a row
     - div_rst and cp_en are released on the same reference edge. Lock needs D constant and
       neither comparator asserted for 64 cycles. Tracking is armed only by lock.
     - Run: the loop bench settles from a 2 ns phase error at 800 MHz with the oscillator and
       dividers fitted at the corner and every other block on transistors, and prints
       lock_time_us; ten reference cycles of the whole transistor top then hold lock. Logic
       bench: acquisition from four residual frequency errors locks within 256 cycles of the
       hand-over with no code step (cases R3).
   * - R4
     - The Gray count sampled at the reference edge reads D + 1 for a feedback edge 1.4 to
       2.5 ns early, so a slip with the feedback edge early is never flagged.
     - Misses a row
     - The count is sampled on the falling edge of ref_clk and lock stores a single D.
     - Logic bench: a swallowed and an extra feedback edge each raise lol, and a nudge of one
       ring period does not (cases R4). The planted fault samples the count on the rising edge
       and fails these cases. The drift run counts slips and flags.
   * - R5
     - A one-LSB code step at N = 8 gives 2.2 to 3.8 ns of peak time error against the 2.5 ns
       limit.
     - Misses a row
     - Soft step: a first-order sigma-delta ramps the code from c to c +- 1 over 256 reference
       cycles.
     - Logic bench: tracking under a temperature ramp steps with the soft step (case R5).
       The drift run (model.closed drift) is built; the model bench that runs it at every
       corner with the measured steps is not yet built.
   * - R6
     - A pump kick through R swings vctrl by Icp R into the pump's limits and gives 3.6 ns of
       time error at N = 8.
     - Misses a row
     - The kick and the PFD's force inputs are removed.
     - Hardware: the pfd has no force inputs, and pll_ctrl has no kick. The drift run is built
       and is not yet run by the model bench at the corners.
   * - R7
     - The fast band's top at ss is 840 MHz with the first targets, 5% over 800 MHz, while an
       extracted ring runs at 0.45 to 0.8 of its schematic.
     - Misses a row after layout
     - 10% margin at every band edge after the 0.75 to 1.3 spread, with wire loads from a
       floorplan sketch on the schematic.
     - Run: the osc bench's range and fine-span rows at tt, ss_hot and ff_cold on the
       schematic. The extracted ring is not yet built (layout).
   * - R8
     - A beta multiplier's current goes as 1/(mu R^2): 1.87 times typical hot with resistors
       low, 0.56 times cold with resistors high.
     - Misses range and loop rows
     - A temperature-compensating branch for the ring's unit current, a V/R pump reference on
       res_high_po, and icp set from N and the searched code.
     - Hardware: the bias block has both branches (bias block bench at three corners and at
       -40 and 125 C). icp from N and the searched code is pll_icp, whose gain table is flat
       until the ring's measured gain is entered. The crossings run is not yet built.
   * - R9
     - At half the typical loop gain the bandwidth is 1.07 MHz, and rounding icp at N = 12
       takes 0.89 times.
     - Risks a row
     - The loop-gain budget is held to 0.7 to 1.5 times typical by the fixes of R8.
     - Run: the model bench fits Kv over every code of both bands at its corner, reads the
       rounded icp of every N, band and code from pll_icp in Icarus, and prints the least phase
       margin and the least and greatest bandwidth (model.phase_margin_min_deg,
       bandwidth_min_mhz, bandwidth_max_mhz).
   * - R10
     - 256 separate ring runs a corner cost about 42 minutes.
     - Risks the CI time
     - One continuous transient for each band and threshold, stepping the code every
       8 periods, four processes.
     - Run: the osc bench is built that way, with its four transients one after another in
       the one core that signoff gives it, and prints its CPU time (cpu_s).
   * - R11
     - 15 corrector runs settling for 0.5 to 1 us add over an hour of CPU.
     - Risks the CI time
     - vdcc preset near its settled value, 15 CPU-minutes a corner.
     - Not yet built (dcc bench). Case S1 changes this fix.
   * - S1
     - The corrector bench can read its preset. With vdcc preset at 50% and a 2 us loop time
       constant, a sample with 60 mV of OTA offset (settled duty 53.3%) reads 50.7% after 0.5 us
       and passes. A dead or inverted OTA passes the same way.
     - Misses a row unseen
     - Each sample runs from two vdcc presets, one on each side and outside 48 to 52%, and a
       duty figure counts only when both runs have settled to the same value.
     - Not yet built (dcc bench). The rule stands in the corrector's entry of the open items.
   * - L1
     - The first closed loop's ring went as the square root of its tail current. A code step
       ran from 15.8 MHz at the bottom of the fast band to 5.2 MHz at the top at tt, the band
       latch moved the ring by 7 to 15%, and Kv spread from 10 to 124 MHz/V.
     - Misses rows
     - Triode loads held at a constant swing by a replica half-cell, one code DAC of unit
       devices feeding every tail, and a latch that takes a quarter of the first tail in the
       slow band.
     - Run: the osc bench prints the code-step ratio and the least and greatest Kv at the five
       operating points (code_step_ratio, kv_min_mhz_per_v, kv_max_mhz_per_v), and the model
       bench the loop dynamics over every band, code and N with pll_icp's gain table retuned to
       the measured Kv. The loop bench's lock_corners row at ss_hot.
   * - L2
     - The fast band's top at ss_hot was 858.9 MHz with wire loads that counted no coupling,
       7.4% over 800 MHz.
     - Misses a row after layout
     - Wire loads count the coupling between anti-phase neighbours, and the top at ss_hot is
       at least 960 MHz on that schematic.
     - Run: the osc bench's fast_band_max_mhz at ss_hot, on the extracted ring core since
       signoff/pll.toml names its layout: 1078.7 MHz (one osc bench run on commit c05ba12,
       outside CI), and the ring bench of signoff/ring_core.toml (band_edge_margin_pct), whose
       fast top at ss_hot is 1064.0 MHz on commit 4f6c0f3.
   * - L8
     - At the crossings the fast band's top was 686 MHz (ss, 1.71 V, -40 C) and the bottoms
       461 and 566 MHz (ff, 1.71 V, 125 C), and the ring rose 25% from cold to hot.
     - Misses rows at the crossings
     - The swing is a copy of the unit current through a resistor, so the frequency follows the
       resistor and the load capacitance. Three quarters of the swing reference's current comes
       from a resistor to VSS, and the ring's bias mirrors take more of the beta multiplier's
       branch, so that tail current over swing rises with temperature as the cell's own delay
       does.
     - Run: the model bench's ring fits at -40 and 125 C, within -5.2 and +6.5% of 27 C at tt,
       ss_hot and ff_cold, and scratch sweeps at fixed codes over temperature at each process, in
       the ring_core temperature note. The ring bench of signoff/ring_core.toml runs at tt,
       ss_hot, ff_cold and both crossings in CI.
   * - L3
     - The static phase error at ss_hot was read while the loop still moved (-9.2 ps at 2.74 us,
       -11.7 ps at 2.90 us).
     - Misreads a row
     - The figure is printed only from a window whose phase error drifts by at most a quarter
       of the figure (or 1 ps), and the settling run lasts 4 us.
     - Run: the loop bench (measure::window_drift and measure::settled, with tests).
   * - L4
     - The settling run's fitted oscillator stands in for v2i and scl2cmos too, not only the
       ring and dividers.
     - Misleads a reader
     - The README says so.
     - None needed beyond the README.
   * - L5
     - The cp block bench runs ideal 10 uA units and an ideal RC, where the loop has the bias's
       15 uA and the lpf cell.
     - Misses a row unseen
     - The reference spur comes from the pump bench, with bias, pfd, cp, lpf and wincomp on
       transistors.
     - Run: the pump bench (pump.ref_spur_dbc) and its planted fault of an UP switch on the
       wrong phase.
   * - L6
     - At N = 8 a code step of 16 to 20 MHz moves the output 0.8 to 1.0 ns for each reference
       cycle that the soft step spends at c + 1.
     - Misses a row
     - The drift runs use the code steps fitted at the corner, not the plan's.
     - Run: the model bench's drift runs at N = 8 and 16 with the ring fitted over every code
       at -40, 27 and 125 C.
   * - L7
     - The v2i reference is 0.52 VDD with a pole near 2.7 MHz, so 10 mV of supply moves the ring
       about 0.6 MHz at ff_cold, N = 8.
     - Belongs in the datasheet
     - Supply pushing is reported in the datasheet.
     - Not yet built (datasheet).
   * - L9
     - The code DAC, fixed units and fine current are summed and copied through small mirrors
       into one tail line for every tail, so the flicker of each copy moves all tails together:
       131.8, 145.5 and 107.0 ps of jitter at tt, ss_hot and ff_cold.
     - Misses a row
     - Per-cell steered binary tails of one unit device on a coarse line behind a kit RC near
       2 kHz with a filt_fast bypass, the fine line fast from the V2I, the V2I's tails and the
       replica's coarse tails on the filtered line.
     - Run: the model bench's jitter at every corner with its split by source: 10.83, 11.65 and
       9.16 ps on the third cut with its replica at twelve times an inverter (the jitter
       estimate's document, section "Ring in the design").
   * - L10
     - loop.step_error_pct was read against the settling run, whose oscillator is the model's own
       curve. Against the transistor run it read 16.5, 22.4 and 11.4% at tt, ss_hot and ff_cold.
     - Misses a row
     - The row reads the ten-cycle transistor run. The model follows the pump's charge into the
       lpf cell against the feedback edge's offset, fitted at the loop's pump setting.
     - Run: the loop bench at three corners (step_error_pct, and settling_step_error_pct beside
       it), with tests of the charge-law fit and the plant.
   * - L11
     - The pump bench held icp at 14 units, where pll_icp gives 8, 9 and 7 at the preset codes.
     - Wrong figure
     - The pump bench takes icp from pll_icp at N = 16 and its preset code, through the procedure
       that the loop bench uses.
     - Run: the pump bench prints pump.icp_units and the reference spur at three corners.
   * - L12
     - ring_core.sch was written by a script from a size table.
     - Misleads a reader
     - A hand-drawn delay cell placed four times in ring_core.sch, with the reason for each size.
     - Done in the third cut: xschem/delay_cell.sch placed four times, and the script is gone.
   * - L13
     - .ci/run took 61 minutes on two cores against the 30 aimed at.
     - Risks the CI time
     - Benches within their CPU budgets (osc 5, model 6 and loop 10 minutes a corner).
     - Run: the CI time on two cores, recorded with the open items, and the bench profile in
       the design note on bench time: 62 minutes on b6dba16, within 75 but over the 45 and 30
       aimed at. Not met yet.
   * - L14
     - A white level of -96 dBc/Hz at 1 MHz gives 5.9 ps through this loop, not 3 ps.
     - Misleads the budget
     - The plan's budget takes -100 dBc/Hz for the ring.
     - Run: the model bench prints the free ring's white and flicker levels at 1 MHz with its
       split by source: white -92.5, -91.3 and -94.3 dBc/Hz at tt, ss_hot and ff_cold, above the
       plan's -100, so the stretch row is missed.
   * - L15
     - The cold start read 6.96 us at every corner.
     - Misleads a reader
     - The cold-start run goes on past the lock flag and reports where its cycles go and when
       the phase settles, and lock is the later of the flag and that point.
     - Run: the model bench's cold start, and the parts in the pll_ctrl document, section "Cold
       start".
   * - T1
     - Behind a filter the replica freezes the load gate at loop rates, so Kv at crossover falls
       to a fraction of its static value.
     - Blocks the design
     - The load bias stays fast, the replica carries its own fine tail, and only the swing
       reference and the replica's coarse tails are filtered.
     - Run: the loop bench's agreement against the transistor run, 4.9, 6.8 and 5.9% at tt,
       ss_hot and ff_cold on the third cut with its temperature fix.
   * - T2
     - A 10 kHz corner leaves 3.8 to 5.2 ps of the old chain, and the filter resistor had no
       budget line.
     - Misses a row
     - A corner near 2 kHz with at least 10 pF, the resistor as its own line, and enough current
       behind filt_fast to settle within the bias wait.
     - Run: the model bench's split, 0.20 to 0.33 ps from the bias line and under 0.01 ps from
       the resistors; the ring_core_line block bench settles the line in 0.68, 0.88 and 0.52 us
       at tt, ss_hot and ff_cold against 1.28 us.
   * - T3
     - The V2I's reference came straight from the bias cell into a fast path.
     - Misses a row
     - The V2I takes its tails from the filtered line.
     - Run: the model bench's split, 1.34 to 2.09 ps for the V2I with the fine line's diode.
   * - T4
     - The loop bench's ten transistor cycles cost 360 s, and a start from presets leaves the
       filtered lines 80 us from settled.
     - Risks the CI time
     - The transistor run starts from its operating point with vctrl and C1 forced at the lock
       voltage.
     - Run: the loop bench prints transistor_first_error_ps and transistor_step_miss_ps at three
       corners, and its CPU time.
   * - X1
     - The fast band's top at ss_hot was 1221.4 MHz on the schematic, so an extracted ring at the
       kit's 0.45 to 0.8 of its schematic falls under 800 MHz, and the stack had no headroom left
       for more current.
     - Misses a row after layout
     - The four cells were drawn and extracted first. The first cut ran at 0.62 of its schematic
       (fast top 737 MHz at ss_hot), so the cell's core was redrawn around short ring nets (8.8
       to 12.7 fF of wiring each, from 16.5 to 23.4) and every tail, cascode and band switch was
       widened 1.2 times at the same overdrive, which keeps the bit-5 tail's 48 mV over Vdsat at
       ss_hot and code 63.
     - Run: signoff/ring_core.toml's extracted_band_edges on the drawn ring core with its
       strong code drivers, 33.0% at ss_hot and 41.1% at ss_cold, the fast top at 1064.0 and
       1128.7 MHz (one signoff run on commit 4f6c0f3, outside CI; the ring core's note on the
       extraction ratio, and its note on the resize).
   * - X2
     - The first inverter's tails sat under the latch share's cascode and the second inverter's
       and the replica's did not, so the first inverter's swing was 8.8% under the replica's at
       ss_hot and code 63.
     - Risks Kv and the code law
     - Both inverters and the replica take the same cascode, and the share's band switches are
       lvt, so the share unit stays saturated.
     - Run: the ring_core block bench prints each inverter's swing and the replica's, and the
       held-ring bench their headroom; the first inverter's swing is within 0.6% of the
       replica's (the ring core's note on one tail stack).
   * - X3
     - pll_icp's gain table was typed from the schematic, so an extracted ring narrows the loop
       by its extraction ratio.
     - Risks the bandwidth and jitter rows
     - scripts/icp_table.tcl writes the table from the osc bench's tuning table at tt
       (make icp-table), and the file says so.
     - Test: tests/icp_table.test. Run: the table retaken from the osc bench on the extracted
       ring core at tt (commit bb726d4); on it the model bench's phase margin is 62.3, 63.3 and
       60.3 degrees and its bandwidth 1.78 to 2.45, 1.26 to 1.91 and 2.14 to 3.16 MHz over every
       band, code and N at tt, ss_hot and ff_cold (one model bench run a corner on commit
       c05ba12, outside CI).
   * - X4
     - The plant applied the coarse line's 126 us only at start-up, not during the temperature
       ramp.
     - Lesser
     - The plant's coarse line follows the bias cell's current over temperature through its
       first-order filter at all times.
     - Test: tests/model/test_plant.py (a step and the ramp both ways). Run: the model bench's
       drift figures at three corners.
   * - X5
     - The ring_core block bench read the slow band's code 0 at ss_hot faster at 20 uA of fine
       current than at 70 uA.
     - Lesser
     - The bench read its window 6 ns after the band switch and a code step, while the ring
       restarted, and its code-1 window ran into the next step. The windows were moved; the
       circuit was not at fault.
     - Run: the block bench reads +2.84 steps there (the ring core's note on the slow band's
       fine span).
   * - D1
     - make main on a fresh clone stopped with exit 2 after 33 s: every bench ran before the ring
       core was drawn and extracted, reported that the merged extraction was missing, and the
       plots then stopped on a missing tuning.csv. CI passed because it draws and extracts first.
     - Blocks every user
     - main depends on the netlists, the layout and the merged extraction, and a bench that
       prints no figure stops it with its log before the plots.
     - Run: make main on a fresh clone with an empty HOME, recorded with its time in the README.
   * - D2
     - A deck cache in the bench library let the loop, pump and model benches take one another's
       preset search and fit runs within a sign-off run, so a figure depended on another bench
       having run, and a fault's rerun could read outputs made without the fault.
     - Breaks the sign-off's independence
     - The cache and its test are gone. Each bench runs its own decks at its corner, the pump
       bench its own preset search.
     - Run: the sign-off run of .ci/run, whose benches each log their own decks; the bench
       library has no cache. CI's time on two and eight cores is in the note on benches over
       their time-outs.
   * - D3
     - The filter fault was caught by a check of our own that typed the specification's 50 deg,
       1 MHz and 5 MHz and judged the model's loop dynamics against them, a second judge of rows
       that signoff checks.
     - Breaks the sign-off's role
     - The check, its parameter helper, their tests and the make target are gone, and the fault
       fails spec:phase_margin again. The jitter estimate moved from the model bench into a noise
       bench with its own fits, which the jitter rows read.
     - Run: the sign-off run of .ci/run, in which signoff catches the filter fault through
       spec:phase_margin and the jitter rows read noise.jitter_rms_ps at three corners.
   * - D4
     - The transistor run started at a lock voltage from the preset's fitted chord, so the
       extracted top ran 0.05% slow at tt, 0.03% fast at ss_hot and 0.08% slow at ff_cold and its
       feedback edge drifted +10, -7 and +16 ps a cycle against a 200 ps step. The agreement
       measured that error (17.4, 21.2 and 25.6%).
     - Misses a row
     - The loop bench measures the lock voltage from a second open-loop run of the whole top at
       the chord's estimate, on the secant through the two open runs, and the model's line for
       the transistor comparison passes through 800 MHz there.
     - Run: model_agreement in the sign-off run of .ci/run at three corners, with the open top's
       frequency at the lock voltage printed, and the loop bench at the ss_cold crossing (the
       crossings note).
   * - D5
     - The loop model's margins and bandwidths took the pump at its DC current, and the power row
       named no load on clk_out.
     - Misleads a user
     - The README says both.
     - None, a change to the README alone.
