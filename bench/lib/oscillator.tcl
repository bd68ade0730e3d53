source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval oscillator {
    # Typical code-0 frequency and LSB of each band, from which each code's dwell is set: the
    # extracted ring core at ss_hot, 0.75 of the schematic's estimate (200 and 14.5, 260 and
    # 18.5 MHz) that served before the ring was drawn (the extraction ratio note)
    variable estimate {slow {150e6 10.875e6} fast {195e6 13.875e6}}
    variable periods 5       ;# typical periods that each code is held
    variable settle 2        ;# of those, left out after the step
    variable settle_least 10e-9 ;# least time left out, for the replica's amplifier and the fine line
    # Start-up before the first code. The ring starts from its operating point, and its period
    # is within 0.05% of the settled one from its first cycle at tt and ss_hot. The preset search
    # keeps its 30 ns, so that the loop and pump benches, which place their runs from its
    # readings to the picosecond, read the same points of the 20 ps grid as before.
    variable start 12e-9
    variable preset_start 30e-9
    variable fit_settle 30e-9   ;# after each step of vctrl in a fit (see FIT)
}

# SCHEDULE
# Time of each code step and the window measured after it. Each code is held for five periods of
# its typical frequency, and the first two, or 10 ns where they are shorter, are left out. A code
# step moves vbp by a few mV, and the replica's amplifier takes about 6 ns to settle the glitch
# of a major carry. On the extracted ring a falling code0_on also kicks the fine line by 50 mV
# through the wiring beside it, which recovers with a time constant of about 3.5 ns (47 to 48
# read 8 MHz low 6 ns after the step at tt, 1.3 MHz low after 10 ns).
proc oscillator::schedule {band codes {begin ""}} {
    variable estimate
    variable periods
    variable settle
    variable settle_least
    lassign [dict get $estimate $band] base lsb
    set settles {}
    set windows {}
    foreach code $codes {
        set period [expr {1.0 / ($base + $code * $lsb)}]
        lappend settles [expr {max($settle * $period, $settle_least)}]
        lappend windows [expr {($periods - $settle) * $period}]
    }
    return [timeline $settles $windows $begin]
}

# Steps, window starts and window ends of a run that starts at begin (start unless given) and
# holds each step for its settling time and then its window.
proc oscillator::timeline {settles windows {begin ""}} {
    variable start
    set steps {}
    set starts {}
    set ends {}
    set time [expr {$begin eq "" ? $start : $begin}]
    foreach settling $settles window $windows {
        lappend steps $time
        lappend starts [expr {$time + $settling}]
        set time [expr {$time + $settling + $window}]
        lappend ends $time
    }
    return [list $steps $starts $ends]
}

# DECK
# ring_core with v2i, bias, scl2cmos and div2 as its load; vctrl from a source. Bias outputs
# with no block here are loaded by resistors in place of their diodes. The band and code inputs
# are ideal sources with 200 ps edges, since kit buffers would add an eighth to the devices of
# every time point. Each code source has 1 kOhm in series, about a logic driver's output. A code
# sweep holds filt_fast asserted, as the band search does, and a run at one code holds it low,
# as in lock.
proc oscillator::deck {context name band vctrl codes {begin ""}} {
    lassign [schedule $band $codes $begin] steps starts ends
    set waves {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend waves [stimulus::pwl_bit $context $steps $codes $bit 200e-12]
    }
    return [circuit $context $name "* oscillator sweep, $band band, vctrl $vctrl V" $band "dc $vctrl" $waves [lindex $ends end] 1]
}

