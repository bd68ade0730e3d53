#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib oscillator.tcl]

set context [spice::context loop]
set vdd [dict get $context vdd]
lassign [oscillator::thresholds $vdd] low - high

set target 800e6         ;# output frequency
set ratio 16             ;# N, fast band
set prog 8               ;# P = N / 2
set icp 14               ;# pump units at N = 16
set reference_period 20e-9
set phase_step 2e-9      ;# feedback edge late by this much at the first comparison
set tolerance 300e-12    ;# locked phase error
set locked_cycles 20
set settle 3.0e-6        ;# simulated time after the hand-over

# PRESET CODE AND VCTRL
# Fast band at both window thresholds, every code, two runs side by side. The code that puts the
# target nearest the middle of its window is preset, with vctrl interpolated between the two.
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}
set sweeps [spice::run_all [list sweep_low [oscillator::deck $context sweep_low fast $low $codes] \
                                sweep_high [oscillator::deck $context sweep_high fast $high $codes]]]
set cpu [dict get $sweeps cpu]
set f_low [oscillator::frequencies $context [dict get $sweeps sweep_low] fast $codes]
set f_high [oscillator::frequencies $context [dict get $sweeps sweep_high] fast $codes]
set preset ""
foreach code $codes lower $f_low upper $f_high {
    if {$lower ne "" && $upper ne "" && $upper > $lower
        && ($preset eq "" || abs(($lower + $upper) / 2 - $target) < $distance)} {
        set preset $code
        set distance [expr {abs(($lower + $upper) / 2 - $target)}]
        set gain [expr {($upper - $lower) / ($high - $low)}]
        set vctrl [expr {$low + ($target - $lower) / $gain}]
    }
}
if {$preset eq ""} {
    puts stderr "no code of the fast band oscillated at both thresholds"
    exit 1
}
puts stderr [format "preset code %d, vctrl %.3f V, Kv %.1f MHz/V" $preset $vctrl [expr {$gain / 1e6}]]

