package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench loop.tcl]

proc edges {start period count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$start + $index * $period}]
    }
    return $result
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# LOCK VOLTAGE
test loop-secant-known {102 MHz/V through both points, the lock voltage 0.2 MHz below the second} -body {
    lassign [loop::secant {0.9 789.8e6} {1.0 800.0e6} 799.8e6] vctrl slope
    list [near $vctrl 0.998039216 1e-8] [near $slope 102e6 1e-9]
} -result {1 1}

test loop-secant-either-order {the same line whichever run is first} -body {
    set one [loop::secant {0.913 799.6e6} {0.917 800.01e6} 800e6]
    set two [loop::secant {0.917 800.01e6} {0.913 799.6e6} 800e6]
    list [near [lindex $one 0] [lindex $two 0] 1e-12] [near [lindex $one 1] [lindex $two 1] 1e-9] \
        [near [lindex $one 1] 102.5e6 1e-9] [expr {[lindex $one 0] < 0.917}]
} -result {1 1 1 1}

test loop-secant-above {a target above both points is reached beyond the higher one} -body {
    lassign [loop::secant {0.80 780e6} {0.85 785e6} 800e6] vctrl slope
    list [near $vctrl 1.0 1e-9] [near $slope 100e6 1e-9]
} -result {1 1}

test loop-secant-falling {a top that slows as vctrl rises is refused} -body {
    loop::secant {0.9 801e6} {1.0 799e6} 800e6
} -returnCodes error -match glob -result {secant: the frequency falls*}

test loop-secant-flat {} -body {
    loop::secant {0.9 800e6} {1.0 800e6} 800e6
} -returnCodes error -match glob -result {secant: the frequency falls*}

test loop-secant-same-vctrl {} -body {
    loop::secant {0.9 799e6} {0.9 801e6} 800e6
} -returnCodes error -match glob -result {secant: both points at*}

test loop-secant-garbled {} -body {
    loop::secant {0.9 799e6} {1.0 fast} 800e6
} -returnCodes error -result {secant: 'fast' is not a number}

test loop-secant-nan {} -body {
    loop::secant {0.9 799e6} {1.0 NaN} 800e6
} -returnCodes error -result {secant: 'NaN' is not a number}

test loop-secant-missing {a run that gave no frequency} -body {
    loop::secant {0.9 799e6} {1.0} 800e6
} -returnCodes error -match glob -result {secant: each point is*}

# LINE
test loop-line-known {} -body {
    list [near [loop::line_at {0.9 40e-9} {1.0 39e-9} 0.95] 39.5e-9 1e-12] \
        [near [loop::line_at {1.0 39e-9} {0.9 40e-9} 0.98] 39.2e-9 1e-12]
} -result {1 1}

test loop-line-same-x {} -body {
    loop::line_at {0.9 40e-9} {0.9 39e-9} 0.95
} -returnCodes error -match glob -result {line_at: both points at*}

test loop-line-garbled {} -body {
    loop::line_at {0.9 40e-9} {1.0 ""} 0.95
} -returnCodes error -result {line_at: '' is not a number}

# OPEN FREQUENCY IN A WINDOW
test loop-window-known {800 MHz inside, 400 MHz before the window, which it must not see} -body {
    set slow [edges 0 2.5e-9 10]
    set fast [edges 25e-9 1.25e-9 40]
    near [loop::window_frequency [concat $slow $fast] 25e-9 40e-9] 800e6 1e-9
} -result 1

test loop-window-drift {a top 0.05% slow in the window reads 799.6 MHz, not the 800 after it} -body {
    set inside [edges 25e-9 [expr {1.25e-9 * 1.0005}] 13]
    set after [edges [expr {[lindex $inside end] + 1.25e-9}] 1.25e-9 20]
    set frequency [loop::window_frequency [concat $inside $after] 25e-9 [expr {[lindex $inside end] + 1e-12}]]
    list [near $frequency [expr {800e6 / 1.0005}] 1e-9] [expr {abs($frequency - 800e6) > 350e3}]
} -result {1 1}

test loop-window-few-edges {a window with fewer than eight edges gives no frequency} -body {
    loop::window_frequency [edges 25e-9 1.25e-9 40] 25e-9 33e-9
} -returnCodes error -match glob -result {window_frequency: 7 edges from*}

test loop-window-empty {} -body {
    loop::window_frequency {} 25e-9 40e-9
} -returnCodes error -match glob -result {window_frequency: 0 edges*}

test loop-window-garbled-edge {} -body {
    loop::window_frequency [linsert [edges 25e-9 1.25e-9 20] 3 late] 25e-9 40e-9
} -returnCodes error -result {window_frequency: 'late' is not a number}

test loop-window-garbled-end {} -body {
    loop::window_frequency [edges 25e-9 1.25e-9 20] 25e-9 ""
} -returnCodes error -result {window_frequency: '' is not a number}

test loop-window-out-of-order {edges that go back are refused} -body {
    set list [edges 25e-9 1.25e-9 20]
    loop::window_frequency [lreplace $list 4 5 [lindex $list 5] [lindex $list 4]] 25e-9 40e-9
} -returnCodes error -match glob -result {frequency: edges do not increase*}

cleanupTests
