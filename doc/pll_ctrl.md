# pll_ctrl

pll_ctrl is the PLL's control logic on ref_clk (rtl/pll_ctrl.sv, with the pump rule in
rtl/pll_icp.sv). After reset it enables the bias, waits 64 cycles, searches the ring's code with
vctrl held at vmid, closes the loop and declares lock. Once locked it tracks drift by moving the
code one LSB at a time whenever vctrl leaves its window.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference, the only clock of the register logic |
| rst_n | in | asynchronous reset, active low |
| fb_clk | in | divider output, clocks the 10-bit Gray counter |
| win_hi, win_lo | in | window comparators, through two-flop synchronisers |
| reg_addr[2:0], reg_wdata[7:0], reg_wr | in | register writes on ref_clk |
| reg_rdata[7:0] | out | register reads, combinational from reg_addr |
| bias_en | out | bias enable, low only while run is cleared |
| filt_fast | out | bypass of the ring's coarse bias filter, asserted from bias enable to the end of the search |
| band | out | 1 selects the slow band (N = 8 and 10) |
| code[5:0] | out | ring code |
| icp[3:0] | out | pump units |
| div_prog[3:0] | out | P = N / 2 |
| div_rst | out | clears the divider and the feedback counter |
| hold, hold_sel[1:0] | out | vctrl held at vmid (0), vlo (1) or vhi (2) |
| cp_en | out | PFD and pump enable |
| lock | out | lock indicator |

## Sequence

| State | Code | hold, hold_sel | cp_en | div_rst | filt_fast |
|---|---|---|---|---|---|
| off (run cleared) | 0 | 1, vmid | 0 | 1 | 0 |
| wait, 64 cycles | 1 | 1, vmid | 0 | 1 | 1 |
| search | 2 | 1, vmid | 0 | released for each trial | 1 |
| range check | 3 | 1, vlo or vhi | 0 | released for the trial | 1 |
| acquisition | 4 | 0 | 1 | 0 | 0 |
| tracking (locked) | 5 | 0 | 1 | 0 | 0 |
| manual | 6 | 0 | 1 | 0 | 0 |

Each trial holds div_rst for two cycles, releases it just after a rising edge and reads the
feedback count 32 cycles later through a two-flop synchroniser on the rising edge. The trial's
bit is cleared when the count reaches 32. The successive approximation runs from bit 5 to bit 0
in 36 cycles a bit. A result of 0 is tried again with vctrl held at vlo and a result of 63 at vhi,
and cal_err is set if the ring is still too fast, or still too slow, there. The search keeps
its result and goes on to acquisition either way.

Acquisition holds div_rst and vctrl for two cycles and then releases div_rst, hold and cp_en on
one rising edge. A write of a valid P restarts from the search, and with cal_en cleared the
sequence skips the search and closes the loop on the code in use.

## Bias filter bypass

The ring's coarse tails take their bias through an RC filter of about 2 kHz, which would take
hundreds of microseconds to settle from bias enable. filt_fast closes the switch across the
filter's resistor. It is asserted on the same edge as bias_en and stays asserted through the wait,
the search and the range check, so the line settles within the wait and every trial sees the
ring at its final current. It is released on the hand-over edge, together with hold, div_rst and
cp_en, and the loop then runs on the filtered line.

- A restart into the search (a divide write with cal_en set, or leaving manual mode) asserts
  filt_fast on the restarting edge, and the next hand-over releases it.
- A restart that skips the search (cal_en cleared) leaves filt_fast as it was. From reset it is
  then asserted for the wait alone, and from a closed state it stays released, because the code
  does not move and the line has long settled.
- Entering manual mode from a closed state leaves it released, so the manual loop runs on the
  filtered line. A manual code write kicks the line only through the drain switches.
- Reset and a cleared run give 0, together with bias_en.

## Lock and slips

D is the count of reference cycles less the feedback count, read through the falling-edge
synchroniser, half a period from the feedback edges in lock. Lock is declared when D has held one
value, and neither comparator has been asserted, for 64 cycles. The locked value is stored, and
any change of it clears lock and sets the sticky lol bit. A slip of either sign moves D, while
a phase excursion of less than half a reference period does not.

## Tracking

