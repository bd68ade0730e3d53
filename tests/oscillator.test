package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib oscillator.tcl]

proc nanoseconds {values} {
    lmap value $values {format %.3f [expr {$value * 1e9}]}
}

# SCHEDULE
# Slow band estimate: 150 MHz at code 0 and 10.875 MHz a code, so code 0 is held 33.333 ns with
# 13.333 ns left out, and code 40 (585 MHz) for 10 ns and three periods. The fast band runs at
# 750 MHz at code 40.
test schedule-1 {each code waits two periods or 10 ns and is read for three periods} -body {
    lassign [oscillator::schedule slow {0 40}] steps starts ends
    list [nanoseconds $steps] [nanoseconds $starts] [nanoseconds $ends]
} -result {{12.000 45.333} {25.333 55.333} {45.333 60.462}}

test schedule-2 {the preset's fit starts at 30 ns and holds each level 30 ns and then 16 periods} -body {
    lassign [oscillator::fit_schedule fast 40 {0.8 1.0}] steps starts ends
    list [nanoseconds $steps] [nanoseconds $starts] [nanoseconds $ends]
} -result {{30.000 81.333} {60.000 111.333} {81.333 132.667}}

test schedule-4 {a given start moves every step and window alike} -body {
    lassign [oscillator::schedule slow {0 40} 30e-9] steps starts ends
    list [nanoseconds $steps] [nanoseconds $starts] [nanoseconds $ends]
} -result {{30.000 63.333} {43.333 73.333} {63.333 78.462}}

test schedule-3 {a band with no estimate fails} -body {
    oscillator::schedule middle {0 1}
} -returnCodes error -match glob -result {*middle*}

# PRESET CENTRING
# Window 0.7 to 1.2 V, so its outer quarters end at 0.825 and 1.075 V.
test centre-1 {a vctrl in the lowest quarter tries a lower code, one in the highest a higher code} -body {
    list [oscillator::centre_move 0.74 0.7 1.2] [oscillator::centre_move 1.15 0.7 1.2]
} -result {-1 1}

test centre-2 {the middle half stays, up to its edges} -body {
    list [oscillator::centre_move 0.95 0.7 1.2] [oscillator::centre_move 0.825 0.7 1.2] [oscillator::centre_move 1.075 0.7 1.2]
} -result {0 0 0}

test centre-3 {an empty or reversed window fails} -body {
    oscillator::centre_move 0.9 1.2 0.7
} -returnCodes error -match glob -result {*empty*}

# LAG RUN
# A 1 GHz clock whose rising edges fall at every k + 0.5 ns, in a fit run of code 40 of the fast band
# at three levels: the levels start at 30, 81.333 and 132.667 ns and the last ends at 184 ns, so the
# file holds three steps and the 154 edges from 30.5 to 183.5 ns.
proc lag_case {folder} {
    file mkdir $folder
    set handle [open [file join $folder fit40.data] w]
    puts $handle "time v(clk)"
    for {set index 0} {$index <= 1900} {incr index} {
        set time [expr {$index * 0.1e-9}]
        puts $handle [format "%.6e %.6f" $time [expr {0.9 + 0.9 * sin(2 * 3.141592653589793 * ($time / 1e-9 - 0.5))}]]
    }
    close $handle
}

test lag_file-1 {the window's three steps and every edge from the first level's start to the last's end} -setup {
    set spice::folder [file join $here .. build tests oscillator_lag]
    lag_case $spice::folder
} -body {
    set path [file join $spice::folder ring_lag.csv]
    set count [oscillator::lag_file {vdd 1.8} fast 40 {0.8 1.0 1.2} $path 0 2]
    set lines [split [string trim [spice::read_file $path]] \n]
    list $count [lrange $lines 0 3] [lindex $lines 4] [lindex $lines end] [llength $lines]
} -result {154 {kind,time_s step,3.000000000e-08 step,8.133333333e-08 step,1.326666667e-07} edge,3.050000000e-08 edge,1.835000000e-07 158}

test lag_file-2 {levels outside the fit, or a missing run, fail} -setup {
    set spice::folder [file join $here .. build tests oscillator_lag_missing]
    file mkdir $spice::folder
} -body {
    list [catch {oscillator::lag_file {vdd 1.8} fast 40 {0.8 1.0 1.2} [file join $spice::folder x.csv] 1 3} problem] $problem \
        [catch {oscillator::lag_file {vdd 1.8} fast 40 {0.8 1.0 1.2} [file join $spice::folder x.csv] 0 2}]
} -result {1 {lag_file: levels 1 to 3 of a fit of 3} 1}

cleanupTests
