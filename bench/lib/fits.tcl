source [file join [file dirname [info script]] oscillator.tcl]

namespace eval fits {
    # Ring codes at the corner's temperature; the held-out code checks the interpolation
    variable codes {0 12 24 30 36 48 63}
    variable held_out 30
    # Codes at the other temperatures, which scale the corner's table
    variable drift_codes {0 32 63}
    variable temperatures {-40 27 125}
    variable icp 15          ;# pump units on in the current sweep
    variable divider_clock 800e6
    variable divider_prog 8  ;# P, so N = 16
    variable pfd_icp 14      ;# pump units behind the PFD, its setting at N = 16
    variable lag_target 800e6  ;# the loop's output at N = 16, where the ring's lag is timed
}

# TEMPERATURE
# A .temp line after the header's overrides it. Each log's analysis temperature is checked
# against the one asked for, since a .temp that lost would leave the header's in force.
proc fits::at_temperature {context text temp} {
    set header ".include \"[dict get $context header]\""
    set at [string first $header $text]
    if {$at < 0} {
        error "fits::at_temperature: the deck does not include the corner's header"
    }
    set end [expr {$at + [string length $header]}]
    return "[string range $text 0 [expr {$end - 1}]]\n.temp $temp[string range $text $end end]"
}

proc fits::check_temperature {name log temp} {
    set seen [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $log]
    if {[llength $seen] == 0} {
        error "fits: the log of $name gives no analysis temperature"
    }
    foreach {match value} $seen {
        if {abs($value - $temp) > 0.01} {
            error "fits: $name ran at $value C, not $temp C"
        }
    }
}

# RING
# The osc bench's code sweep at each threshold and band. At the corner's temperature every code
# in codes is run, and at the other two temperatures the drift codes alone.
proc fits::ring_decks {context} {
    variable codes
    variable drift_codes
    variable temperatures
    lassign [oscillator::thresholds [dict get $context vdd]] low - high
    set corner_temp $::env(SIGNOFF_TEMP)
    set decks {}
    set plan {}
    foreach temp [lsort -real -unique [concat $corner_temp $temperatures]] {
        set list [expr {$temp == $corner_temp ? $codes : $drift_codes}]
        foreach band {slow fast} {
            foreach {threshold vctrl} [list low $low high $high] {
                set name ring_[string map {- m . p} $temp]_${band}_$threshold
                set text [oscillator::deck $context $name $band $vctrl $list]
                if {$temp != $corner_temp} {
                    set text [at_temperature $context $text $temp]
                }
                lappend decks $name $text
                lappend plan [list $name $temp $band $vctrl $list]
            }
        }
    }
    return [list $decks $plan]
}

proc fits::ring_table {context results plan path} {
    set handle [open $path w]
    puts $handle "temp_c,band,vctrl_v,code,frequency_hz"
    foreach entry $plan {
        lassign $entry name temp band vctrl list
        set result [dict get $results $name]
        check_temperature $name [dict get $result log] $temp
        foreach code $list frequency [oscillator::frequencies $context $result $band $list] {
            puts $handle "$temp,$band,[format %.6f $vctrl],$code,$frequency"
        }
    }
    close $handle
}

# RING LAG
# The code of the fast band that runs nearest the loop's 800 MHz at the window's middle, from the
# ring table's codes at the corner's temperature, the mean of its two levels taken linear in code
# between the codes measured.

