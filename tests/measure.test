package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib measure.tcl]
set cases [file join $here cases]

# HELPERS

# Numbers agree to 1 ppm (plus 1 fs for values near zero), other words exactly.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want]} {
            if {[catch {expr {abs($got - $want) <= 1e-6 * abs($want) + 1e-15}} ok] || !$ok} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc sine {frequency phase step count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {0.9 + 0.5 * sin(2 * acos(-1) * $frequency * $t + $phase)}]
    }
    list $times $values
}

# Trapezoid from 0 to 1.8 V whose 100 ps ramps cross 0.9 V at the given
# times, sampled every 30 ps.
proc trapezoid {rises falls stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 30e-12}]} {
        set value 0.0
        foreach rise $rises fall $falls {
            if {$t >= $rise - 50e-12 && $t < $fall + 50e-12} {
                set up [expr {min(1.0, ($t - $rise + 50e-12) / 100e-12)}]
                set down [expr {min(1.0, ($fall + 50e-12 - $t) / 100e-12)}]
                set value [expr {1.8 * min($up, $down)}]
            }
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

proc train {first period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$first + $k * $period}]
    }
    return $edges
}

proc flatten {pairs} {
    concat {*}$pairs
}

# Output edges of a locked loop at N = 16 on a 20 ns reference, offset by 0.3 ns.
proc output_edges {cycles} {
    train 0.3e-9 1.25e-9 [expr {16 * $cycles}]
}

# Codes spaced 10 MHz from 300 MHz, with 25 MHz of fine span at every code.
proc codes {size} {
    set low {}
    set high {}
    for {set c 0} {$c < $size} {incr c} {
        lappend low [expr {300e6 + 10e6 * $c}]
        lappend high [expr {325e6 + 10e6 * $c}]
    }
    list $low $high
}

proc shift {frequencies from amount} {
    set result {}
    set c 0
    foreach f $frequencies {
        if {$c >= $from} {
            set f [expr {$f + $amount}]
        }
        lappend result $f
        incr c
    }
    return $result
}

# READ_TABLE

test read_table-1 {column names as ngspice writes them} -body {
    dict keys [measure::read_table [file join $cases wrdata_good.txt]]
} -result {time v(ref_clk) v(xdut.fb) i(vdd)}

test read_table-2 {columns keep their rows} -body {
    set table [measure::read_table [file join $cases wrdata_good.txt]]
    concat [dict get $table time] [dict get $table i(vdd)]
} -match near -result {0 1e-10 2e-10 3e-10 4e-10 5e-10
    -1.2e-3 -1.25e-3 -1.31e-3 -1.4e-3 -1.38e-3 -1.3e-3}

test read_table-3 {edges from a file} -body {
    set table [measure::read_table [file join $cases wrdata_good.txt]]
    set times [dict get $table time]
    list [measure::edges $times [dict get $table v(ref_clk)] 0.9 rise] \
        [measure::edges $times [dict get $table v(xdut.fb)] 0.9 fall]
} -match near -result {2.25e-10 3e-10}