proc oscillator::circuit {context name title band control code_waves stop {filt_fast 0}} {
    set lines [list $title [spice::includes $context]]
    lappend lines "vdd VDD 0 [dict get $context vdd]" "vdd_logic vdd_logic 0 [dict get $context vdd]"
    lappend lines "v_control vctrl 0 $control"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_cp_load ib_cp 0 60k" "r_cmp_load ib_cmp 0 120k" "r_dcc_load ib_dcc 0 60k"
    lappend lines "xring VDD 0 ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core"
    lappend lines "xv2i VDD 0 vctrl vtail ifine v2i"
    lappend lines "xconvert VDD 0 ph0p ph0n ib_buf clk scl2cmos"
    lappend lines "xdiv2 VDD 0 clk div_rst clk_half div2"
    lappend lines "c_divider clk_half 0 5f"
    lappend lines "v_bias_en bias_en 0 [stimulus::level $context 1]"
    lappend lines "v_div_rst div_rst 0 [stimulus::level $context 0]"
    lappend lines "v_band band 0 [stimulus::level $context [expr {$band eq "slow"}]]"
    lappend lines "v_filt_fast filt_fast 0 [stimulus::level $context $filt_fast]"
    foreach wave $code_waves bit {0 1 2 3 4 5} {
        lappend lines "v_code$bit code${bit}_source 0 $wave" "r_code$bit code${bit}_source code$bit 1k"
    }
    lappend lines [kick $context ""]
    lappend lines ".save v(clk)"
    # At the default reltol the extracted ring's slow-band sweep at ss_hot stopped with a time step
    # too small at the step from 55 to 56, with or without the code sources' resistors; 5e-4 runs.
    lappend lines ".options klu reltol=5e-4"
    lappend lines ".tran 20p [format %.7e $stop] 0 20p"
    lappend lines ".control" "set numdgt=10" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(clk)" ".endc" ".end"
    return [join $lines \n]
}

# FIT
# One code held while vctrl steps through the given levels, for the loop's preset and its
# fitted oscillator. After each step the V2I and the fine line settle for fit_settle, and the
# level is then measured over 16 periods of the typical estimate. On the extracted ring core the
# ring's frequency follows a step of vctrl about 3 ns late and then with a time constant of about
# 10 ns: at tt, code 31 of the fast band, the step from 0.737 to 1.0 V was within 0.03% of its
# settled 810.7 MHz after 35 ns, while 6 ns of settling read 806.8 MHz and the level below
# 772.1 MHz for a settled 780.5 (doc/notes/loop-fit-settling.md).
proc oscillator::fit_schedule {band code levels} {
    variable estimate
    variable preset_start
    variable fit_settle
    lassign [dict get $estimate $band] base lsb
    set window [expr {16.0 / ($base + $code * $lsb)}]
    return [timeline [lrepeat [llength $levels] $fit_settle] [lrepeat [llength $levels] $window] $preset_start]
}

proc oscillator::fit_deck {context name band code levels} {
    lassign [fit_schedule $band $code $levels] steps starts ends
    set points [list 0 [lindex $levels 0]]
    foreach time [lrange $steps 1 end] from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        lappend points [format %.7e $time] $from [format %.7e [expr {$time + 200e-12}]] $to
    }
    set waves {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend waves [stimulus::level $context [expr {($code >> $bit) & 1}]]
    }
    return [circuit $context $name "* oscillator fit, $band band, code $code" $band "pwl([join $points { }])" $waves [lindex $ends end]]
}

proc oscillator::fit_frequencies {context result band code levels} {
    return [window_frequencies $context $result [fit_schedule $band $code $levels]]
}

# One code's fit run: its frequency at each level ("" where it did not oscillate) and the CPU time
proc oscillator::fit_code {context band code levels} {
    set run [spice::run fit$code [fit_deck $context fit$code $band $code $levels]]
    return [list [fit_frequencies $context $run $band $code $levels] [dict get $run cpu]]
}

# LAG RUN
# The steps and rising edges of one code's fit run, for the model's ring lag (the model's fit,
# RING LAG): the start of each of the levels first to last, and every edge from the first's start
# to the last's end. The fit of the loop's preset runs five levels, and the window's three
# (1 to 3) are written, since below and above the window the V2I leaves its linear range.
proc oscillator::lag_file {context band code levels path {first 1} {last 3}} {
    if {$first < 0 || $last <= $first || $last >= [llength $levels]} {
        error "lag_file: levels $first to $last of a fit of [llength $levels]"
    }
    lassign [fit_schedule $band $code $levels] steps starts ends
    set table [measure::read_table [file join $spice::folder fit$code.data]]
    set begin [lindex $steps $first]
    set end [lindex $ends $last]
    set handle [open $path w]
    puts $handle "kind,time_s"
    foreach step [lrange $steps $first $last] {
        puts $handle [format "step,%.9e" $step]
    }
    set count 0
    foreach edge [rising_edges $context $table v(clk)] {
        if {$edge >= $begin && $edge < $end} {
            puts $handle [format "edge,%.9e" $edge]
            incr count
        }
    }
    close $handle
    return $count
}

