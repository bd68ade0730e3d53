source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval oscillator {
    # Typical code-0 frequency and LSB of each band, from which each code's dwell is set
    variable estimate {slow {275e6 9.8e6} fast {380e6 12.7e6}}
    variable periods 8       ;# periods measured a code, at the typical estimate
    variable settle 12e-9    ;# left out after each code step, for the tails' bias line
    variable start 30e-9     ;# bias and ring start-up before the first code
}

# SCHEDULE
# Time of each code step and the window measured after it. The tails' bias line takes a few
# nanoseconds to settle after a step, so each window starts settle later. The measured part
# follows the typical frequency, so a code is measured over 6 to 10 periods across the corners.
proc oscillator::schedule {band codes} {
    variable estimate
    variable periods
    variable settle
    variable start
    lassign [dict get $estimate $band] base lsb
    set steps {}
    set starts {}
    set ends {}
    set time $start
    foreach code $codes {
        lappend steps $time
        lappend starts [expr {$time + $settle}]
        set time [expr {$time + $settle + $periods / ($base + $code * $lsb)}]
        lappend ends $time
    }
    return [list $steps $starts $ends]
}

# DECK
# ring_core with v2i, bias, scl2cmos and div2 as its load; vctrl held by a source. Bias outputs
# with no block here are loaded by resistors in place of their diodes.
proc oscillator::deck {context name band vctrl codes} {
    lassign [schedule $band $codes] steps starts ends
    set stop [lindex $ends end]
    set lines [list "* oscillator sweep, $band band, vctrl $vctrl V" [spice::includes $context]]
    lappend lines "vdd VDD 0 [dict get $context vdd]" "vdd_logic vdd_logic 0 [dict get $context vdd]"
    lappend lines "v_control vctrl 0 $vctrl"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_cp_load ib_cp 0 60k" "r_cmp_load ib_cmp 0 120k" "r_dcc_load ib_dcc 0 60k"
    lappend lines "xring VDD 0 ib_ring ifine band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_core"
    lappend lines "xv2i VDD 0 vctrl ib_v2i ifine v2i"
    lappend lines "xconvert VDD 0 ph0p ph0n ib_buf clk scl2cmos"
    lappend lines "xdiv2 VDD 0 clk div_rst clk_half div2"
    lappend lines "c_divider clk_half 0 5f"
    lappend lines [stimulus::driver $context bias_en bias_en [stimulus::level $context 1]]
    lappend lines [stimulus::driver $context div_rst div_rst [stimulus::level $context 0]]
    lappend lines [stimulus::driver $context band band [stimulus::level $context [expr {$band eq "slow"}]]]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [stimulus::driver $context code$bit code$bit [stimulus::pwl_bit $context $steps $codes $bit]]
    }
    lappend lines [kick $context ""]
    lappend lines ".save v(clk)"
    lappend lines ".tran 20p [format %.7e $stop] 0 20p"
    lappend lines ".control" "set numdgt=10" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(clk)" ".endc" ".end"
    return [join $lines \n]
}

# FREQUENCIES
# Frequency of each code from one run of the deck above; an empty entry where a code did not
# oscillate.
proc oscillator::frequencies {context result band codes} {
    lassign [schedule $band $codes] steps starts ends
    set table [measure::read_table [dict get $result data]]
    return [measure::segment_frequencies [rising_edges $context $table v(clk)] $starts $ends 0]
}

# Rising edges of a CMOS node at half the supply
proc oscillator::rising_edges {context table column} {
    return [measure::edges [dict get $table time] [dict get $table $column] [expr {[dict get $context vdd] / 2.0}] rise]
}

# START
# The balanced point of the ring is its only equilibrium, so the operating point is taken with
# one phase held apart and the ring starts from there.
proc oscillator::kick {context path} {
    if {[dict get $context mode] ne "transistor"} {
        return ""
    }
    set high [expr {[dict get $context vdd] - 0.2}]
    return ".ic v(${path}ph0p)=$high v(${path}ph0n)=0.9"
}

# Window thresholds at the corner's supply, from the ladder's ratios (0.70 and 1.20 V at 1.71 V)
proc oscillator::thresholds {vdd} {
    return [list [expr {$vdd * 0.70 / 1.71}] [expr {$vdd * 0.95 / 1.71}] [expr {$vdd * 1.20 / 1.71}]]
}
