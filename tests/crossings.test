package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]

proc case {name} {
    read_text [file join $::cases $name]
}

proc header {text} {
    lsearch -all -inline -regexp [split $text \n] {^(\*|\.include|\.temp|\.param vdd)}
}

# SUBSTITUTION
test crossings-ss-cold {ss_cold takes the ss files, high passives, -40 C and 1.71 V} -body {
    set lines [header [crossing_deck [case crossings_typical.sp] ss_cold [dict get $crossings ss_cold]]]
    set files {}
    foreach line $lines {
        if {[regexp {combined/(\S+)$} $line -> file]} {
            lappend files $file
        }
    }
    list [lindex $lines 0] $files [lsearch -all -inline $lines {.temp*}] \
        [lsearch -all -inline $lines {.param vdd*}]
} -result [list {* run at ss_cold: ss, 1.71 V, -40 C, res high, cap high} \
    [list continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice \
        continuous/parameters_cap_high.spice continuous/models_global.spice \
        continuous/models_fet.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice \
        rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice] \
    {{.temp -40}} {{.param vdd=1.71} {.param vdd=1.71}}]

test crossings-ff-hot {ff_hot takes the ff files, low passives, 125 C and 1.71 V} -body {
    set text [crossing_deck [case crossings_typical.sp] ff_hot [dict get $crossings ff_hot]]
    list [regexp -all {parameters_fet_ff\.spice|corners/ff\.spice|corners/ff/special} $text] \
        [regexp -all {_low\.spice|res_low__cap_low} $text] \
        [regexp -all -line {^\.temp 125$} $text] [regexp -all -line {^\.param vdd=1\.71$} $text]
} -result {3 4 1 2}

test crossings-passives-only {a passive crossing keeps the typical transistors and supply} -body {
    set text [crossing_deck [case crossings_typical.sp] tt_rc_low [dict get $crossings tt_rc_low]]
    list [regexp -all {parameters_fet_tt\.spice|corners/tt\.spice} $text] \
        [regexp -all {res_low__cap_low} $text] [regexp -all -line {^\.temp 27$} $text] \
        [regexp -all -line {^\.param vdd=1\.8$} $text]
} -result {2 2 1 2}

test crossings-body-kept {lines outside the corner's are left as they were} -body {
    set typical [case crossings_typical.sp]
    set text [crossing_deck $typical ss_cold [dict get $crossings ss_cold]]
    set changed 0
    foreach old [split $typical \n] new [split $text \n] {
        if {$old ne $new} {
            incr changed
        }
    }
    set changed
} -result 11

test crossings-no-temp {a deck without its .temp line fails} -body {
    crossing_deck [case crossings_no_temp.sp] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {no line of the typical deck matches *temp*}

test crossings-not-typical {a deck written for another corner fails} -body {
    crossing_deck [case crossings_ss_hot.sp] ff_hot [dict get $crossings ff_hot]
} -returnCodes error -match regexp -result {^(no line of the typical deck matches|a line of the typical corner is not understood)}

test crossings-lib-call {a .lib call left in the deck fails} -body {
    crossing_deck [case crossings_lib_call.sp] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {a line of the typical corner is not understood: .lib *}

test crossings-bad-corner {a corner with an unknown process fails} -body {
    crossing_deck [case crossings_typical.sp] odd {process xx vdd 1.71 temp -40 rescap high}
} -returnCodes error -match glob -result {corner odd is malformed*}

test crossings-empty-deck {an empty deck fails} -body {
    crossing_deck "" ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {no line of the typical deck matches*}

# FIGURES
test crossings-figures {measures, trig-targ measures, echoes and repeats are read, ngspice's own lines are not} -body {
    read_figures [case crossings_run.log]
} -result {rise_first 1.16808e-08 rise_10_90 6.537200e-11 up_width_ps_zero {302.37 298.5} ratio_p0 failed}

test crossings-no-figures {an empty or garbled log gives no figures} -body {
    list [read_figures ""] [read_figures "Error: no such vector\nrise_first\n= 1.2\n"]
} -result {{} {}}

test crossings-errors {error lines are found} -body {
    run_errors "ok\nError: measure  tq16  (WHEN) : out of interval\n  Error on line 4\n"
} -result {{Error: measure  tq16  (WHEN) : out of interval} {  Error on line 4}}

test crossings-corners {six crossings and the two extremes, each with a kit corner} -body {
    set seen {}
    dict for {name corner} [dict merge $crossings $references] {
        lappend seen $name [dict get $corner process] [dict get $corner rescap]
    }
    set seen
} -result [list ss_cold ss high ff_hot ff low tt_rc_high tt high ff_cold_rc_high ff high \
    tt_rc_low tt low ss_hot_rc_low ss low ss_hot ss high ff_cold ff low]

# TABLE
test crossings-span {a repeated figure shows as its range, with a failed value kept in sight} -body {
    list [span 302.37] [span {4.5e-08 4.4e-08 4.6e-08}] [span {2 failed}]
} -result {302.4 4.4e-08..4.6e-08 2/failed}

cleanupTests