Tracking is armed by lock. When win_hi or win_lo has been asserted for 16 consecutive cycles and
no step has ended in the last 512 cycles, the code moves one LSB, up for win_hi and down for
win_lo. With soft_en set the step is soft: a first-order sigma-delta gives the new code in a share
of cycles that ramps from 0 to 1 over the ramp register's length (256 cycles after reset), after
which the new code is kept. A step past 0 or 63 sets at_limit and leaves the code. In
acquisition the same step is taken when lock has not come within 256 cycles and a comparator is
asserted.

## Pump code

pll_icp holds Icp Kv / N constant over N, band and code. It sets

icp = round(UNITS_AT_16 × (N / 16) × BASE_GAIN / gain), kept within 1 to 15,

where gain is the ring's Kv in MHz/V for the band and the code's group of eight (FAST_GAIN and
SLOW_GAIN in the RTL). UNITS_AT_16 is 14 units of 15 uA at a BASE_GAIN of 42 MHz/V, the same
product as the plan's 140 uA at 63 MHz/V. Each row entry is the mean over its group of the ring's gain
across the window, taken from the osc bench's tuning table at tt. scripts/icp_table.tcl writes the
two rows between the GAIN TABLE markers of the RTL, and `make icp-table` runs the osc bench at tt
and then the script. The rows must be retaken whenever the ring changes, and on the extracted ring
before sign-off, since Kv follows the extraction ratio. Because the searched code follows the
corner, gains entered by code group also correct the pump over corners. model/icp.py reads the
rule from the RTL for the loop model, and its test compares it with Icarus for every input.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | run [0], cal_en [1], track_en [2], soft_en [3], manual [4] | 0x0F |
| 1 | divide | P [3:0]; a write outside 4 to 8 is refused and P kept | 8 |
| 2 | pump | icp [3:0]; written in manual mode, reads the icp in use | 14 |
| 3 | code | code [5:0], band [6]; written in manual mode, reads the code in use | 0x20 |
| 4 | status | lock [0], lol [1] (write 1 to clear), cal_err [2], at_limit [3], state [6:4], filt_fast [7] (read only) | 0 |
| 5 | ramp | soft-step length in units of 32 reference cycles | 8 |

Setting manual copies the band, code and icp in use into the manual settings, so nothing moves,
and closes the loop on them. Clearing it restarts from the search.

## Verification

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, bench/logic/run.py) runs
pll_ctrl in Icarus through cocotb around the loop plant of model/plant.py, with the ring, pump,
filter and divider from model/typical_params.json when the model bench has written it and from
the plan's parameters (tests/cases/plan_params.json) until then. The plant's ring follows its
coarse bias line, which settles on the file's bias_line time constants (fast_tau_s while
filt_fast is asserted, slow_tau_s otherwise) and starts from nothing at reset. The model bench's fit writes
0.15 us and 126 us into every parameter file: the first from the line's settling in the
ring_core_line block bench at ss_hot (0.88 us to a tenth of an LSB, about six time constants),
the second from the filter's 7.4 MOhm on about 17 pF of tail gate. The plan's file keeps the
plan's 0.15 us and 80 us. Every figure below comes from the model with
model/typical_params.json, none from the schematic or a layout.

| Cases | Check | Result |
|---|---|---|
| R1, 75 | search at every N, ring at 0.7 to 1.35 of typical, three start phases, locks with vctrl inside the window | all pass, vctrl 1.02 to 1.21 V, lock 348 to 352 cycles after reset |
| R2, 4 | targets 1% inside each end of the range give no flag, 3% outside set cal_err | all pass |
| R3, 10 | acquisition from -1.5 to +1.5% of residual frequency error locks within 256 cycles with no code step, and from 3.5% either way, beyond the window's reach, the code steps after 256 cycles and the loop locks | all pass, 66 to 90 cycles, and the first step 282 cycles after the hand-over |
| R4, 4 | a swallowed and an extra feedback edge each raise lol, lol clears on a 1, one ring period of phase raises nothing | all pass |
| R5, 3 | with the ring at the file's temperature given the made-up spread below, tracking from 27 to 125 C and back in 24,000 cycles steps softly up and down without lol, an abrupt step without soft_en, at_limit at code 63 | all pass |
| registers and manual, 11 | reset values, read-back of every field, run, divide with restart, bad P refused, manual band, code and icp | all pass |
| filt_fast, 6 | asserted on bias_en's edge and released on the hand-over edge, read in status bit 7, asserted again by a divide write and by leaving manual mode until the next hand-over, the wait alone without the search, released in manual mode, dropped with bias_en when run is cleared | all pass, from reset 0 to 281 with the hand-over at 282 and the line at 0.99986 of its current for the first trial |

