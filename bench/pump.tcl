#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib fits.tcl]
source [file join [file dirname [info script]] lib fitted.tcl]
source [file join [file dirname [info script]] lib ripple.tcl]

set context [spice::context pump]
set vdd [dict get $context vdd]

set target 800e6         ;# output frequency
set ratio 16             ;# N, fast band
set prog 8               ;# P = N / 2
set reference_period 20e-9
set first_comparison 40e-9
set settle 1.2e-6        ;# run after the hand-over
set cycles 8             ;# reference cycles measured at the end of the run
set steady 5e-12         ;# spread of the phase error over those cycles
set divider_delay 1e-9   ;# the fitted divider's delay, see below

# OSCILLATOR GAIN
# The code nearest the target, from a preset search of this bench's own at the loop bench's five
# levels of vctrl. With the window's three levels alone the search took code 39 at ss_hot where
# the loop took 38 (commit 9426a0e), since the two fits read the thresholds from different runs.
set levels [oscillator::fit_levels $vdd]
if {[catch {oscillator::preset $context fast $target $levels} found]} {
    puts stderr $found
    exit 1
}
set preset [dict get $found code]
set curve [dict get $found curve]
set vctrl [dict get $found vctrl]
set cpu [dict get $found cpu]
puts stderr [format "preset code %d, vctrl %.3f V, Kv %.1f MHz/V" $preset $vctrl [expr {[dict get $found gain] / 1e6}]]

# PUMP SETTING
# The loop's own setting at N = 16 and the preset code
set icp [fits::pump_setting $prog 0 $preset]
puts stderr "icp $icp from pll_icp"

