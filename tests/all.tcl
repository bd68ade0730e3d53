package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set report [file join $here .. build tests.out]
file mkdir [file dirname $report]
# tcltest appends to its output file, so a report left by an earlier run goes first
file delete $report
tcltest::configure -testdir $here -singleproc 1 -outfile $report {*}$argv

# Keep the totals because runAllTests clears them once it has printed its summary.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set trouble [tcltest::runAllTests]
close [tcltest::outputChannel]

set handle [open $report]
set text [read $handle]
close $handle
puts -nonewline $text

# LISTED MISSES
# A case that fails stays in the suite. Once listed in tests/misses with its reason, it is
# reported and does not fail the run.
set listed {}
if {[file exists [file join $here misses]]} {
    set handle [open [file join $here misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set listed $name $reason
        }
    }
    close $handle
}
set unlisted 0
set failed {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $text] {
    lappend failed $name
}
foreach name [lsort -unique $failed] {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        incr unlisted
    }
}

array set total {Passed 0 Failed 0}
if {[info exists totals]} {
    array set total $totals
}

# PYTHON TESTS
# The model's and the logic bench's tests run under pytest in the project's virtual environment.
# Cases listed in tests/misses are marked as expected failures by tests/conftest.py.
set python [file join $here .. build venv bin python]
set python_trouble 0
if {![file executable $python]} {
    puts "no virtual environment at build/venv, so the Python tests cannot run (make venv)"
    set python_trouble 1
} else {
    set status [catch {exec $python -m pytest -q -p no:cacheprovider -rfE [file join $here] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {![regexp {(\d+) passed} $last -> passed] && ![regexp {no tests ran} $last]} {
        puts "the Python tests' summary line could not be read: $last"
        set python_trouble 1
        set passed 0
    } elseif {![info exists passed]} {
        set passed 0
    }
    set python_failed 0
    foreach {match count} [regexp -all -inline {(\d+) (?:failed|errors?)} $last] {
        incr python_failed $count
    }
    if {[regexp {(\d+) xfailed} $last -> expected]} {
        puts "listed misses in the Python tests: $expected"
    }
    incr total(Passed) $passed
    incr total(Failed) $python_failed
    incr unlisted $python_failed
    if {$status && $python_failed == 0} {
        set python_trouble 1
    }
}
puts "$total(Passed) passed, $total(Failed) failed"

# A test file that could not be sourced fails the run, as does an empty one.
if {$unlisted > 0 || $python_trouble || ($trouble && $total(Failed) == 0) || [string match "*Test file error*" $text]
    || $total(Passed) + $total(Failed) == 0} {
    exit 1
}
exit 0