The reset test (bench/logic/reset_tb.sv) holds rst_n low for three cycles and counts the output
bits, reg_rdata at every address included, that are unknown during reset or in the 200 cycles
after: none are. In the last run (`build/venv/bin/python bench/logic/run.py` on this tree) the bench
ran 113 cases and printed failures = 0 and reset_unknown_bits = 0 in 22 s of CPU. The planted fault tests/faults/gray_sample_rising.patch samples the lock detector's count on
the rising edge. In one run of the bench on a patched copy of this tree it failed 17 cases: R4
nudge, R5 tracking and the 15 R1 cases with the ring at 0.7 of typical. A patched copy of the tree
before filt_fast failed the same 17.

The drift and cold-start runs use the same harness:

    python -m model.closed drift --params FILE --n N --folder DIR
    python -m model.closed cold_start --params FILE --folder DIR

The drift run locks at -40 C, ramps the plant's temperature to 125 C in 2 ms and back in 2 ms,
holds -40 C for 0.4 ms, and prints drift_cycle_slips, drift_lol_flags and drift_time_error_ns,
the peak phase error at the PFD within 2 ms of the start of any code step. The parameter file
must hold the ring at -40 and 125 C. The cold start runs from reset to lock at N = 16 and prints
cold_start_lock_us (below).

On the plan's parameters with the made-up temperature spread of tests/cases/temperature_spread.json
(the ring 8% faster at -40 C and 8% slower at 125 C, tests/cases/plan_spread_params.json):

| N | Code steps | Slips | lol flags | Time error (ns) | CPU (s) |
|---|---|---|---|---|---|
| 8 | 11 | 0 | 0 | 0.483 | 51 |
| 10 | 14 | 0 | 0 | 0.382 | 55 |
| 12 | 13 | 0 | 0 | 0.417 | 54 |
| 14 | 16 | 0 | 0 | 0.353 | 54 |
| 16 | 17 | 0 | 0 | 0.308 | 52 |

In a scratch copy with soft_en cleared at reset, so that every step is abrupt, the same run at
N = 8 gave 1.69 ns with 11 steps. Note that pll_icp's flat table assumes 45 and 35 MHz/V while the
plan's ring has 63 and 49 MHz/V, so these runs have about 1.5 times the plan's loop gain. These
drift runs come from before the plant modelled the bias line and were not run again.

## Cold start

The cold start counts from the first reference edge after rst_n is released. It runs on for 200
cycles past the lock flag, and lock is taken at the later of the flag and the point where the
phase has settled: the first of at least 20 feedback edges in a row, up to the end of the run,
within 300 ps of their reference edges. Its time goes as follows, in reference cycles:

| Part | Set by | plan_params.json | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bias wait | sequencer, 64 cycles | 64 | 64 | 64 | 64 |
| search | sequencer, six trials of 36 cycles | 216 | 216 | 216 | 216 |
| range check | sequencer, 36 cycles after a result of 0 or 63 | 0 | 0 | 0 | 0 |
| hand-over | sequencer, div_rst held for 2 cycles | 2 | 2 | 2 | 2 |
| acquisition, hand-over to settled phase | loop, in the plant | 41 | 56 | 60 | 37 |
| lock count, hand-over to the lock flag | lock detector, 64 quiet cycles and the synchroniser | 66 | 66 | 66 | 66 |
| cold start | | 348, 6.96 us | 348, 6.96 us | 348, 6.96 us | 348, 6.96 us |
| ring at the hand-over, off N times the reference | | -1.22% | -2.16% | -0.96% | -1.07% |
| first feedback edge after the hand-over | | 1.04 ns late | 1.28 ns early | 1.27 ns early | 1.75 ns early |

The plan_params.json column comes from `python -m model.closed cold_start`, in under 2 s of CPU.
The tt, ss_hot and ff_cold columns come from one `signoff sim signoff/pll.toml model` at each
corner on the fitted schematic blocks of commit 5479ca6, with the bias line's time constants from
the ring_core_line block bench. The acquisition starts from the searched code at vmid, and the
peak phase error stays within 2.28 ns in every column (2.28, 1.27 and 1.75 ns at the three
corners).

The lock count is longer than the acquisition in every column, so the flag sets the figure. The
loop settles 5 to 25 cycles inside the count. The figure follows a corner only where the
acquisition outlasts the count (design note "Cold start: the same 6.96 us at every corner").
