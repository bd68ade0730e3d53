package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib ripple.tcl]
set cases [file join $here cases]

# HELPERS

# Within a share of the expected value, or an absolute tolerance where the value is zero.
proc within {tolerance expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# A control voltage at 0.9 V with a 50 MHz fundamental of the given amplitude and phase,
# harmonics 2 and 3 of 30 and 10 mV unless left out, and a drift, sampled at uneven steps of 37
# and 113 ps.
proc control {amplitude phase drift stop {frequency 50e6} {harmonics 1}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= $stop} {
        set w [expr {2 * $pi * $frequency * $t}]
        lappend times $t
        lappend values [expr {0.9 + $amplitude * sin($w + $phase) + $drift * $t / $stop
                              + $harmonics * (0.030 * sin(2 * $w + 0.4) + 0.010 * cos(3 * $w))}]
        set t [expr {$t + ([incr k] % 2 ? 37e-12 : 113e-12)}]
    }
    list $times $values
}

# Square wave of the given height with 10 ps edges, high for the first half of each 20 ns.
proc square {height cycles} {
    set times {}
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$k * 20e-9}]
        lappend times $t [expr {$t + 10e-12}] [expr {$t + 10e-9}] [expr {$t + 10.01e-9}]
        lappend values 0.0 $height $height 0.0
    }
    lappend times [expr {$cycles * 20e-9}]
    lappend values 0.0
    list $times $values
}

proc write_table {name times values} {
    set lines [list " time v(vctrl)"]
    foreach t $times v $values {
        lappend lines [format " %.10e %.10e" $t $v]
    }
    makeFile [join $lines \n] $name
}

# FUNDAMENTAL

test ripple-1 {fundamental among harmonics and an offset} -body {
    lassign [control 0.020 0.0 0.0 200e-9] times values
    set result [measure::ripple $times $values 20e-9 8]
    list [within 1e-5 0.020 [dict get $result amplitude]] [within 1e-5 0.9 [dict get $result mean]]
} -result {1 1}

test ripple-2 {half the amplitude reads half} -body {
    lassign [control 0.010 1.1 0.0 200e-9] times values
    within 1e-5 0.010 [dict get [measure::ripple $times $values 20e-9 8] amplitude]
} -result 1

test ripple-3 {a linear drift is taken out} -body {
    lassign [control 0.020 2.0 0.050 200e-9] times values
    within 1e-5 0.020 [dict get [measure::ripple $times $values 20e-9 8] amplitude]
} -result 1

test ripple-4 {square wave fundamental is 2/pi of its height} -body {
    lassign [square 0.1 6] times values
    within 1e-4 [expr {0.2 / acos(-1)}] [dict get [measure::ripple $times $values 20e-9 5] amplitude]
} -result 1

test ripple-5 {peak-to-peak of a sine} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend times [expr {$i * 50e-12}]
        lappend values [expr {0.9 + 0.020 * sin(2 * acos(-1) * 50e6 * $i * 50e-12)}]
    }
    within 1e-6 0.040 [dict get [measure::ripple $times $values 20e-9 10] peak_to_peak]
} -result 1

test ripple-6 {a waveform at half the frequency has no fundamental at 50 MHz} -body {
    lassign [control 0.020 0.5 0.0 400e-9 25e6 0] times values
    within 1e-4 0.0 [dict get [measure::ripple $times $values 20e-9 8] amplitude]
} -result 1

test ripple-7 {a waveform at twice the frequency has no fundamental at 50 MHz} -body {
    lassign [control 0.020 0.5 0.0 200e-9 100e6 0] times values
    set result [measure::ripple $times $values 20e-9 8]
    within 1e-4 0.0 [dict get $result amplitude]
} -result 1

test ripple-8 {the fundamental of the wrong period is not the one asked for} -body {
    lassign [control 0.020 0.0 0.0 200e-9 50e6 0] times values
    within 1e-3 0.0 [dict get [measure::ripple $times $values 40e-9 4] amplitude]
} -result 1

# RECORDS THAT FAIL

test ripple-9 {a record shorter than the cycles asked for} -body {
    lassign [control 0.020 0.0 0.0 100e-9] times values
    measure::ripple $times $values 20e-9 8
} -returnCodes error -match glob -result {ripple: the record holds * fewer than 8}

test ripple-10 {no period} -body {
    lassign [control 0.020 0.0 0.0 200e-9] times values
    measure::ripple $times $values 0 8
} -returnCodes error -match glob -result {ripple: period must be a positive number*}

test ripple-11 {no cycles} -body {
    lassign [control 0.020 0.0 0.0 200e-9] times values
    measure::ripple $times $values 20e-9 0
} -returnCodes error -match glob -result {ripple: cycles must be a count*}

test ripple-12 {times out of order} -body {
    measure::ripple {0 2e-9 1e-9 3e-9} {0 1 2 3} 1e-9 1
} -returnCodes error -match glob -result {ripple: times do not increase*}

test ripple-13 {unequal lengths} -body {
    measure::ripple {0 1e-9 2e-9} {0 1} 1e-9 1
} -returnCodes error -match glob -result {ripple: 3 times but 2 values}

# FILES

test ripple_file-1 {a written record} -body {
    lassign [control 0.020 0.3 0.010 200e-9] times values
    set path [write_table ripple_good.txt $times $values]
    within 1e-5 0.020 [dict get [measure::ripple_file $path v(vctrl) 20e-9 8] amplitude]
} -cleanup {
    removeFile ripple_good.txt
} -result 1

test ripple_file-2 {missing file} -body {
    measure::ripple_file [file join $cases absent.txt] v(vctrl) 20e-9 8
} -returnCodes error -match glob -result {read_table: no such file*}

test ripple_file-3 {truncated last row} -body {
    measure::ripple_file [file join $cases wrdata_truncated.txt] v(ref_clk) 1e-10 1
} -returnCodes error -match glob -result {read_table: *fields where the header has*}

test ripple_file-4 {nan in a row} -body {
    measure::ripple_file [file join $cases wrdata_nan.txt] v(xdut.fb) 1e-10 1
} -returnCodes error -match glob -result {read_table: * is not a number}

test ripple_file-5 {no such column} -body {
    measure::ripple_file [file join $cases wrdata_good.txt] v(vctrl) 1e-10 1
} -returnCodes error -match glob -result {ripple_file: * has no column v(vctrl)}

test ripple_file-6 {empty file} -body {
    measure::ripple_file [file join $cases wrdata_empty.txt] v(vctrl) 1e-10 1
} -returnCodes error -match glob -result {read_table: * is empty}

cleanupTests