# LOOP DECK
# The whole analog top from its supply. vctrl and the filter's C1 start at the preset and float
# with the pump off until the hand-over, when cp_en rises just after one reference edge, and
# div_rst falls so that the divider's first edge lands phase_step after the next one.
proc loop_deck {context name stop release handover reference_delay vctrl} {
    global preset icp prog vdd
    set lines [list "* lithe-strobe loop at [dict get $context corner]" [spice::includes $context]]
    lappend lines ".include \"[spice::path spice/pll_analog.spice]\""
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines [stimulus::reference $context reference $reference_delay]
    lappend lines "xpll VDD 0 reference clk_out fb_clk vctrl win_hi win_lo bias_en band code0 code1 code2 code3 code4 code5\
                   icp0 icp1 icp2 icp3 prog0 prog1 prog2 prog3 div_rst hold hold_sel0 hold_sel1 cp_en pll_analog"
    lappend lines "c_output clk_out 0 100f"

    # loads standing for the logic's input flops
    if {[dict get $context mode] eq "transistor"} {
        lappend lines "x_counter 0 fb_clk 0 0 0 vdd_logic vdd_logic counter_q sky130_fd_sc_hd__dfrtp_1"
        lappend lines "x_win_hi 0 win_hi 0 0 0 vdd_logic vdd_logic win_hi_q sky130_fd_sc_hd__dfrtp_1"
        lappend lines "x_win_lo 0 win_lo 0 0 0 vdd_logic vdd_logic win_lo_q sky130_fd_sc_hd__dfrtp_1"
    } else {
        lappend lines "c_counter fb_clk 0 3f" "c_win_hi win_hi 0 3f" "c_win_lo win_lo 0 3f"
    }

    foreach {signal value} [list bias_en 1 band 0 hold 0 hold_sel0 0 hold_sel1 0] {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [stimulus::driver $context code$bit code$bit [stimulus::level $context [expr {($preset >> $bit) & 1}]]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [stimulus::driver $context icp$bit icp$bit [stimulus::level $context [expr {($icp >> $bit) & 1}]]]
        lappend lines [stimulus::driver $context prog$bit prog$bit [stimulus::level $context [expr {($prog >> $bit) & 1}]]]
    }
    lappend lines [stimulus::driver $context div_rst div_rst [stimulus::step $context 1 0 $release]]
    lappend lines [stimulus::driver $context cp_en cp_en [stimulus::step $context 0 1 $handover]]

    lappend lines [oscillator::kick $context xpll.]
    lappend lines ".ic v(vctrl)=$vctrl v(xpll.xfilter.vc1)=$vctrl"
    lappend lines ".save v(reference) v(fb_clk) v(clk_out) v(vctrl) i(vdd)"
    lappend lines ".tran 20p [format %.7e $stop] 0 20p"
    lappend lines ".control" "set numdgt=10" "run"
    lappend lines "meas tran supply_current avg i(vdd) from=[format %.7e [expr {$stop - 400e-9}]] to=[format %.7e $stop]"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(reference) v(fb_clk) v(clk_out) v(vctrl)" ".endc" ".end"
    return [join $lines \n]
}

# DIVIDER LATENCY
# The loop held open, div_rst falling at release. The run is the loop deck up to the hand-over,
# so the ring reaches release at the same phase in both runs and the first feedback edge falls
# at the same time. A first run corrects vctrl by the frequency that the whole top runs at, since
# the sweep reads each code a few nanoseconds after its step.
set release 60e-9
set open_reference 5e-9  ;# first reference edge of the open-loop runs
set half_rise 50e-12     ;# the reference source's 100 ps edge to half swing
proc open_loop {name} {
    global context release vctrl cpu open_reference half_rise
    set run [spice::run $name [loop_deck $context $name [expr {$release + 100e-9}] $release 1e-6 $open_reference $vctrl]]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    set table [measure::read_table [dict get $run data]]
    set output {}
    foreach edge [oscillator::rising_edges $context $table v(clk_out)] {
        if {$edge > 40e-9} {
            lappend output $edge
        }
    }
    set first ""
    foreach edge [oscillator::rising_edges $context $table v(fb_clk)] {
        if {$edge > $release} {
            set first $edge
            break
        }
    }
    if {$first eq ""} {
        puts stderr "the divider gave no edge after div_rst fell"
        exit 1
    }

    # reference buffer delay, from the source's first edge at half swing
    set buffer [expr {[lindex [oscillator::rising_edges $context $table v(reference)] 0] - $open_reference - $half_rise}]
    return [list [measure::frequency $output] $first $buffer]
}
lassign [open_loop open_first] frequency first_feedback buffer
set vctrl [expr {$vctrl - ($frequency - $target) / $gain}]
lassign [open_loop open_preset] frequency first_feedback buffer
set latency [expr {$first_feedback - $release}]
puts stderr [format "preset vctrl %.3f V runs at %.2f MHz, divider latency %.3f ns" $vctrl [expr {$frequency / 1e6}] [expr {$latency * 1e9}]]

# HAND-OVER
# The reference edge that the PFD sees first lies phase_step ahead of the first feedback edge, at
# the PFD's inputs. cp_en rises just after the edge before it.
set first_edge [expr {$first_feedback - $phase_step - $buffer}]
set reference_delay [expr {fmod($first_edge - $half_rise, $reference_period)}]
set handover [expr {$first_edge - $reference_period + 1e-9}]
set stop [expr {$handover + $settle}]
set loop_run [spice::run loop [loop_deck $context loop $stop $release $handover $reference_delay $vctrl]]
set cpu [expr {$cpu + [dict get $loop_run cpu]}]

# FIGURES
# Times count from the hand-over. A loop that never locks prints no lock time, phase error or
# power.
set table [measure::read_table [dict get $loop_run data]]
set reference_edges {}
foreach edge [oscillator::rising_edges $context $table v(reference)] {
    if {$edge > $handover} {
        lappend reference_edges $edge
    }
}
set feedback_edges [oscillator::rising_edges $context $table v(fb_clk)]
set output_edges [oscillator::rising_edges $context $table v(clk_out)]
set errors [measure::phase_errors $reference_edges $feedback_edges]

# lock transient for the plots
set handle [open [file join $spice::folder phase.csv] w]
puts $handle "time_us,phase_error_ns"
foreach pair $errors {
    lassign $pair time error
    if {$error ne "none"} {
        puts $handle [format "%.5f,%.5f" [expr {($time - $handover) * 1e6}] [expr {$error * 1e9}]]
    }
}
close $handle
set handle [open [file join $spice::folder vctrl.csv] w]
puts $handle "time_us,vctrl_v"
set row 0
foreach time [dict get $table time] vctrl [dict get $table v(vctrl)] {
    if {$time > $handover - 50e-9 && [incr row] % 10 == 0} {
        puts $handle [format "%.5f,%.5f" [expr {($time - $handover) * 1e6}] $vctrl]
    }
}
close $handle
set initial [lindex $errors 0 1]
spice::figure initial_phase_error_ns [expr {$initial eq "none" ? "" : $initial * 1e9}]
set lock [measure::lock_time $reference_edges $feedback_edges $output_edges $ratio $tolerance $locked_cycles]
if {$lock eq ""} {
    puts stderr "the loop did not lock"
    spice::figure lock_time_us ""
    spice::figure static_phase_error_ps ""
    spice::figure power_mw ""
} else {
    if {![regexp {(?n)^supply_current\s*=\s*(\S+)} [dict get $loop_run log] -> current]} {
        error "the supply current measure is missing from the loop log"
    }
    spice::figure lock_time_us [expr {($lock - $handover) * 1e6}]
    spice::figure static_phase_error_ps [expr {abs([measure::static_phase_error $reference_edges $feedback_edges $locked_cycles]) * 1e12}]
    spice::figure power_mw [expr {-$current * $vdd * 1e3}]
}
spice::figure preset_code $preset %d
spice::figure preset_vctrl_v $vctrl
spice::figure divider_latency_ns [expr {$latency * 1e9}]
spice::figure cpu_s $cpu %.1f
