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

cleanupTests