proc fits::lag_code {path temp} {
    variable lag_target
    set handle [open $path]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set sums [dict create]
    foreach row $rows {
        lassign [split $row ,] row_temp band vctrl code frequency
        if {![string is double -strict $row_temp] || ![string is integer -strict $code]} {
            error "lag_code: unreadable row in $path: $row"
        }
        if {$band ne "fast" || abs($row_temp - $temp) > 0.01} {
            continue
        }
        if {![string is double -strict $frequency]} {
            error "lag_code: the fast band's code $code has no frequency at $vctrl V in $path"
        }
        dict lappend sums $code $frequency
    }
    set codes [lsort -integer [dict keys $sums]]
    if {[llength $codes] < 2} {
        error "lag_code: $path holds fewer than two codes of the fast band at $temp C"
    }
    set means {}
    foreach code $codes {
        set levels [dict get $sums $code]
        if {[llength $levels] != 2} {
            error "lag_code: code $code of the fast band has [llength $levels] levels in $path, not 2"
        }
        lappend means [expr {([lindex $levels 0] + [lindex $levels 1]) / 2.0}]
    }
    set best ""
    for {set index 0} {$index < [llength $codes] - 1} {incr index} {
        set low [lindex $codes $index]
        set high [lindex $codes [expr {$index + 1}]]
        set f_low [lindex $means $index]
        set f_high [lindex $means [expr {$index + 1}]]
        for {set code $low} {$code <= $high} {incr code} {
            set estimate [expr {$f_low + ($f_high - $f_low) * ($code - $low) / double($high - $low)}]
            set miss [expr {abs($estimate - $lag_target)}]
            if {$best eq "" || $miss < [lindex $best 1]} {
                set best [list $code $miss]
            }
        }
    }
    return [lindex $best 0]
}

# That code's fit run at the window's three levels, whose edges go to ring_lag.csv for the model's
# ring lag. Returns the CPU time.
proc fits::lag_run {context code} {
    set levels [oscillator::thresholds [dict get $context vdd]]
    lassign [oscillator::fit_code $context fast $code $levels] curve cpu
    if {"" in $curve} {
        error "fits: code $code of the fast band did not oscillate at every level of the lag run"
    }
    oscillator::lag_file $context fast $code $levels [file join $spice::folder ring_lag.csv] 0 2
    return $cpu
}

# PUMP AND V2I
# The pump with its bias, one switch pair held on, in a DC sweep of vctrl, and the V2I's fine
# current into the ring's tail in a sweep of its own. Bias outputs with no block here get
# resistors. The two are separate runs because the pump's DC needs gmin stepping at every point
# of the sweep, which costs six times as much with the ring core in the matrix. join_sweeps then
# puts the fine current beside the pump's current in each of the pump's files.
proc fits::pump_sweep {context} {
    set stop [format %.3f [expr {[dict get $context vdd] - 0.1}]]
    return "dc v_control 0.1 $stop 0.025"
}