test read_table-4 {missing file} -body {
    measure::read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {read_table: no such file*}

test read_table-5 {empty file} -body {
    measure::read_table [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-6 {blank header line} -body {
    measure::read_table [file join $cases wrdata_blank_header.txt]
} -returnCodes error -match glob -result {*no column names*}

test read_table-7 {written without wr_vecnames} -body {
    measure::read_table [file join $cases wrdata_no_names.txt]
} -returnCodes error -match glob -result {*number*in its header*}

test read_table-8 {header and no rows} -body {
    measure::read_table [file join $cases wrdata_header_only.txt]
} -returnCodes error -match glob -result {*no rows}

test read_table-9 {truncated last row} -body {
    measure::read_table [file join $cases wrdata_truncated.txt]
} -returnCodes error -match glob -result {*line 7 has 3 fields where the header has 4}

test read_table-10 {nan in a row} -body {
    measure::read_table [file join $cases wrdata_nan.txt]
} -returnCodes error -match glob -result {*line 5: 'nan' is not a number}

test read_table-11 {time repeats} -body {
    measure::read_table [file join $cases wrdata_time_repeats.txt]
} -returnCodes error -match glob -result {*line 6: time * does not increase*}

# READ_VCD_EDGES

test read_vcd_edges-1 {rising edges of one signal, from 0 to 1 only} -body {
    measure::read_vcd_edges [file join $cases vcd_good.vcd] xpll.clk
} -match near -result {1.875e-9 3.125e-9}

test read_vcd_edges-2 {the other signal of the same file} -body {
    measure::read_vcd_edges [file join $cases vcd_good.vcd] fb
} -match near -result {1.875e-9}

test read_vcd_edges-3 {timescale of 10 ps} -body {
    measure::read_vcd_edges [file join $cases vcd_ten_ps.vcd] xpll.clk
} -match near -result {1.875e-5 3.125e-5}

test read_vcd_edges-4 {missing file} -body {
    measure::read_vcd_edges [file join $cases absent.vcd] xpll.clk
} -returnCodes error -match glob -result {read_vcd_edges: no such file*}

test read_vcd_edges-5 {signal not in the file} -body {
    measure::read_vcd_edges [file join $cases vcd_good.vcd] clk
} -returnCodes error -match glob -result {*has no one-bit signal clk}

test read_vcd_edges-6 {no timescale} -body {
    measure::read_vcd_edges [file join $cases vcd_no_timescale.vcd] xpll.clk
} -returnCodes error -match glob -result {*has no timescale}

test read_vcd_edges-7 {time goes back} -body {
    measure::read_vcd_edges [file join $cases vcd_time_back.vcd] xpll.clk
} -returnCodes error -match glob -result {*time #1500000 goes back from #1875000}

test read_vcd_edges-8 {a line that is not a value change} -body {
    measure::read_vcd_edges [file join $cases vcd_garbled.vcd] xpll.clk
} -returnCodes error -match glob -result {*cannot read '0! stray'}

test read_vcd_edges-9 {cut off inside the definitions} -body {
    measure::read_vcd_edges [file join $cases vcd_truncated.vcd] xpll.clk
} -returnCodes error -match glob -result {*no end of definitions}

# EDGES

test edges-1 {rising crossings of a sampled sine} -body {
    lassign [sine 637e6 1.0 10e-12 2000] times values
    set edges [measure::edges $times $values 0.9 rise]
    list [llength $edges] [lindex $edges 0] [lindex $edges end]
} -match near -result [list 12 \
    [expr {(1 - 1.0 / (2 * acos(-1))) / 637e6}] \
    [expr {(12 - 1.0 / (2 * acos(-1))) / 637e6}]]

test edges-2 {falling crossings of a sampled sine} -body {
    lassign [sine 637e6 1.0 10e-12 2000] times values
    lrange [measure::edges $times $values 0.9 fall] 0 1
} -match near -result [list \
    [expr {(0.5 - 1.0 / (2 * acos(-1))) / 637e6}] \
    [expr {(1.5 - 1.0 / (2 * acos(-1))) / 637e6}]]

test edges-3 {square wave edges between samples} -body {
    lassign [trapezoid {1.013e-9 3.217e-9} {2.101e-9 4.089e-9} 5e-9] times values
    list [measure::edges $times $values 0.9 rise] [measure::edges $times $values 0.9 fall]
} -match near -result {{1.013e-9 3.217e-9} {2.101e-9 4.089e-9}}

test edges-4 {touching the threshold is no edge} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 1 0 1 2 1 2 0}
    list [measure::edges $times $values 1 rise] [measure::edges $times $values 1 fall]
} -match near -result {3 6.5}

test edges-5 {integer samples interpolate in floating point} -body {
    measure::edges {0 1} {0 3} 1 rise
} -match near -result 0.3333333

test edges-6 {unequal lengths} -body {
    measure::edges {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {edges: 3 times but 2 values}

test edges-7 {one sample} -body {
    measure::edges {0} {0} 0.5 rise
} -returnCodes error -match glob -result {edges: needs two samples*}

test edges-8 {unknown direction} -body {
    measure::edges {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {edges: direction must be rise or fall*}

# FREQUENCY

test frequency-1 {sine frequency} -body {
    lassign [sine 637e6 1.0 10e-12 2000] times values
    measure::frequency [measure::edges $times $values 0.9 rise]
} -match near -result 637e6

test frequency-2 {uneven integer edges} -body {
    measure::frequency {0 2 5}
} -match near -result 0.4

test frequency-3 {one edge} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {frequency: needs two edges*}

test frequency-4 {edges out of order} -body {
    measure::frequency {1e-9 3e-9 2e-9}
} -returnCodes error -match glob -result {frequency: edges do not increase*}

# SEGMENT_FREQUENCIES

# Four windows of 10 ns at 500, 600 and 800 MHz, then a code that does not
# oscillate. Every window opens with a stray edge 0.1 ns in.
test segment_frequencies-1 {stepped record with a dead code} -body {
    set edges {}
    foreach start {0 10e-9 20e-9} frequency {500e6 600e6 800e6} {
        lappend edges [expr {$start + 0.1e-9}]
        set period [expr {1.0 / $frequency}]
        for {set t [expr {$start + 0.7e-9}]} {$t < $start + 10e-9} {set t [expr {$t + $period}]} {
            lappend edges $t
        }
    }
    lappend edges 30.2e-9
    measure::segment_frequencies $edges {0 10e-9 20e-9 30e-9} {10e-9 20e-9 30e-9 40e-9} 1
} -match near -result {500e6 600e6 800e6 {}}

test segment_frequencies-2 {skip drops the stray edge} -body {
    set edges [concat 0.1e-9 [train 0.7e-9 2e-9 5]]
    concat [measure::segment_frequencies $edges {0} {10e-9} 0] \
        [measure::segment_frequencies $edges {0} {10e-9} 1]
} -match near -result [list [expr {5 / 8.6e-9}] 500e6]

test segment_frequencies-3 {window excludes its end} -body {
    measure::segment_frequencies {1e-9 2e-9 3e-9} {1e-9} {3e-9} 0
} -match near -result 1e9

test segment_frequencies-4 {unequal windows} -body {
    measure::segment_frequencies {1e-9 2e-9} {0 5e-9} {5e-9} 0
} -returnCodes error -match glob -result {segment_frequencies: 2 starts but 1 ends}

test segment_frequencies-5 {window that ends where it starts} -body {
    measure::segment_frequencies {1e-9 2e-9} {5e-9} {5e-9} 0
} -returnCodes error -match glob -result {segment_frequencies: window * is empty}

test segment_frequencies-6 {negative skip} -body {
    measure::segment_frequencies {1e-9 2e-9} {0} {5e-9} -1
} -returnCodes error -match glob -result {segment_frequencies: skip must be a count*}

# PHASE_ERRORS

# Feedback 35 ps late, 50 ps early at the fourth edge, and missing at the sixth.
test phase_errors-1 {known offsets and a slip} -body {
    set ref [train 0 20e-9 8]
    set fb {}
    foreach t $ref k {0 1 2 3 4 5 6 7} {
        if {$k == 3} {
            lappend fb [expr {$t - 50e-12}]
        } elseif {$k != 5} {
            lappend fb [expr {$t + 35e-12}]
        }
    }
    flatten [measure::phase_errors $ref $fb]
} -match near -result {0 35e-12 20e-9 35e-12 40e-9 35e-12 60e-9 -50e-12
    80e-9 35e-12 100e-9 none 120e-9 35e-12 140e-9 35e-12}

test phase_errors-2 {feedback beyond half a period is no partner} -body {
    flatten [measure::phase_errors {0 20e-9 40e-9} {9e-9 31e-9}]
} -match near -result {0 9e-9 20e-9 none 40e-9 -9e-9}

test phase_errors-3 {nearest edge wins} -body {
    flatten [measure::phase_errors {0 20e-9 40e-9} {-2e-9 1e-9 18e-9 23e-9 41e-9}]
} -match near -result {0 1e-9 20e-9 -2e-9 40e-9 1e-9}

test phase_errors-4 {one reference edge} -body {
    measure::phase_errors {0} {0}
} -returnCodes error -match glob -result {phase_errors: needs two reference edges*}

test phase_errors-5 {feedback edges out of order} -body {
    measure::phase_errors {0 20e-9 40e-9} {0 40e-9 20e-9}
} -returnCodes error -match glob -result {phase_errors: feedback edges do not increase*}

# CYCLE_COUNTS

test cycle_counts-1 {sixteen edges a cycle with one extra} -body {
    set out [lsort -real [concat [output_edges 4] 45e-9]]
    measure::cycle_counts [train 0 20e-9 5] $out
} -result {16 16 17 16}

test cycle_counts-2 {edge on a reference edge starts its cycle} -body {
    measure::cycle_counts {0 1 2 3} {0 1 1.5 2.5 3}
} -result {1 2 1}

test cycle_counts-3 {one reference edge} -body {
    measure::cycle_counts {0} {0 1}
} -returnCodes error -match glob -result {cycle_counts: needs two reference edges*}

test cycle_counts-4 {output edges out of order} -body {
    measure::cycle_counts {0 20e-9} {1e-9 3e-9 2e-9}
} -returnCodes error -match glob -result {cycle_counts: output edges do not increase*}

# LOCK_TIME

# Phase error 2 ns x 0.8^k falls within 300 ps from cycle 9 on.
proc settling {cycles} {
    set ref [train 0 20e-9 [expr {$cycles + 1}]]
    set fb {}
    set k 0
    foreach t $ref {
        lappend fb [expr {$t + 2e-9 * pow(0.8, $k)}]
        incr k
    }
    list $ref $fb
}

test lock_time-1 {settling record} -body {
    lassign [settling 60] ref fb
    measure::lock_time $ref $fb [output_edges 60] 16 300e-12 20
} -match near -result 180e-9

test lock_time-2 {wrong count restarts the run} -body {
    lassign [settling 60] ref fb
    set out [lsearch -all -inline -not -exact [output_edges 60] [expr {0.3e-9 + 1.25e-9 * 500}]]
    measure::lock_time $ref $fb $out 16 300e-12 20
} -match near -result 640e-9

test lock_time-3 {run one cycle short} -body {
    lassign [settling 60] ref fb
    measure::lock_time $ref $fb [output_edges 60] 16 300e-12 52
} -result {}

test lock_time-4 {run exactly long enough} -body {
    lassign [settling 60] ref fb
    measure::lock_time $ref $fb [output_edges 60] 16 300e-12 51
} -match near -result 180e-9

test lock_time-5 {slip in the last cycle} -body {
    lassign [settling 60] ref fb
    measure::lock_time $ref [lreplace $fb 59 59] [output_edges 60] 16 300e-12 20
} -result {}

test lock_time-6 {early feedback counts by magnitude} -body {
    set ref [train 0 20e-9 31]
    set fb {}
    foreach t $ref k [train 0 1 31] {
        lappend fb [expr {$t - ($k < 5 ? 400e-12 : 250e-12)}]
    }
    measure::lock_time $ref $fb [output_edges 30] 16 300e-12 20
} -match near -result 100e-9

test lock_time-7 {no cycles asked for} -body {
    lassign [settling 60] ref fb
    measure::lock_time $ref $fb [output_edges 60] 16 300e-12 0
} -returnCodes error -match glob -result {lock_time: min_cycles must be*}

# STATIC_PHASE_ERROR

test static_phase_error-1 {mean over the last paired edges} -body {
    set ref [train 0 20e-9 30]
    set fb {}
    foreach t $ref k [train 0 1 30] {
        if {$k == 27} {
            continue
        }
        lappend fb [expr {$t + ($k < 24 ? 500e-12 : ($k % 2 ? 20e-12 : 60e-12))}]
    }
    measure::static_phase_error $ref $fb 5
} -match near -result 44e-12

test static_phase_error-2 {feedback early gives a negative error} -body {
    set ref [train 0 20e-9 10]
    measure::static_phase_error $ref [train -80e-12 20e-9 10] 4
} -match near -result -80e-12

test static_phase_error-3 {too few paired edges} -body {
    set ref [train 0 20e-9 10]
    measure::static_phase_error $ref [train 100.03e-9 20e-9 3] 5
} -returnCodes error -match glob -result {static_phase_error: needs 5 paired*found 3}

test static_phase_error-4 {no edges asked for} -body {
    set ref [train 0 20e-9 10]
    measure::static_phase_error $ref $ref 0
} -returnCodes error -match glob -result {static_phase_error: count must be*}

# SAMPLE AND CORRECTIONS

test sample-1 {between samples} -body {
    list [measure::sample {0 1e-9 2e-9} {1.0 1.2 1.1} 0.25e-9] [measure::sample {0 1e-9 2e-9} {1.0 1.2 1.1} 1.5e-9]
} -match near -result {1.05 1.15}

test sample-2 {outside the waveform} -body {
    measure::sample {0 1e-9} {1.0 1.2} 2e-9
} -returnCodes error -match glob -result {sample: 2e-9 lies outside*}

test sample-3 {unequal lengths} -body {
    measure::sample {0 1e-9 2e-9} {1.0 1.2} 1e-9
} -returnCodes error -match glob -result {sample: needs two samples*}

# vctrl steps up 20 mV at 20 ns and down 10 mV at 40 ns, flat between.
proc steps_wave {} {
    list {0 19.9e-9 20.1e-9 39.9e-9 40.1e-9 60e-9} {1.00 1.00 1.02 1.02 1.01 1.01}
}

test corrections-1 {late feedback raises vctrl, early lowers it} -body {
    lassign [steps_wave] times values
    flatten [measure::corrections {{20e-9 2e-10} {40e-9 -1.5e-10}} $times $values 100e-12 1e-9 5e-9]
} -match near -result {2e-10 0.02 -1.5e-10 -0.01}

test corrections-2 {the same steps against swapped errors keep their own signs} -body {
    lassign [steps_wave] times values
    flatten [measure::corrections {{20e-9 -2e-10} {40e-9 1.5e-10}} $times $values 100e-12 1e-9 5e-9]
} -match near -result {-2e-10 0.02 1.5e-10 -0.01}

test corrections-3 {small and unpaired comparisons are left out} -body {
    lassign [steps_wave] times values
    measure::corrections {{20e-9 5e-11} {40e-9 none}} $times $values 100e-12 1e-9 5e-9
} -result {}

test corrections-4 {a comparison whose window leaves the waveform} -body {
    lassign [steps_wave] times values
    measure::corrections {{58e-9 2e-10}} $times $values 100e-12 1e-9 5e-9
} -returnCodes error -match glob -result {sample: * lies outside*}

# NEAREST_CODE AND CONTROL_FOR

test nearest_code-1 {interpolated between measured codes} -body {
    list [measure::nearest_code {0 4 8} {400e6 500e6 600e6} 530e6] \
        [measure::nearest_code {0 4 8} {400e6 500e6 600e6} 470e6]
} -result {5 3}

test nearest_code-2 {target outside the measured codes} -body {
    list [measure::nearest_code {0 4 8} {400e6 500e6 600e6} 350e6] \
        [measure::nearest_code {0 4 8} {400e6 500e6 600e6} 650e6]
} -result {0 8}

test nearest_code-3 {frequencies that fall with code} -body {
    measure::nearest_code {0 4 8} {600e6 500e6 400e6} 530e6
} -returnCodes error -match glob -result {*frequencies do not increase*}

test nearest_code-4 {a code with no frequency} -body {
    measure::nearest_code {0 4 8} {400e6 {} 600e6} 530e6
} -returnCodes error -match glob -result {*not a number*}

test control_for-1 {control and slope on the segment that holds the target} -body {
    measure::control_for {0.7 0.95 1.2} {700e6 790e6 900e6} 800e6
} -match near -result {0.9727272727 440e6}

test control_for-2 {the first segment} -body {
    measure::control_for {0.7 0.95 1.2} {700e6 790e6 900e6} 736e6
} -match near -result {0.8 360e6}

test control_for-3 {target above the curve} -body {
    measure::control_for {0.7 0.95 1.2} {700e6 790e6 900e6} 950e6
} -returnCodes error -match glob -result {control_for: 950e6 lies outside*}

test control_for-4 {target below the curve} -body {
    measure::control_for {0.7 0.95 1.2} {700e6 790e6 900e6} 650e6
} -returnCodes error -match glob -result {control_for: 650e6 lies outside*}

test control_for-5 {unequal lengths} -body {
    measure::control_for {0.7 0.95} {700e6 790e6 900e6} 800e6
} -returnCodes error -match glob -result {control_for: needs two controls*}

# FINE_SPAN

test fine_span-1 {uniform codes} -body {
    lassign [codes 64] low high
    measure::fine_span $low $high
} -match near -result {least 2.5 at 0}

test fine_span-2 {larger step above, at the upper threshold} -body {
    lassign [codes 64] low high
    measure::fine_span $low [shift $high 11 5e6]
} -match near -result {least 1.6666667 at 10}

test fine_span-3 {larger step below, at the lower threshold} -body {
    lassign [codes 64] low high
    measure::fine_span [shift $low 11 5e6] $high
} -match near -result {least 1.3333333 at 11}

test fine_span-4 {last code has one neighbour} -body {
    lassign [codes 64] low high
    measure::fine_span $low [shift $high 63 20e6]
} -match near -result {least 0.8333333 at 62}

test fine_span-5 {two codes} -body {
    measure::fine_span {100e6 110e6} {125e6 135e6}
} -match near -result {least 2.5 at 0}

test fine_span-6 {lists differ in length} -body {
    lassign [codes 64] low high
    measure::fine_span $low [lrange $high 0 62]
} -returnCodes error -result {fine_span: 64 codes in f_low but 63 in f_high}

test fine_span-7 {one code} -body {
    measure::fine_span {100e6} {125e6}
} -returnCodes error -match glob -result {fine_span: needs two codes*}

test fine_span-8 {code that did not oscillate} -body {
    lassign [codes 64] low high
    measure::fine_span [lreplace $low 7 7 {}] $high
} -returnCodes error -result {fine_span: f_low: entry 7 is not a number: ''}

test fine_span-9 {zero step} -body {
    measure::fine_span {100e6 100e6 110e6} {125e6 125e6 135e6}
} -returnCodes error -match glob -result {fine_span: code 0 *}

# BAND_RANGE

test band_range-1 {least low and greatest high} -body {
    measure::band_range {420e6 380e6 400e6} {850e6 900e6 870e6}
} -match near -result {min 380e6 max 900e6}

test band_range-2 {extremes at the other ends} -body {
    measure::band_range {380e6 420e6 400e6} {850e6 870e6 900e6}
} -match near -result {min 380e6 max 900e6}

test band_range-3 {empty entry} -body {
    measure::band_range {380e6 {} 400e6} {850e6 870e6 900e6}
} -returnCodes error -match glob -result {band_range: f_low: entry 1*}

# CODE_STEP_RATIO

test code_step_ratio-1 {uniform codes} -body {
    lassign [codes 64] low high
    measure::code_step_ratio $low $high
} -match near -result 1.0

test code_step_ratio-2 {one wide step at the lower threshold} -body {
    lassign [codes 64] low high
    measure::code_step_ratio [shift $low 32 5e6] $high
} -match near -result 1.5

test code_step_ratio-3 {a narrow step at the upper threshold is the worse of the two} -body {
    lassign [codes 64] low high
    measure::code_step_ratio [shift $low 32 5e6] [shift $high 32 -6e6]
} -match near -result 2.5

test code_step_ratio-4 {the same steps in the other order} -body {
    lassign [codes 64] low high
    measure::code_step_ratio [shift $high 32 -6e6] [shift $low 32 5e6]
} -match near -result 2.5

test code_step_ratio-5 {a step that lowers the frequency} -body {
    lassign [codes 64] low high
    measure::code_step_ratio $low [shift $high 40 -12e6]
} -returnCodes error -result {code_step_ratio: f_high: code 39 to the next does not raise the frequency}

test code_step_ratio-6 {code that did not oscillate} -body {
    lassign [codes 64] low high
    measure::code_step_ratio [lreplace $low 5 5 {}] $high
} -returnCodes error -result {code_step_ratio: f_low: entry 5 is not a number: ''}

test code_step_ratio-7 {lists differ in length} -body {
    lassign [codes 64] low high
    measure::code_step_ratio $low [lrange $high 1 end]
} -returnCodes error -result {code_step_ratio: 64 codes in f_low but 63 in f_high}

test code_step_ratio-8 {two codes give one step} -body {
    measure::code_step_ratio {100e6 110e6} {125e6 135e6}
} -returnCodes error -match glob -result {code_step_ratio: needs three codes*}

# OPERATING_POINT

test operating_point-1 {code whose window holds the target nearest its middle} -body {
    lassign [codes 64] low high
    measure::operating_point $low $high 0.7 1.2 600e6
} -match near -result {code 29 gain 50e6}

test operating_point-2 {target between two middles goes to the nearer} -body {
    lassign [codes 64] low high
    list [dict get [measure::operating_point $low $high 0.7 1.2 603e6] code] \
        [dict get [measure::operating_point $low $high 0.7 1.2 608e6] code]
} -result {29 30}

test operating_point-3 {gain of the chosen code, not of its neighbours} -body {
    lassign [codes 64] low high
    measure::operating_point $low [shift [shift $high 29 30e6] 30 -30e6] 0.7 1.2 618e6
} -match near -result {code 29 gain 110e6}

test operating_point-4 {target below every window} -body {
    lassign [codes 64] low high
    measure::operating_point $low $high 0.7 1.2 250e6
} -returnCodes error -result {operating_point: no code reaches 250e6}

test operating_point-5 {thresholds swapped} -body {
    lassign [codes 64] low high
    measure::operating_point $low $high 1.2 0.7 600e6
} -returnCodes error -match glob -result {operating_point: upper threshold 0.7 is not above 1.2}

test operating_point-6 {window that falls} -body {
    lassign [codes 64] low high
    measure::operating_point $high $low 0.7 1.2 600e6
} -returnCodes error -result {operating_point: code 0 does not rise from the lower threshold to the upper}

test operating_point-7 {code that did not oscillate} -body {
    lassign [codes 64] low high
    measure::operating_point $low [lreplace $high 3 3 {}] 0.7 1.2 600e6
} -returnCodes error -result {operating_point: f_high: entry 3 is not a number: ''}

# WORST

test worst-1 {min and max} -body {
    list [measure::worst {2 -5 7 1} min] [measure::worst {2 -5 7 1} max]
} -result {-5 7}

test worst-2 {min and max reversed} -body {
    list [measure::worst {1 7 -5 2} min] [measure::worst {1 7 -5 2} max]
} -result {-5 7}

test worst-3 {empty list} -body {
    measure::worst {} min
} -returnCodes error -result {worst: no values}

test worst-4 {nan} -body {
    measure::worst {1.0 nan 2.0} max
} -returnCodes error -match glob -result {worst: entry 1 *}

test worst-5 {text} -body {
    measure::worst {1.0 2.0 fast} max
} -returnCodes error -match glob -result {worst: entry 2 *}

test worst-6 {integer with a leading zero} -body {
    measure::worst {9 010} max
} -returnCodes error -match glob -result {worst: entry 1 *}

test worst-7 {unknown kind} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {worst: kind must be min or max*}

cleanupTests

# SETTLED WINDOW
proc ramp_edges {count start slope} {
    set reference {}
    set feedback {}
    for {set k 0} {$k < $count} {incr k} {
        lappend reference [expr {20e-9 * $k}]
        lappend feedback [expr {20e-9 * $k + $start + $slope * $k}]
    }
    list $reference $feedback
}

test window_drift-1 {a phase error that ramps 1 ps a cycle drifts 19 ps across 20 cycles} -body {
    lassign [ramp_edges 40 30e-12 1e-12] reference feedback
    near 19e-12 [measure::window_drift $reference $feedback 20]
} -result 1

test window_drift-2 {a falling ramp gives a negative drift, and a flat one none} -body {
    lassign [ramp_edges 40 30e-12 -0.5e-12] reference feedback
    lassign [ramp_edges 40 30e-12 0] flat_reference flat_feedback
    list [near -9.5e-12 [measure::window_drift $reference $feedback 20]] \
         [expr {abs([measure::window_drift $flat_reference $flat_feedback 20]) < 1e-18}]
} -result {1 1}

test window_drift-3 {too few paired edges fail} -body {
    lassign [ramp_edges 10 30e-12 0] reference feedback
    measure::window_drift $reference $feedback 20
} -returnCodes error -match glob -result {*needs 20 paired*}

test settled-1 {drift within a quarter of the figure passes, beyond it fails, in both signs} -body {
    list [measure::settled 28e-12 6e-12] [measure::settled 28e-12 -8e-12] [measure::settled -28e-12 6e-12] \
         [measure::settled 10e-12 -3e-12]
} -result {1 0 1 0}

test settled-2 {a figure below 4 ps is held to 1 ps of drift} -body {
    list [measure::settled 2e-12 0.9e-12] [measure::settled 2e-12 1.2e-12]
} -result {1 0}
