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
| band | out | 1 selects the slow band (N = 8 and 10) |
| code[5:0] | out | ring code |
| icp[3:0] | out | pump units |
| div_prog[3:0] | out | P = N / 2 |
| div_rst | out | clears the divider and the feedback counter |
| hold, hold_sel[1:0] | out | vctrl held at vmid (0), vlo (1) or vhi (2) |
| cp_en | out | PFD and pump enable |
| lock | out | lock indicator |

## Sequence

| State | Code | hold, hold_sel | cp_en | div_rst |
|---|---|---|---|---|
| off (run cleared) | 0 | 1, vmid | 0 | 1 |
| wait, 64 cycles | 1 | 1, vmid | 0 | 1 |
| search | 2 | 1, vmid | 0 | released for each trial |
| range check | 3 | 1, vlo or vhi | 0 | released for the trial |
| acquisition | 4 | 0 | 1 | 0 |
| tracking (locked) | 5 | 0 | 1 | 0 |
| manual | 6 | 0 | 1 | 0 |

Each trial holds div_rst for two cycles, releases it just after a rising edge and reads the
feedback count 32 cycles later through a two-flop synchroniser on the rising edge. The trial's
bit is cleared when the count reaches 32. The successive approximation runs from bit 5 to bit 0
in 36 cycles a bit. A result of 0 is tried again with vctrl held at vlo and a result of 63 at vhi,
and cal_err is set if the ring is still too fast, or still too slow, there. The search keeps
its result and goes on to acquisition either way.

Acquisition holds div_rst and vctrl for two cycles and then releases div_rst, hold and cp_en on
one rising edge. A write of a valid P restarts from the search, and with cal_en cleared the
sequence skips the search and closes the loop on the code in use.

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
SLOW_GAIN in the RTL). The anchor is the loop bench's setting at tt, 14 units of 15 uA at N = 16
against the schematic ring's 45 MHz/V at its preset code (design note "Loop gain at ss_hot"),
which is close to the plan's product of 140 uA and 63 MHz/V. Until the ring's gain is measured
over codes, both rows are flat: 45 MHz/V in the fast band and 35 MHz/V in the slow band, 45 MHz/V
scaled by the plan's band ratio of 49 to 63. icp is then 7, 9, 11, 12 and 14 in the fast band for
P = 4 to 8, and 9 and 11 in the slow band for P = 4 and 5. Because the searched code follows the
corner, gains entered by code group also correct the pump over corners. model/icp.py reads the
rule from the RTL for the loop model, and its test compares it with Icarus for every input.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | ctrl | run [0], cal_en [1], track_en [2], soft_en [3], manual [4] | 0x0F |
| 1 | divide | P [3:0]; a write outside 4 to 8 is refused and P kept | 8 |
| 2 | pump | icp [3:0]; written in manual mode, reads the icp in use | 14 |
| 3 | code | code [5:0], band [6]; written in manual mode, reads the code in use | 0x20 |
| 4 | status | lock [0], lol [1] (write 1 to clear), cal_err [2], at_limit [3], state [6:4] | 0 |
| 5 | ramp | soft-step length in units of 32 reference cycles | 8 |

Setting manual copies the band, code and icp in use into the manual settings, so nothing moves,
and closes the loop on them. Clearing it restarts from the search.

## Verification

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, bench/logic/run.py) runs
pll_ctrl in Icarus through cocotb around the loop plant of model/plant.py, with the ring, pump,
filter and divider from model/typical_params.json when the model bench has written it and from
the plan's parameters (tests/cases/plan_params.json) until then. Every figure below comes from
the model with the plan's parameters, none from the schematic or a layout.

| Cases | Check | Result |
|---|---|---|
| R1, 75 | search at every N, ring at 0.7 to 1.35 of typical, three start phases, locks with vctrl inside the window | all pass, vctrl 0.976 to 1.187 V, lock 348 to 384 cycles after reset |
| R2, 4 | targets 1% inside each end of the range give no flag, 3% outside set cal_err | all pass |
| R3, 10 | acquisition from -1.5 to +1.5% of residual frequency error locks within 256 cycles with no code step, and from 3.5% either way, beyond the window's reach, the code steps after 256 cycles and the loop locks | all pass, 66 to 94 cycles, and the first step 282 cycles after the hand-over |
| R4, 4 | a swallowed and an extra feedback edge each raise lol, lol clears on a 1, one ring period of phase raises nothing | all pass |
| R5, 3 | with the ring at the file's temperature given the made-up spread below, tracking from 27 to 125 C and back in 24,000 cycles steps softly up and down without lol, an abrupt step without soft_en, at_limit at code 63 | all pass |
| registers and manual, 11 | reset values, read-back of every field, run, divide with restart, bad P refused, manual band, code and icp | all pass |

The reset test (bench/logic/reset_tb.sv) holds rst_n low for three cycles and counts the output
bits, reg_rdata at every address included, that are unknown during reset or in the 200 cycles
after: none are. In the last run the bench printed failures = 0 and reset_unknown_bits = 0 in 17 s of
CPU. The planted fault tests/faults/gray_sample_rising.patch samples the lock detector's count on
the rising edge, and the bench then fails three cases (R4 nudge, R4 early slip, R5 tracking).

The drift and cold-start runs use the same harness:

    python -m model.closed drift --params FILE --n N --folder DIR
    python -m model.closed cold_start --params FILE --folder DIR

The drift run locks at -40 C, ramps the plant's temperature to 125 C in 2 ms and back in 2 ms,
holds -40 C for 0.4 ms, and prints drift_cycle_slips, drift_lol_flags and drift_time_error_ns,
the peak phase error at the PFD within 2 ms of the start of any code step. The parameter file
must hold the ring at -40 and 125 C. The cold start runs from reset to lock at N = 16 and prints
cold_start_lock_us.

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
plan's ring has 63 and 49 MHz/V, so these runs have about 1.5 times the plan's loop gain.

The cold start on tests/cases/plan_params.json locks on code 31 after 348 reference cycles, 6.96 us,
in 2 s of CPU.
