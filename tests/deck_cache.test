package require tcltest 2.5
namespace import tcltest::*

# The deck cache of the bench library (spice::run_all): under a sign-off run folder, a deck that a
# second bench runs alike at the same corner takes the first bench's outputs; any other deck runs.

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib spice.tcl]

set cache_work [makeDirectory deck_cache]

# A bench's run folder spec/BENCH/CORNER under a fresh sign-off folder, with a header whose first
# line is a comment that names the bench, as signoff's cells file does.
proc cache_bench {run bench header} {
    global cache_work
    set folder [file join $cache_work $run spec $bench tt]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* the header of bench $bench\n$header"
    close $handle
    return $folder
}

# An RC charged through 1 kOhm into 1 nF: v(out) is 1 - exp(-1) = 0.632 V at 1 us.
proc cache_deck {folder name {target ""}} {
    if {$target eq ""} {
        set target $name.data
    }
    return [join [list "* rc" ".include \"[file join $folder header.spice]\"" "v1 in 0 dc 1" \
                      "r1 in out \{rval\}" "c1 out 0 1n ic=0" ".tran 10n 2u uic" ".control" "run" \
                      "wrdata $target v(out)" ".endc" ".end"] \n]
}

proc cache_run {folder decks} {
    set ::env(SIGNOFF_DIR) $folder
    set spice::folder $folder
    try {
        return [spice::run_all $decks]
    } finally {
        unset ::env(SIGNOFF_DIR)
        set spice::folder ""
    }
}

proc cache_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# v(out) at the row nearest 1 us
proc cache_value {path} {
    foreach line [lrange [split [string trim [cache_read $path]] \n] 0 end] {
        lassign $line time value
        if {[string is double -strict $time] && abs($time - 1e-6) < 5e-9} {
            return [format %.3f $value]
        }
    }
    return ""
}

test deck-cache-1 {a second bench's identical deck takes the first one's outputs, whatever the header's comment} -body {
    set first [cache_bench same loop ".param rval=1k"]
    set second [cache_bench same pump ".param rval=1k"]
    set a [cache_run $first [list rc [cache_deck $first rc]]]
    set b [cache_run $second [list rc [cache_deck $second rc]]]
    list [dict get $a rc source] [expr {[dict get $b rc source] eq [file normalize $first]}] \
        [cache_value [file join $second rc.data]] [dict get $b cpu] \
        [expr {[cache_read [file join $first rc.data]] eq [cache_read [file join $second rc.data]]}]
} -result {run 1 0.632 0.0 1}

test deck-cache-2 {a header that differs beyond its comment runs the deck again} -body {
    set first [cache_bench differs loop ".param rval=1k"]
    set second [cache_bench differs pump ".param rval=2k"]
    cache_run $first [list rc [cache_deck $first rc]]
    set b [cache_run $second [list rc [cache_deck $second rc]]]
    list [dict get $b rc source] [cache_value [file join $second rc.data]]
} -result {run 0.393}

test deck-cache-3 {a deck that writes a file not named after it is not shared} -body {
    set first [cache_bench other loop ".param rval=1k"]
    set second [cache_bench other pump ".param rval=1k"]
    cache_run $first [list rc [cache_deck $first rc elsewhere.data]]
    set b [cache_run $second [list rc [cache_deck $second rc elsewhere.data]]]
    list [dict get $b rc source] [file exists [file join $cache_work other spec decks]]
} -result {run 0}

test deck-cache-4 {outside a sign-off run's spec folder nothing is shared} -body {
    set first [file join $cache_work loose loop tt]
    set second [file join $cache_work loose pump tt]
    foreach folder [list $first $second] {
        file mkdir $folder
        set handle [open [file join $folder header.spice] w]
        puts $handle ".param rval=1k"
        close $handle
    }
    cache_run $first [list rc [cache_deck $first rc]]
    set b [cache_run $second [list rc [cache_deck $second rc]]]
    list [dict get $b rc source] [glob -nocomplain -directory [file join $cache_work loose] decks]
} -result {run {}}

test deck-cache-5 {a deck that fails is not kept, and the next bench fails on its own run} -body {
    set first [cache_bench failing loop ".param rval=1k"]
    set second [cache_bench failing pump ".param rval=1k"]
    set broken [string map {"c1 out 0 1n ic=0" "x1 out 0 no_such_cell"} [cache_deck $first rc]]
    set one [catch {cache_run $first [list rc $broken]} problem]
    set broken [string map {"c1 out 0 1n ic=0" "x1 out 0 no_such_cell"} [cache_deck $second rc]]
    set two [catch {cache_run $second [list rc $broken]} again]
    list $one $two [glob -nocomplain -directory [file join $cache_work failing spec decks] *]
} -result {1 1 {}}

test deck-cache-6 {only decks whose every output is named after them are shared} -body {
    list [spice::cacheable fit31 "wrdata fit31.data v(clk)"] \
        [spice::cacheable transistor "eprvcd xpll.clk > transistor.vcd\nwrdata transistor.data v(a)"] \
        [spice::cacheable pump "wrdata pump_up.data i(v_pump)"] \
        [spice::cacheable rc "shell rm -f x\nwrdata rc.data v(a)"]
} -result {1 1 0 0}

cleanupTests