# FREQUENCIES
# Frequency of each code from one run of the deck above; an empty entry where a code did not
# oscillate.
proc oscillator::frequencies {context result band codes {begin ""}} {
    return [window_frequencies $context $result [schedule $band $codes $begin]]
}

proc oscillator::window_frequencies {context result schedule} {
    lassign $schedule steps starts ends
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

# The levels of vctrl at which the loop and pump benches fit the preset code: the window's
# thresholds and middle, and one step of the window's half beyond each threshold, since the loop
# swings past the window while it settles. Both benches use these five, so that they land on the
# same code and run the same fit decks.
proc oscillator::fit_levels {vdd} {
    lassign [thresholds $vdd] low middle high
    set step [expr {$middle - $low}]
    return [list [expr {$low - $step}] $low $middle $high [expr {$high + $step}]]
}

# PRESET CODE
# Every eighth code of the band at the middle of the window, then the code nearest the target
# held at the given levels of vctrl, which must include the window's thresholds. Where the
# target falls outside that code's window, the next code towards it is tried. Returns the code,
# its tuning curve, the vctrl that gives the target, the gain there and the CPU time.
proc oscillator::preset {context band target levels} {
    variable preset_start
    lassign [thresholds [dict get $context vdd]] low middle high
    set coarse {}
    for {set code 0} {$code < 64} {incr code 8} {
        lappend coarse $code
    }
    lappend coarse 63
    set run [spice::run coarse [deck $context coarse $band $middle $coarse $preset_start]]
    set cpu [dict get $run cpu]
    set found {}
    set measured {}
    foreach code $coarse frequency [frequencies $context $run $band $coarse $preset_start] {
        if {$frequency ne ""} {
            lappend found $code
            lappend measured $frequency
        }
    }
    if {[llength $found] < 2} {
        error "fewer than two codes of the $band band oscillated at the middle of the window"
    }
    set preset [measure::nearest_code $found $measured $target]

    set tried {}
    set next $preset
    while {$next >= 0 && $next < 64 && $next ni $tried} {
        set preset $next
        lappend tried $preset
        lassign [fit_code $context $band $preset $levels] curve spent
        set cpu [expr {$cpu + $spent}]
        if {"" in $curve} {
            error "code $preset did not oscillate at every window level"
        }
        set window [list [lindex [measure::interpolate $levels $curve $low] 0] \
                        [lindex [measure::interpolate $levels $curve $high] 0]]
        if {$target < [lindex $window 0]} {
            set next [expr {$preset - 1}]
        } elseif {$target > [lindex $window 1]} {
            set next [expr {$preset + 1}]
        } else {
            break
        }
    }
    if {$target < [lindex $window 0] || $target > [lindex $window 1]
        || [catch {measure::control_for $levels $curve $target} result]} {
        error "no code of the $band band holds $target Hz inside the window (codes tried: $tried)"
    }
    lassign $result vctrl gain

    # CENTRING
    # A target in the outer quarter of the window is tried on the next code towards the middle,
    # which is kept where it holds the target nearer the middle.
    set move [centre_move $vctrl $low $high]
    set other [expr {$preset + $move}]
    if {$move != 0 && $other >= 0 && $other < 64 && $other ni $tried} {
        lappend tried $other
        lassign [fit_code $context $band $other $levels] other_curve spent
        set cpu [expr {$cpu + $spent}]
        if {"" ni $other_curve && ![catch {measure::control_for $levels $other_curve $target} other_result]
            && abs([lindex $other_result 0] - $middle) < abs($vctrl - $middle)} {
            set preset $other
            set curve $other_curve
            lassign $other_result vctrl gain
        }
    }
    dict create code $preset curve $curve vctrl $vctrl gain $gain cpu $cpu
}

# Which way to try the next code: -1 where vctrl lies in the window's lowest quarter (a lower
# code needs more vctrl for the same frequency), +1 in its highest quarter, 0 in between.
proc oscillator::centre_move {vctrl low high} {
    if {!($high > $low)} {
        error "centre_move: the window $low to $high is empty"
    }
    set quarter [expr {($high - $low) / 4.0}]
    if {$vctrl < $low + $quarter} {
        return -1
    }
    if {$vctrl > $high - $quarter} {
        return 1
    }
    return 0
}
