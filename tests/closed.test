package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib closed.tcl]

proc case {name} {
    closed::read_text [file join $::here cases $name]
}

set drift {drift_cycle_slips drift_lol_flags drift_time_error_ns}

# PARSING
test closed-parse-good {each figure read, remarks left out} -body {
    lassign [closed::parse [case closed_drift_good.txt] $drift] values problems broken
    list [dict get $values drift_cycle_slips] [dict get $values drift_lol_flags] \
        [dict get $values drift_time_error_ns] $problems $broken
} -result {0 0 0.4812 {} 0}

test closed-parse-cold-start {} -body {
    lassign [closed::parse [case closed_cold_start_good.txt] cold_start_lock_us] values problems broken
    list [dict get $values cold_start_lock_us] $broken
} -result {6.96 0}

test closed-parse-nan {a printed nan is a result of the loop, not a broken run} -body {
    lassign [closed::parse [case closed_drift_no_lock.txt] $drift] values problems broken
    list [dict values $values] [llength $problems] $broken
} -result {{{} {} {}} 3 0}

test closed-parse-missing {} -body {
    lassign [closed::parse [case closed_drift_missing.txt] $drift] values problems broken
    list [dict get $values drift_lol_flags] [dict get $values drift_time_error_ns] $problems $broken
} -result {{} 0.31 {{no drift_lol_flags was printed}} 1}

test closed-parse-garbled {} -body {
    lassign [closed::parse [case closed_drift_garbled.txt] $drift] values problems broken
    list [dict get $values drift_time_error_ns] [dict get $values drift_cycle_slips] $broken
} -result {{} 0 1}

test closed-parse-twice {a figure printed twice is refused, whichever value comes first} -body {
    lassign [closed::parse [case closed_drift_twice.txt] $drift] values problems broken
    list [dict get $values drift_time_error_ns] $broken
} -result {{} 1}

test closed-parse-empty {} -body {
    lassign [closed::parse "" $drift] values problems broken
    list [dict values $values] [llength $problems] $broken
} -result {{{} {} {}} 3 1}

test closed-parse-inf {} -body {
    lassign [closed::parse "cold_start_lock_us = inf" cold_start_lock_us] values problems broken
    list [dict get $values cold_start_lock_us] $broken
} -result {{} 1}

# WORST
test closed-worst-both-orders {the larger of unequal values, whichever run gives it} -body {
    set first {drift_cycle_slips 0 drift_lol_flags 2 drift_time_error_ns 0.48}
    set second {drift_cycle_slips 1 drift_lol_flags 0 drift_time_error_ns 1.93}
    list [closed::worst [list $first $second] $drift] [closed::worst [list $second $first] $drift]
} -result {{drift_cycle_slips 1 drift_lol_flags 2 drift_time_error_ns 1.93} {drift_cycle_slips 1 drift_lol_flags 2 drift_time_error_ns 1.93}}

test closed-worst-numeric {values compared as numbers, not as text} -body {
    closed::worst [list {drift_time_error_ns 9.5} {drift_time_error_ns 10.25}] drift_time_error_ns
} -result {drift_time_error_ns 10.25}

test closed-worst-unknown {a run without the figure leaves the worst unknown, in either order} -body {
    set known {drift_cycle_slips 3}
    set unknown {drift_cycle_slips {}}
    list [closed::worst [list $known $unknown] drift_cycle_slips] [closed::worst [list $unknown $known] drift_cycle_slips] \
        [closed::worst [list $known {}] drift_cycle_slips]
} -result {{drift_cycle_slips {}} {drift_cycle_slips {}} {drift_cycle_slips {}}}

test closed-summary {unknown values shown as nan} -body {
    closed::summary {drift_cycle_slips 0 drift_lol_flags {} drift_time_error_ns 0.48} {drift_cycle_slips drift_lol_flags drift_time_error_ns cold_start_lock_us}
} -result {drift_cycle_slips 0, drift_lol_flags nan, drift_time_error_ns 0.48, cold_start_lock_us nan}

# RUNNING
set fake [file join $here cases closed_fake_python.sh]

test closed-run-good {} -setup {
    set folder [makeDirectory closed_run_good]
    set ::env(CLOSED_FAKE_OUTPUT) [file join $here cases closed_drift_good.txt]
    set ::env(CLOSED_FAKE_STATUS) 0
} -body {
    lassign [closed::run $fake drift {--params none --n 8} $folder] values problems broken cpu
    list [dict get $values drift_time_error_ns] $broken [expr {$cpu >= 0}] [llength [closed::remarks $folder]]
} -cleanup {
    removeDirectory closed_run_good
} -result {0.4812 0 1 1}

test closed-run-fails {a run that exits non-zero leaves every figure unknown, with its reason} -setup {
    set folder [makeDirectory closed_run_fails]
    set ::env(CLOSED_FAKE_OUTPUT) [file join $here cases closed_drift_good.txt]
    set ::env(CLOSED_FAKE_STATUS) 1
} -body {
    lassign [closed::run $fake drift {--params none --n 8} $folder] values problems broken cpu
    list [dict values $values] $broken [string match "*exited with '1'*drift simulation failed*" $problems]
} -cleanup {
    removeDirectory closed_run_fails
} -result {{{} {} {}} 1 1}

test closed-run-no-python {} -setup {
    set folder [makeDirectory closed_run_no_python]
} -body {
    lassign [closed::run [file join $folder python] cold_start {--params none} $folder] values problems broken cpu
    list [dict get $values cold_start_lock_us] $broken
} -cleanup {
    removeDirectory closed_run_no_python
} -result {{} 1}

unset -nocomplain ::env(CLOSED_FAKE_OUTPUT) ::env(CLOSED_FAKE_STATUS)
cleanupTests