# PUMP DECK
# As in the loop bench's settling run, the oscillator and dividers are the d_osc and d_fdiv
# fitted above, and the bias, PFD, pump, filter and window comparators are transistors, wired as
# in the analog top. A current probe sits between the pump's output and the filter. vctrl and
# C1 start at the preset, so the fitted oscillator starts at the target.
proc pump_deck {context name stop handover reference_delay vctrl models} {
    global preset icp prog vdd
    set logic [dict replace $context mode behavioural]
    set lines [list "* lithe-strobe pump bench at [dict get $context corner]" [spice::includes $context $models]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines [stimulus::reference $context reference $reference_delay]
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "xring VDD 0 ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core"
    lappend lines "xv2i VDD 0 vctrl vtail ifine v2i"
    lappend lines "xconvert VDD 0 ph0p ph0n ib_buf clk scl2cmos"
    lappend lines "xdiv2 VDD 0 clk div_rst clk_half div2"
    lappend lines "xdivider VDD 0 clk_half div_rst prog0 prog1 prog2 prog3 fb_clk divider"
    lappend lines "xpfd VDD 0 reference fb_clk cp_en up upb dn dnb pfd"
    lappend lines "xpump VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp pump_out cp"
    lappend lines "v_probe pump_out vctrl 0"
    lappend lines "xfilter VDD 0 vctrl vlo vmid vhi hold hold_sel0 hold_sel1 lpf"
    lappend lines "xwindow VDD 0 vctrl ib_cmp win_hi win_lo vlo vmid vhi wincomp"
    lappend lines "c_counter fb_clk 0 3f" "c_win_hi win_hi 0 3f" "c_win_lo win_lo 0 3f"

    lappend lines {*}[stimulus::held_inputs $context $logic $preset $icp $prog]
    lappend lines [stimulus::driver $logic div_rst div_rst [stimulus::level $context 0]]
    lappend lines [stimulus::driver $logic cp_en cp_en [stimulus::step $context 0 1 $handover]]

    set from [expr {$stop - $::cycles * $::reference_period}]
    lappend lines ".ic v(vctrl)=$vctrl v(xfilter.vc1)=$vctrl"
    lappend lines ".options klu"
    lappend lines ".save v(reference) v(fb_clk) v(vctrl) i(v_probe)"
    lappend lines ".tran 20p [format %.7e $stop] 0 200p"
    lappend lines ".control" "set numdgt=10" "run"
    lappend lines "meas tran pump_charge integ i(v_probe) from=[format %.7e $from] to=[format %.7e $stop]"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(reference) v(fb_clk) v(vctrl)" ".endc" ".end"
    return [join $lines \n]
}

# LOCKED RUN
# The fitted divider's delay only moves the feedback edges, and the reference is placed so that
# its source edge meets the first feedback edge after 40 ns. The reference buffer's delay is left
# as a small phase error for the loop to settle. The pump is enabled just after the reference
# edge before that.
set half_rise 50e-12
set models [fitted::models [file join $spice::folder fitted.spice] $levels $curve $ratio $divider_delay $vdd]
set index [expr {int(ceil(($first_comparison * $target - 0.5) / $ratio))}]
set first_edge [fitted::feedback_edge $target $ratio $divider_delay $index]
set reference_delay [expr {fmod($first_edge - $half_rise, $reference_period)}]
set handover [expr {$first_edge - $reference_period + 1e-9}]
set stop [expr {$handover + $settle}]
set run [spice::run locked [pump_deck $context locked $stop $handover $reference_delay $vctrl $models]]
set cpu [expr {$cpu + [dict get $run cpu]}]
set table [measure::read_table [dict get $run data]]

# LOCK
# Every comparison of the measured cycles must pair a feedback edge with its reference edge,
# and the phase error must hold still across them.
set reference_edges [oscillator::rising_edges $context $table v(reference)]
set feedback_edges [oscillator::rising_edges $context $table v(fb_clk)]
set errors {}
foreach pair [measure::phase_errors $reference_edges $feedback_edges] {
    lassign $pair time error
    if {$time > $stop - ($cycles + 0.5) * $reference_period} {
        lappend errors $error
    }
}
set locked [expr {[llength $errors] >= $cycles && "none" ni $errors}]
if {$locked} {
    set spread [expr {[measure::worst $errors max] - [measure::worst $errors min]}]
    set phase_error [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
    puts stderr [format "phase error %.1f ps, spread %.2f ps over the last %d comparisons" \
                     [expr {$phase_error * 1e12}] [expr {$spread * 1e12}] [llength $errors]]
    if {$spread > $steady} {
        puts stderr "the phase error has not settled"
        set locked 0
    }
} else {
    puts stderr "the loop did not hold lock over the last $cycles reference cycles: $errors"
}

# FIGURES
# Narrow-band FM: a ripple A cos(2 pi f_ref t) on vctrl moves the output frequency by Kv A, a
# modulation index of Kv A / f_ref, and each first sideband stands at half of that against the
# carrier, 20 log10(Kv A / (2 f_ref)). Kv is the fitted curve's slope at the mean vctrl of the
# measured cycles.
if {$locked} {
    set ripple [measure::ripple [dict get $table time] [dict get $table v(vctrl)] $reference_period $cycles]
    set gain [lindex [measure::interpolate $levels $curve [dict get $ripple mean]] 1]
    set amplitude [dict get $ripple amplitude]
    set spur [expr {$amplitude > 0 && $gain > 0 ? 20 * log10($gain * $amplitude / (2 / $reference_period)) : ""}]
    if {![regexp {(?n)^pump_charge\s*=\s*(\S+)} [dict get $run log] -> charge]} {
        error "the pump charge measure is missing from the run's log"
    }
    spice::figure ref_spur_dbc $spur
    spice::figure ripple_mv [expr {[dict get $ripple peak_to_peak] * 1e3}]
    spice::figure ripple_fundamental_mv [expr {$amplitude * 1e3}]
    spice::figure net_charge_fc [expr {$charge / $cycles * 1e15}]
    spice::figure phase_error_ps [expr {$phase_error * 1e12}]
    spice::figure vctrl_v [dict get $ripple mean]
    spice::figure gain_mhz_per_v [expr {$gain / 1e6}]
} else {
    foreach name {ref_spur_dbc ripple_mv ripple_fundamental_mv net_charge_fc phase_error_ps vctrl_v gain_mhz_per_v} {
        spice::figure $name ""
    }
}
spice::figure preset_code $preset %d
spice::figure icp_units $icp %d
spice::figure cpu_s $cpu %.1f