proc fits::pump_deck {context name} {
    variable icp
    set vdd [dict get $context vdd]
    set lines [list "* pump current over vctrl" [spice::includes $context]]
    lappend lines ".param up_on=1"
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd" "v_control vctrl 0 [expr {$vdd / 2}]"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ring_load ib_ring 0 20k" "r_v2i_load ib_v2i 0 20k"
    lappend lines "r_cmp_load ib_cmp 0 120k" "r_dcc_load ib_dcc 0 60k" "r_buf_load ib_buf 0 30k"
    lappend lines "xpump VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp pump_out cp" "v_pump pump_out vctrl 0"
    lappend lines [stimulus::driver $context bias_en bias_en [stimulus::level $context 1]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [stimulus::driver $context icp$bit icp$bit [stimulus::level $context [expr {($icp >> $bit) & 1}]]]
    }
    foreach {signal level} {up {up_on} upb {1-up_on} dn {1-up_on} dnb {up_on}} {
        lappend lines [stimulus::driver $context $signal $signal "dc {$level*$vdd}"]
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines [pump_sweep $context] "wrdata ${name}_up.data i(v_pump)"
    lappend lines "alterparam up_on=0" "reset"
    lappend lines [pump_sweep $context] "wrdata ${name}_down.data i(v_pump)"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc fits::fine_deck {context name} {
    set vdd [dict get $context vdd]
    set lines [list "* v2i fine current over vctrl" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd" "v_control vctrl 0 [expr {$vdd / 2}]"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_cp_load ib_cp 0 60k" "r_cmp_load ib_cmp 0 120k" "r_dcc_load ib_dcc 0 60k" "r_buf_load ib_buf 0 30k"
    lappend lines "xv2i VDD 0 vctrl vtail fine_out v2i" "v_fine fine_out ifine 0"
    lappend lines "xring VDD 0 ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core"
    foreach {signal value} {bias_en 1 band 0 filt_fast 0 code0 0 code1 0 code2 0 code3 0 code4 0 code5 1} {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines [pump_sweep $context] "wrdata $name.data i(v_fine)"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Columns of extra after those of the table at path, which must share its first column exactly
proc fits::join_sweeps {path extra} {
    set table [measure::read_table $path]
    set more [measure::read_table $extra]
    set first [lindex [dict keys $table] 0]
    if {[lindex [dict keys $more] 0] ne $first || [dict get $more $first] ne [dict get $table $first]} {
        error "join_sweeps: $extra does not sweep $first at the points of $path"
    }
    set names [dict keys $table]
    foreach name [lrange [dict keys $more] 1 end] {
        if {$name in $names} {
            error "join_sweeps: $name is in both $path and $extra"
        }
        dict set table $name [dict get $more $name]
        lappend names $name
    }
    set handle [open $path w]
    puts $handle [join $names " "]
    set count [llength [dict get $table $first]]
    for {set index 0} {$index < $count} {incr index} {
        puts $handle [join [lmap name $names {lindex [dict get $table $name] $index}] " "]
    }
    close $handle
}

# FILTER
# The lpf cell's impedance at vctrl with the hold switches open, from an AC current source. The
# taps come from wincomp, as in the top, and a 1 Tohm resistor only sets the operating point.
proc fits::filter_deck {context name} {
    set vdd [dict get $context vdd]
    set lines [list "* filter impedance" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ring_load ib_ring 0 20k" "r_v2i_load ib_v2i 0 20k" "r_cp_load ib_cp 0 60k"
    lappend lines "r_buf_load ib_buf 0 30k" "r_dcc_load ib_dcc 0 60k"
    lappend lines "xwindow VDD 0 window_in ib_cmp win_hi win_lo vlo vmid vhi wincomp" "v_window window_in 0 [expr {$vdd / 2}]"
    lappend lines "xfilter VDD 0 vctrl vlo vmid vhi hold hold_sel0 hold_sel1 lpf"
    foreach {signal value} {bias_en 1 hold 0 hold_sel0 0 hold_sel1 0} {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    lappend lines "i_probe 0 vctrl dc 0 ac 1" "v_park park 0 [expr {$vdd / 2}]" "r_park park vctrl 1e12"
    lappend lines ".control" "ac dec 20 1k 1g" "let re_z = real(v(vctrl))" "let im_z = imag(v(vctrl))"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata $name.data re_z im_z" ".endc" ".end"
    return [join $lines \n]
}

# WINDOW COMPARATORS
# vctrl ramps slowly up through each threshold and then down again, 120 mV in 16 us, so the
# comparators' delay moves a trip point by about a millivolt. A DC sweep would do without the
# delay, but the bias cell needs gmin stepping at every DC point and took a minute. The lpf cell
# loads the taps and kit flops load the outputs.
proc fits::window_deck {context name} {
    set vdd [dict get $context vdd]
    lassign [oscillator::thresholds $vdd] low - high
    set below_low [expr {$low - 0.06}]
    set above_low [expr {$low + 0.06}]
    set below_high [expr {$high - 0.06}]
    set above_high [expr {$high + 0.06}]
    set wave [list 0 [format %.5f $below_low]]
    set time 0.0
    foreach {duration level} [list 3e-6 $below_low 16e-6 $above_low 1e-6 $below_high 1e-6 $below_high \
                                  16e-6 $above_high 1e-6 $above_high 16e-6 $below_high 1e-6 $above_low \
                                  1e-6 $above_low 16e-6 $below_low] {
        set time [expr {$time + $duration}]
        lappend wave [format %.4e $time] [format %.5f $level]
    }
    set lines [list "* window comparators" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd" "v_control vctrl 0 pwl([join $wave { }])"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ring_load ib_ring 0 20k" "r_v2i_load ib_v2i 0 20k" "r_cp_load ib_cp 0 60k"
    lappend lines "r_buf_load ib_buf 0 30k" "r_dcc_load ib_dcc 0 60k"
    lappend lines "xwindow VDD 0 vctrl ib_cmp win_hi win_lo vlo vmid vhi wincomp"
    lappend lines "xfilter VDD 0 filter_node vlo vmid vhi hold hold_sel0 hold_sel1 lpf" "v_filter filter_node vctrl 0"
    foreach {signal value} {bias_en 1 hold 0 hold_sel0 0 hold_sel1 0 clock 0} {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    lappend lines "x_flop_hi clock win_hi 0 0 vdd_logic vdd_logic flop_hi sky130_fd_sc_hd__dfxtp_1"
    lappend lines "x_flop_lo clock win_lo 0 0 vdd_logic vdd_logic flop_lo sky130_fd_sc_hd__dfxtp_1"
    lappend lines ".tran 10n [format %.4e $time] 0 20n"
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(vctrl) v(win_hi) v(win_lo) v(vlo) v(vmid) v(vhi)" ".endc" ".end"
    return [join $lines \n]
}

# DIVIDER
# div2 and the 2/3 chain from a kit inverter at 800 MHz, P = 8, with outbuf on the clock and the
# PFD on fb_clk. Clock edges rise at half periods and div_rst falls between two of them, so the
# next edge is the first that the divider accepts.
proc fits::divider_deck {context name} {
    variable divider_clock
    variable divider_prog
    set vdd [dict get $context vdd]
    set period [expr {1.0 / $divider_clock}]
    set release [expr {9 * $period}]
    set lines [list "* divider latency" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines "v_clock clock_source 0 pulse($vdd 0 [format %.6e [expr {$period / 2 - 25e-12}]] 50p 50p [format %.6e [expr {$period / 2 - 50e-12}]] [format %.6e $period])"
    lappend lines "r_clock clock_source clock_pin 50"
    lappend lines "x_clock clock_pin 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__inv_4"
    lappend lines "xout VDD 0 clk clk_out outbuf" "c_output clk_out 0 100f"
    lappend lines "xdiv2 VDD 0 clk div_rst clk_half div2"
    lappend lines "xdivider VDD 0 clk_half div_rst prog0 prog1 prog2 prog3 fb_clk divider"
    lappend lines "xpfd VDD 0 reference fb_clk pfd_en up upb dn dnb pfd"
    foreach {signal value} {reference 0 pfd_en 0} {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [stimulus::driver $context prog$bit prog$bit [stimulus::level $context [expr {($divider_prog >> $bit) & 1}]]]
    }
    lappend lines [stimulus::driver $context div_rst div_rst [stimulus::step $context 1 0 $release]]
    set stop [expr {$release + (3 * 2 * $divider_prog + 4) * $period}]
    lappend lines ".options klu" ".tran 20p [format %.6e $stop] 0 20p"
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(clk) v(fb_clk) v(div_rst)" ".endc" ".end"
    return [join $lines \n]
}

# PFD
# Reference and feedback edges together through kit buffers, the pump with its bias as load and
# vctrl held at the middle of the window. The width of up and dn is then the reset delay.
proc fits::pfd_deck {context name} {
    variable pfd_icp
    set vdd [dict get $context vdd]
    set lines [list "* pfd reset delay" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd" "v_control vctrl 0 [expr {$vdd / 2}]"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ring_load ib_ring 0 20k" "r_v2i_load ib_v2i 0 20k" "r_cmp_load ib_cmp 0 120k"
    lappend lines "r_buf_load ib_buf 0 30k" "r_dcc_load ib_dcc 0 60k"
    foreach node {reference feedback} {
        lappend lines "v_$node ${node}_source 0 pulse(0 $vdd 5n 100p 100p 9.9n 20n)" \
            "r_$node ${node}_source ${node}_pin 50" \
            "x_$node ${node}_pin 0 0 vdd_logic vdd_logic $node sky130_fd_sc_hd__buf_2"
    }
    foreach {signal value} [list bias_en 1 pfd_en 1 icp0 [expr {$pfd_icp & 1}] icp1 [expr {($pfd_icp >> 1) & 1}] \
                                icp2 [expr {($pfd_icp >> 2) & 1}] icp3 [expr {($pfd_icp >> 3) & 1}]] {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    lappend lines "xpfd VDD 0 reference feedback pfd_en up upb dn dnb pfd"
    lappend lines "xpump VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl cp"
    lappend lines ".tran 10p 48n 0 10p"
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(reference) v(feedback) v(up) v(dn)" ".endc" ".end"
    return [join $lines \n]
}

# PUMP OFFSET
# The PFD and the pump at the loop's setting drive the lpf cell, whose vctrl starts at the lock
# voltage, forced only while the operating point is found. The PFD is enabled just after the
# first reference edge, as cp_en is in the loop, since a PFD flop that comes out of the
# operating point set would hold one switch on and pull vctrl far from the lock voltage. One
# comparison with the edges together follows, and then one a cycle at each feedback offset. The charge of each cycle
# is the integral of the pump's current through a 0 V source between the pump and the filter.
# A held vctrl source shares charge with the pump's inner nodes, which the lpf cell's C2 does
# in the loop, so it must not stand in here.
namespace eval fits {
    variable offset_warm_up 2
    variable offset_steps {0 -200e-12 200e-12 -100e-12 100e-12 0 -50e-12 50e-12}
}

proc fits::offset_deck {context name icp vctrl} {
    variable offset_warm_up
    variable offset_steps
    set vdd [dict get $context vdd]
    set period 20e-9
    set first 5e-9
    set steps [concat [lrepeat $offset_warm_up 0] $offset_steps]
    set wave [list 0 0]
    set index 0
    foreach late $steps {
        set edge [expr {$first + $index * $period + $late - 50e-12}]
        lappend wave [format %.6e $edge] 0 [format %.6e [expr {$edge + 100e-12}]] $vdd \
            [format %.6e [expr {$edge + $period / 2}]] $vdd [format %.6e [expr {$edge + $period / 2 + 100e-12}]] 0
        incr index
    }
    set stop [expr {$first + [llength $steps] * $period}]

    set lines [list "* pump offset charge" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd"
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ring_load ib_ring 0 20k" "r_v2i_load ib_v2i 0 60k"
    lappend lines "r_buf_load ib_buf 0 30k" "r_dcc_load ib_dcc 0 60k"
    lappend lines [stimulus::reference $context reference [format %.6e [expr {$first - 50e-12}]]]
    lappend lines "v_feedback feedback_source 0 pwl([join $wave { }])" "r_feedback feedback_source feedback_pin 50" \
        "x_feedback feedback_pin 0 0 vdd_logic vdd_logic feedback sky130_fd_sc_hd__buf_2"
    foreach {signal value} [list bias_en 1 hold 0 hold_sel0 0 hold_sel1 0] {
        lappend lines [stimulus::driver $context $signal $signal [stimulus::level $context $value]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [stimulus::driver $context icp$bit icp$bit [stimulus::level $context [expr {($icp >> $bit) & 1}]]]
    }
    lappend lines [stimulus::driver $context pfd_en pfd_en [stimulus::step $context 0 1 [expr {$first + 1e-9}]]]
    lappend lines "xpfd VDD 0 reference feedback pfd_en up upb dn dnb pfd"
    lappend lines "xpump VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp pump_out cp" "v_pump pump_out vctrl 0"
    lappend lines "xfilter VDD 0 vctrl vlo vmid vhi hold hold_sel0 hold_sel1 lpf"
    lappend lines "xwindow VDD 0 vctrl ib_cmp win_hi win_lo vlo vmid vhi wincomp"
    lappend lines ".ic v(vctrl)=$vctrl v(xfilter.vc1)=$vctrl"
    lappend lines ".options klu" ".tran 10p [format %.6e $stop] 0 10p"
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data v(reference) v(feedback) i(v_pump) v(vctrl)" ".endc" ".end"
    return [join $lines \n]
}

# ALL FITS
# Runs every deck one after another and writes what the model's fit reads into the run folder:
# ring.csv, the data files and fits.txt, with any further settings given. Returns the CPU time.
# Without ring, the ring decks are left out (the loop bench fits its preset code itself).
proc fits::run {context {parts {ring pump filter window divider pfd}} {settings {}}} {
    variable held_out
    variable divider_clock
    variable divider_prog
    variable icp
    variable pfd_icp
    if {[dict get $context mode] ne "transistor"} {
        error "fits: the fits need the corner's transistors, so they run under signoff alone"
    }
    set decks {}
    if {"ring" in $parts} {
        lassign [ring_decks $context] decks plan
    }
    foreach part {pump filter window divider pfd} {
        if {$part in $parts} {
            lappend decks $part [${part}_deck $context $part]
        }
    }
    if {"pump" in $parts} {
        lappend decks fine [fine_deck $context fine]
    }
    if {"offset" in $parts} {
        lappend decks offset [offset_deck $context offset [dict get $settings offset_icp] [dict get $settings preset_vctrl_v]]
    }
    set results [spice::run_all $decks]
    foreach {name text} $decks {
        if {![string match ring_* $name]} {
            check_temperature $name [dict get $results $name log] $::env(SIGNOFF_TEMP)
        }
    }
    set cpu [dict get $results cpu]
    if {"ring" in $parts} {
        ring_table $context $results $plan [file join $spice::folder ring.csv]
        set cpu [expr {$cpu + [lag_run $context [lag_code [file join $spice::folder ring.csv] $::env(SIGNOFF_TEMP)]]}]
    }
    if {"pump" in $parts} {
        foreach direction {up down} {
            join_sweeps [file join $spice::folder pump_$direction.data] [dict get $results fine data]
        }
    }

    lassign [oscillator::thresholds [dict get $context vdd]] low - high
    set handle [open [file join $spice::folder fits.txt] w]
    puts $handle "corner = [dict get $context corner]"
    puts $handle "vdd_v = [dict get $context vdd]"
    puts $handle "temp_c = $::env(SIGNOFF_TEMP)"
    puts $handle "ring_levels_v = [format %.6f $low] [format %.6f $high]"
    puts $handle "ring_held_out = $held_out"
    puts $handle "pump_icp = $icp"
    puts $handle "pfd_icp = $pfd_icp"
    puts $handle "divider_ratio = [expr {2 * $divider_prog}]"
    puts $handle "divider_clock_hz = $divider_clock"
    puts $handle "parts = $parts"
    if {"offset" in $parts} {
        variable offset_warm_up
        puts $handle "offset_warm_up = $offset_warm_up"
    }
    dict for {name value} $settings {
        puts $handle "$name = $value"
    }
    close $handle
    return $cpu
}

# Parameter file from the fits in the run folder, through the model's fit in the project's
# Python. Its name = number lines become the bench's figures unless relay is off, for a bench
# with figures of the same names. signoff reads stderr too, so they are then dropped; the
# parameter file holds them.
proc fits::parameters {path {relay 1}} {
    set python [python]
    set ::env(PYTHONPATH) $spice::root
    set output [exec $python -m model.fit $spice::folder --out $path 2>@ stderr]
    if {$relay} {
        puts $output
    }
    return $path
}

# PUMP SETTING
# The logic's rule at one divide ratio, band pin and code, from pll_icp run in Icarus
proc fits::pump_setting {prog band code {rtl rtl/pll_icp.sv}} {
    set python [python]
    set ::env(PYTHONPATH) $spice::root
    set units [exec $python -m model.icp --rtl [spice::path $rtl] --prog $prog --band $band --code $code 2>@ stderr]
    if {![string is integer -strict $units]} {
        error "pll_icp gave no pump setting at P = $prog, band $band, code $code: $units"
    }
    return $units
}

proc fits::python {} {
    set python [file join $spice::root build venv bin python]
    if {![file executable $python]} {
        error "no Python at $python: run make venv"
    }
    return $python
}
