#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib fits.tcl]
source [file join [file dirname [info script]] lib fitted.tcl]

namespace eval loop {}

proc loop::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# LOCK VOLTAGE
# The line through two open-loop points {vctrl frequency}, as {vctrl slope} where it gives the
# target. The top's frequency must rise with vctrl between them.
proc loop::secant {first second target} {
    if {[llength $first] != 2 || [llength $second] != 2} {
        error "secant: each point is {vctrl frequency}, not '$first' and '$second'"
    }
    lassign $first v0 f0
    lassign $second v1 f1
    if {[number $v1 secant] == [number $v0 secant]} {
        error "secant: both points at $v0 V"
    }
    set slope [expr {([number $f1 secant] - [number $f0 secant]) / double($v1 - $v0)}]
    if {$slope <= 0} {
        error "secant: the frequency falls or stays as vctrl rises ($f0 Hz at $v0 V, $f1 Hz at $v1 V)"
    }
    return [list [line_at [list $f0 $v0] [list $f1 $v1] [number $target secant]] $slope]
}

# The value at x on the line through two points {x value}
proc loop::line_at {first second x} {
    lassign $first x0 y0
    lassign $second x1 y1
    foreach value [list $x0 $y0 $x1 $y1 $x] {
        number $value line_at
    }
    if {$x1 == $x0} {
        error "line_at: both points at $x0"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# OPEN FREQUENCY IN A WINDOW
# From the first to the last rising edge inside start to end, which must hold least edges or more
proc loop::window_frequency {edges start end {least 8}} {
    number $start window_frequency
    number $end window_frequency
    set inside {}
    foreach edge $edges {
        if {[number $edge window_frequency] >= $start && $edge <= $end} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < $least} {
        error "window_frequency: [llength $inside] edges from $start to $end s, fewer than $least"
    }
    return [measure::frequency $inside]
}

# The procedures above are sourced alone by the tests.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set context [spice::context loop]
set vdd [dict get $context vdd]
set levels [oscillator::fit_levels $vdd]

set target 800e6         ;# output frequency
set ratio 16             ;# N, fast band
set prog 8               ;# P = N / 2
set reference_period 20e-9
set settling_step 2e-9   ;# feedback edge late by this much at the settling run's first comparison
set transistor_step 200e-12  ;# the same for the transistor run, which starts inside the lock window
set tolerance 300e-12    ;# locked phase error
set locked_cycles 20
set settle 4.0e-6        ;# settling run after the hand-over
set transistor_cycles 10 ;# reference cycles of the transistor run after the hand-over
set correction_error 100e-12  ;# least phase error whose vctrl step is judged

# PRESET CODE
# The code nearest the target held at five levels of vctrl (oscillator::fit_levels).
if {[catch {oscillator::preset $context fast $target $levels} found]} {
    puts stderr $found
    exit 1
}
set preset [dict get $found code]
set curve [dict get $found curve]
set vctrl [dict get $found vctrl]
set gain [dict get $found gain]
set cpu [dict get $found cpu]
puts stderr [format "preset code %d, vctrl %.3f V, Kv %.1f MHz/V" $preset $vctrl [expr {$gain / 1e6}]]
# The preset's fit run at the window's three levels gives the model its ring lag.
oscillator::lag_file $context fast $preset $levels [file join $spice::folder ring_lag.csv]

# PUMP SETTING
# The logic's rule at N = 16 and the preset code, from pll_icp run in Icarus
set icp [fits::pump_setting $prog 0 $preset]
puts stderr "icp $icp from pll_icp"

# LOOP DECK
# The whole analog top from its supply. vctrl and the filter's C1 start at the preset and float
# with the pump off until the hand-over, when cp_en rises just after one reference edge, and
# div_rst falls so that the divider's first edge lands a phase step after the next one. On
# transistors the logic's inputs come from kit buffers and the logic's input flops load
# fb_clk, win_hi and win_lo; the settling run takes them as ideal sources and capacitors.
proc loop_deck {context name stop release handover reference_delay vctrl {fitted ""}} {
    global preset icp prog vdd
    set transistors [expr {$fitted eq "" && [dict get $context mode] eq "transistor"}]
    set mode [expr {$transistors ? $context : [dict replace $context mode behavioural]}]
    set lines [list "* lithe-strobe loop at [dict get $context corner]" [spice::includes $context $fitted]]
    lappend lines ".include \"[spice::path spice/pll_analog.spice]\""
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines [stimulus::reference $context reference $reference_delay]
    lappend lines "xpll VDD 0 reference clk_out fb_clk vctrl win_hi win_lo bias_en band code0 code1 code2 code3 code4 code5\
                   icp0 icp1 icp2 icp3 prog0 prog1 prog2 prog3 div_rst hold hold_sel0 hold_sel1 cp_en filt_fast pll_analog"
    lappend lines "c_output clk_out 0 100f"

    if {$transistors} {
        lappend lines "x_counter 0 fb_clk 0 0 0 vdd_logic vdd_logic counter_q sky130_fd_sc_hd__dfrtp_1"
        lappend lines "x_win_hi 0 win_hi 0 0 0 vdd_logic vdd_logic win_hi_q sky130_fd_sc_hd__dfrtp_1"
        lappend lines "x_win_lo 0 win_lo 0 0 0 vdd_logic vdd_logic win_lo_q sky130_fd_sc_hd__dfrtp_1"
    } else {
        lappend lines "c_counter fb_clk 0 3f" "c_win_hi win_hi 0 3f" "c_win_lo win_lo 0 3f"
    }

    lappend lines {*}[stimulus::held_inputs $context $mode $preset $icp $prog]
    lappend lines [stimulus::driver $mode div_rst div_rst [stimulus::step $context 1 0 $release]]
    lappend lines [stimulus::driver $mode cp_en cp_en [stimulus::step $context 0 1 $handover]]

    lappend lines ".ic v(vctrl)=$vctrl v(xpll.xfilter.vc1)=$vctrl"
    lappend lines ".options klu"
    if {$fitted eq ""} {
        lappend lines [oscillator::kick $context xpll.]
        lappend lines ".save v(reference) v(fb_clk) v(clk_out) v(vctrl) i(vdd)"
        lappend lines ".tran 20p [format %.7e $stop] 0 20p"
        lappend lines ".control" "set numdgt=10" "run"
        lappend lines "meas tran supply_current avg i(vdd) from=[format %.7e [expr {$stop - 5 * 20e-9}]] to=[format %.7e $stop]"
        lappend lines "set wr_singlescale" "set wr_vecnames"
        lappend lines "wrdata $name.data v(reference) v(fb_clk) v(clk_out) v(vctrl)" ".endc" ".end"
    } else {
        lappend lines ".save v(reference) v(fb_clk) v(vctrl)"
        lappend lines ".tran 20p [format %.7e $stop] 0 500p"
        # Fifteen digits: at an XSPICE edge the solver can take steps under 1e-16 s, which ten
        # digits print as one time twice (tt on the ring with one tail stack, review X2)
        lappend lines ".control" "set numdgt=15" "run" "eprvcd xpll.clk > $name.vcd"
        lappend lines "set wr_singlescale" "set wr_vecnames"
        lappend lines "wrdata $name.data v(reference) v(fb_clk) v(vctrl)" ".endc" ".end"
    }
    return [join $lines \n]
}

# Reference edges after the hand-over, and the feedback and output edges of a run
proc loop_edges {table handover output} {
    global context
    set reference {}
    foreach edge [oscillator::rising_edges $context $table v(reference)] {
        if {$edge > $handover} {
            lappend reference $edge
        }
    }
    return [list $reference [oscillator::rising_edges $context $table v(fb_clk)] $output]
}

# OPEN LOOP
# The transistor loop held open, div_rst falling at release, gives the frequency that the whole
# top runs at with its divider running, the divider's latency and the reference buffer's delay.
# The transistor run is the same deck up to its hand-over, so its ring reaches release at the
# same phase and its first feedback edge falls at the same time. The ring runs within 0.1% of
# its final frequency 5 ns after the start, so div_rst falls at 20 ns.
set release 20e-9
set open_reference 5e-9  ;# first reference edge of the open-loop run
set half_rise 50e-12     ;# the reference source's 100 ps edge to half swing
set open_start [expr {$release + 5e-9}]  ;# output edges from here give the open frequency

# One open-loop run at a vctrl, as a dict of its frequency, output edges, first feedback edge and table
proc open_run {name start} {
    global context release open_reference open_start cpu
    set run [spice::run $name [loop_deck $context $name [expr {$release + 40e-9}] $release 1e-6 $open_reference $start]]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    set table [measure::read_table [dict get $run data]]
    set output {}
    foreach edge [oscillator::rising_edges $context $table v(clk_out)] {
        if {$edge > $open_start} {
            lappend output $edge
        }
    }
    set first_feedback ""
    foreach edge [oscillator::rising_edges $context $table v(fb_clk)] {
        if {$edge > $release} {
            set first_feedback $edge
            break
        }
    }
    if {$first_feedback eq "" || [lindex $output 0] >= $first_feedback} {
        puts stderr "the divider gave no edge after div_rst fell in the $name run"
        exit 1
    }
    return [dict create frequency [measure::frequency $output] output $output \
                first_feedback $first_feedback table $table]
}

set open [open_run open $vctrl]
set frequency [dict get $open frequency]
set output [dict get $open output]
set first_feedback [dict get $open first_feedback]
set table [dict get $open table]

# The feedback edge's place among the output edges, which the fitted divider keeps, so that
# output edges fall in the same place against the reference in both runs.
foreach edge $output {
    if {$edge <= $first_feedback} {
        set before $edge
    }
}
set divider_delay [expr {$first_feedback - $before + 1.0 / $frequency - 50e-12}]
set latency [expr {$first_feedback - $release}]
set buffer [expr {[lindex [oscillator::rising_edges $context $table v(reference)] 0] - $open_reference - $half_rise}]
puts stderr [format "the top runs at %.2f MHz at the preset, divider latency %.3f ns, reference buffer %.1f ps" \
                 [expr {$frequency / 1e6}] [expr {$latency * 1e9}] [expr {$buffer * 1e12}]]

# LOCK VOLTAGE
# The preset's fitted chord, scaled to the open run, misses the top's slope by up to 15%, which
# left the transistor run 0.03 to 0.08% off 800 MHz (the design review, D4). A second open run at
# the chord's estimate gives the secant, and the lock voltage is taken on it. The first feedback
# edge is taken on the same line, unless the two runs' first feedback edges are different output
# edges, when the chord run's is scaled with the ring's period.
set scale [expr {$frequency / $target}]
set chord_vctrl [expr {$vctrl + ($target - $frequency) / ($gain * $scale)}]
set chord [open_run open_chord $chord_vctrl]
set chord_frequency [dict get $chord frequency]
if {[catch {loop::secant [list $vctrl $frequency] [list $chord_vctrl $chord_frequency] $target} found]} {
    puts stderr "the lock voltage: $found"
    exit 1
}
lassign $found lock_vctrl lock_gain
set chord_feedback [dict get $chord first_feedback]
if {abs($chord_feedback - $first_feedback * $frequency / $chord_frequency) < 0.25 / $target} {
    set lock_feedback [loop::line_at [list $vctrl $first_feedback] [list $chord_vctrl $chord_feedback] $lock_vctrl]
} else {
    set lock_feedback [expr {$chord_feedback * $chord_frequency / $target}]
}
puts stderr [format "the top runs at %.3f MHz at the chord's %.4f V, secant %.1f MHz/V to a lock voltage of %.4f V" \
                 [expr {$chord_frequency / 1e6}] $chord_vctrl [expr {$lock_gain / 1e6}] $lock_vctrl]

# SETTLING RUN
# Fitted oscillator and dividers with every other block on transistors, from a 2 ns phase error.
# The fitted curve is scaled by the open-loop run, so that it runs at the top's frequency. The
# fitted divider runs from the start, so cp_en rises just after the feedback edge that precedes
# the first comparison.
set fitted_curve {}
foreach value $curve {
    lappend fitted_curve [format %.6e [expr {$value * $scale}]]
}
set models [fitted::models [file join $spice::folder fitted.spice] $levels $fitted_curve $ratio $divider_delay $vdd]
set index [expr {int(ceil((2 * $release * $frequency - 0.5) / $ratio))}]
set first_edge [expr {[fitted::feedback_edge $frequency $ratio $divider_delay $index] - $settling_step - $buffer}]
set reference_delay [expr {fmod($first_edge - $half_rise, $reference_period)}]
set handover [expr {$first_edge - $reference_period + $settling_step + 1e-9}]
set run [spice::run settling [loop_deck $context settling [expr {$handover + $settle}] $release $handover $reference_delay $vctrl $models]]
set cpu [expr {$cpu + [dict get $run cpu]}]
set table [measure::read_table [dict get $run data]]
set swing [list [measure::worst [dict get $table v(vctrl)] min] [measure::worst [dict get $table v(vctrl)] max]]
lassign [loop_edges $table $handover [measure::read_vcd_edges [file join $spice::folder settling.vcd] xpll.clk]] \
    reference_edges feedback_edges output_edges
set errors [measure::phase_errors $reference_edges $feedback_edges]
set lock [measure::lock_time $reference_edges $feedback_edges $output_edges $ratio $tolerance $locked_cycles]
set initial [lindex $errors 0 1]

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
set last -1.0
foreach time [dict get $table time] value [dict get $table v(vctrl)] {
    if {$time > $handover - 50e-9 && $time - $last >= 2e-9} {
        puts $handle [format "%.5f,%.5f" [expr {($time - $handover) * 1e6}] $value]
        set last $time
    }
}
close $handle

# TRANSISTOR RUN
# Every block on transistors for ten reference cycles, from the lock voltage and a phase step
# inside the lock window. Each cycle must hold N output cycles and a phase error inside the
# window, and each comparison of 100 ps or more must step vctrl the way that corrects it.
# vctrl and C1 are forced only while the operating point is found (.ic without uic), so a bias
# line behind a slow filter starts settled.
set first_edge [expr {$lock_feedback - $transistor_step - $buffer}]
set reference_delay [expr {fmod($first_edge - $half_rise, $reference_period)}]
set transistor_handover [expr {$first_edge - $reference_period + 1e-9}]
set stop [expr {$first_edge + $transistor_cycles * $reference_period + 6e-9}]
set run [spice::run transistor [loop_deck $context transistor $stop $release $transistor_handover $reference_delay $lock_vctrl]]
set cpu [expr {$cpu + [dict get $run cpu]}]
set table [measure::read_table [dict get $run data]]
lassign [loop_edges $table $transistor_handover [oscillator::rising_edges $context $table v(clk_out)]] \
    transistor_reference transistor_feedback transistor_output
set transistor_errors [measure::phase_errors $transistor_reference $transistor_feedback]

# Open frequency at the lock voltage
# Up to its first comparison the transistor run is the open-loop deck at the lock voltage, with
# the pump enabled but not yet driven. That window is about 14 ns, so the chord run is measured
# over the same span from the same start, and its difference from the chord run's 35 ns is printed
# as the window's own error.
set lock_open ""
set window_error ""
if {[llength $transistor_reference] > 0} {
    set window_end [lindex $transistor_reference 0]
    if {[catch {loop::window_frequency [oscillator::rising_edges $context $table v(clk_out)] $open_start $window_end} found]} {
        puts stderr "the open frequency at the lock voltage: $found"
    } else {
        set lock_open $found
    }
    if {![catch {loop::window_frequency [dict get $chord output] $open_start $window_end} found]} {
        set window_error [expr {($found - $chord_frequency) / $chord_frequency * 1e6}]
    }
}
if {$lock_open ne ""} {
    puts stderr [format "the top runs at %.4f MHz at the lock voltage, from %.1f to %.1f ns of the transistor run" \
                     [expr {$lock_open / 1e6}] [expr {$open_start * 1e9}] [expr {$window_end * 1e9}]]
}
if {$window_error ne ""} {
    puts stderr [format "the same span of the chord run is %+.0f ppm off its whole window" $window_error]
}
set first_error [lindex $transistor_errors 0 1]
set counts [measure::cycle_counts $transistor_reference $transistor_output]
set corrections [measure::corrections $transistor_errors [dict get $table time] [dict get $table v(vctrl)] \
                     $correction_error 1e-9 5e-9]
set held [expr {[llength $counts] >= $transistor_cycles}]
foreach count $counts {
    if {$count != $ratio} {
        set held 0
    }
}
set worst 0.0
foreach pair $transistor_errors {
    set error [lindex $pair 1]
    if {$error eq "none"} {
        set held 0
    } else {
        set worst [expr {max($worst, abs($error))}]
    }
}
set wrong 0
foreach pair $corrections {
    lassign $pair error step
    if {$error * $step <= 0} {
        incr wrong
    }
}
set corrected [expr {[llength $corrections] > 0 && $wrong == 0}]
puts stderr [format "transistor run: %d cycles counted %s, worst phase error %.1f ps, %d of %d corrections of the right sign" \
                 [llength $counts] [lsort -unique $counts] [expr {$worst * 1e12}] \
                 [expr {[llength $corrections] - $wrong}] [llength $corrections]]

# MODEL AGAINST TRANSISTORS
# The loop model with this bench's own fits (pump, filter, comparators, divider and PFD from the
# fit library, the pump's charge law at the loop's setting and lock voltage, and the preset
# code's tuning curve as the settling run's oscillator has it, moved to 800 MHz at the lock
# voltage for the transistor run) runs from the same code, vctrl and first phase error as each
# run, and is compared with it cycle by cycle. The row reads the transistor run, and the settling
# run's comparison is printed beside it.
proc write_errors {path errors} {
    set handle [open $path w]
    puts $handle "cycle,error_ns"
    set index 0
    foreach pair $errors {
        set error [lindex $pair 1]
        puts $handle "$index,[expr {$error eq "none" ? "" : [format %.6f [expr {$error * 1e9}]]}]"
        incr index
    }
    close $handle
}

set handle [open [file join $spice::folder preset.data] w]
puts $handle "vctrl_v frequency_hz"
foreach level $levels value $fitted_curve {
    puts $handle "$level $value"
}
close $handle
write_errors [file join $spice::folder settling_errors.csv] $errors
write_errors [file join $spice::folder transistor_errors.csv] $transistor_errors
set agreement {}
if {[dict get $context mode] ne "transistor"} {
    puts stderr "the behavioural loop has no block fits, so the model is not compared"
} else {
    set settings [dict create preset_vctrl_v $lock_vctrl offset_icp $icp]
    set cpu [expr {$cpu + [fits::run $context {pump filter window divider pfd offset} $settings]}]
    set python [fits::python]
    set ::env(PYTHONPATH) $spice::root

    # The transistor comparison's ring runs at 800 MHz at the measured lock voltage, and the
    # settling comparison's follows the scaled curve around the chord's estimate, where the
    # settling run's oscillator locks.
    set comparisons [list \
        step_error_pct transistor $lock_vctrl [list --preset-vctrl $lock_vctrl --preset-hz $target] model_params.json \
        settling_step_error_pct settling $vctrl [list --preset-vctrl $chord_vctrl] model_settling_params.json]
    foreach {name which start anchor params} $comparisons {
        set params [file join $spice::folder $params]
        if {[catch {exec $python -m model.fit $spice::folder --out $params {*}$anchor 2>@ stderr} problem]} {
            puts stderr $problem
            lappend agreement "$name = nan"
            continue
        }
        lappend agreement [exec $python -m model.step --params $params \
                               --band fast --code $preset --n $ratio --icp $icp --vctrl $start \
                               --transistor [file join $spice::folder ${which}_errors.csv] --name $name \
                               --out [file join $spice::folder model_${which}.csv] 2>@ stderr]
    }
}

# FIGURES
# Times count from the hand-over. The lock time and static phase error come from the settling
# run, and power from the transistor run in lock. A loop that fails either run prints no lock
# time, phase error or power.
spice::figure initial_phase_error_ns [expr {$initial eq "none" ? "" : $initial * 1e9}]
if {$lock eq "" || !$held || !$corrected} {
    puts stderr [expr {$lock eq "" ? "the settling run did not lock" : "the transistor run did not hold lock"}]
    spice::figure lock_time_us ""
    spice::figure static_phase_error_ps ""
    spice::figure power_mw ""
} else {
    if {![regexp {(?n)^supply_current\s*=\s*(\S+)} [dict get $run log] -> current]} {
        error "the supply current measure is missing from the transistor run's log"
    }
    spice::figure lock_time_us [expr {($lock - $handover) * 1e6}]
    spice::figure power_mw [expr {-$current * $vdd * 1e3}]

    # The static phase error is printed only from a settled window: the drift of the phase error
    # across the last 20 cycles must be at most a quarter of the figure (1 ps where it is smaller).
    set static [measure::static_phase_error $reference_edges $feedback_edges $locked_cycles]
    set drift [measure::window_drift $reference_edges $feedback_edges $locked_cycles]
    puts stderr [format "static phase error %.1f ps, drift %.2f ps across its window" [expr {$static * 1e12}] [expr {$drift * 1e12}]]
    spice::figure static_phase_error_ps [expr {[measure::settled $static $drift] ? abs($static) * 1e12 : ""}]
    spice::figure static_window_drift_ps [expr {$drift * 1e12}]
}
foreach line $agreement {
    puts $line
}
spice::figure pump_units $icp %d
spice::figure transistor_cycles [llength $counts] %d
spice::figure transistor_phase_error_max_ps [expr {$worst * 1e12}]
spice::figure transistor_first_error_ps [expr {[string is double -strict $first_error] ? $first_error * 1e12 : ""}]
spice::figure transistor_step_miss_ps [expr {[string is double -strict $first_error] ? ($first_error - $transistor_step) * 1e12 : ""}]
spice::figure lock_vctrl_v $lock_vctrl
spice::figure lock_gain_mhz_per_v [expr {$lock_gain / 1e6}]
spice::figure lock_open_frequency_mhz [expr {$lock_open eq "" ? "" : $lock_open / 1e6}] %.4f
spice::figure lock_open_error_ppm [expr {$lock_open eq "" ? "" : ($lock_open - $target) / $target * 1e6}] %.0f
spice::figure lock_window_error_ppm $window_error %.0f
spice::figure transistor_corrections [expr {[llength $corrections] - $wrong}] %d
spice::figure settling_vctrl_min_v [lindex $swing 0]
spice::figure settling_vctrl_max_v [lindex $swing 1]
spice::figure preset_code $preset %d
spice::figure preset_vctrl_v $vctrl
spice::figure preset_gain_mhz_per_v [expr {$gain / 1e6}]
spice::figure open_loop_error_pct [expr {($frequency - $target) / $target * 100}]
spice::figure divider_latency_ns [expr {$latency * 1e9}]
spice::figure cpu_s $cpu %.1f
