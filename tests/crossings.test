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

# HEADER SUBSTITUTION
test crossings-header-ss-cold {the typical header at ss_cold gives exactly the expected lines} -body {
    expr {[crossing_header [case crossings_header_tt.spice] ss_cold [dict get $crossings ss_cold]]
          eq [case crossings_header_ss_cold.spice]}
} -result 1

test crossings-header-corners {each crossing's header names its own files, temperature and supply} -body {
    set seen {}
    foreach name {ff_hot tt_rc_high ss_hot_rc_low} {
        set text [crossing_header [case crossings_header_tt.spice] $name [dict get $crossings $name]]
        lappend seen [lindex [split $text \n] 0] [regexp -all -inline {_fet_\w+\.spice|corners/[a-z]+} $text] \
            [regexp -all -inline {_res_\w+\.spice|res_\w+__cap_\w+\.spice} $text] \
            [lsearch -all -inline [split $text \n] {.temp*}] [lsearch -all -inline [split $text \n] {.param vdd*}]
    }
    set seen
} -result [list \
    {* ff_hot: ff, 1.71 V, 125 C, res low, cap low} {_fet_ff.spice corners/ff corners/ff} \
        {_res_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} {{.temp 125}} {{.param vdd=1.71}} \
    {* tt_rc_high: tt, 1.8 V, 27 C, res high, cap high} {_fet_tt.spice corners/tt corners/tt} \
        {_res_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice} {{.temp 27}} {{.param vdd=1.8}} \
    {* ss_hot_rc_low: ss, 1.71 V, 125 C, res low, cap low} {_fet_ss.spice corners/ss corners/ss} \
        {_res_low.spice res_low__cap_low.spice res_low__cap_low__lin.spice} {{.temp 125}} {{.param vdd=1.71}}]

test crossings-header-no-vdd {a header without its supply line fails} -body {
    crossing_header [case crossings_header_no_vdd.spice] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {no line of the typical header matches *vdd*}

test crossings-header-temp-form {a typical temperature written another way fails} -body {
    crossing_header [case crossings_header_temp_form.spice] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -result {a line of the typical corner is not understood: .temp 27.0}

test crossings-header-fet-case {a typical model file in capitals fails} -body {
    crossing_header [case crossings_header_fet_case.spice] ff_hot [dict get $crossings ff_hot]
} -returnCodes error -match glob -result {a line of the typical corner is not understood: *parameters_fet_TT.spice}

test crossings-header-twice {a header that includes a corner file twice fails} -body {
    crossing_header [case crossings_header_twice.spice] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {more than one line of the typical header matches *corners*}

test crossings-header-deck {a block's deck is not taken for a header} -body {
    crossing_header [case crossings_typical.sp] ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {no line of the typical header matches *}

test crossings-header-empty {an empty header fails} -body {
    crossing_header "" ss_cold [dict get $crossings ss_cold]
} -returnCodes error -match glob -result {no line of the typical header matches*}

# COMMANDS
test crossings-command {a command bench's command is read from its own entry} -body {
    set toml [case crossings_benches.toml]
    list [bench_command $toml pump] [bench_command $toml model]
} -result {{tclsh bench/pump.tcl} {tclsh bench/model.tcl}}

test crossings-command-deck {a deck bench has no command} -body {
    bench_command [case crossings_benches.toml] cp
} -returnCodes error -result {bench cp has no command}

test crossings-command-unknown {an unknown bench fails} -body {
    bench_command [case crossings_benches.toml] nokit
} -returnCodes error -result {no bench named nokit}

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

# RUN OUTCOME
proc command_outcome {log status header} {
    set run [dict create folder $::cases log [file join $::cases $log] environment \
                 [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST cells.spice]]
    lindex [run_problems $run $status] 1
}
set kit_file /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice

test crossings-outcome-good {a run that exits 0 with figures from decks that include its files has no problems} -body {
    list [command_outcome crossings_command.log 0 $kit_file] \
        [dict keys [lindex [run_problems [dict create folder $cases log [file join $cases crossings_command.log] \
                                              environment {}] 0] 0]]
} -result {{} {ref_spur_dbc ripple_mv net_charge_fc preset_code cpu_s}}

test crossings-outcome-status {a bench that exits non-zero fails} -body {
    command_outcome crossings_command.log 1 $kit_file
} -result {{exited with 1}}

test crossings-outcome-no-figures {a bench that prints no figures fails} -body {
    command_outcome crossings_command_crash.log 0 $kit_file
} -result {{no figures}}

test crossings-outcome-nan {a figure printed as nan is a problem} -body {
    command_outcome crossings_command_nan.log 0 $kit_file
} -result {{ref_spur_dbc is nan} {ripple_mv is nan}}

test crossings-outcome-header {a bench whose decks never included the crossing's header fails} -body {
    command_outcome crossings_command.log 0 /nowhere/header.spice
} -result {{no deck includes the crossing's header and cells}}

# TABLE
test crossings-span {a repeated figure shows as its range, with a failed value kept in sight} -body {
    list [span 302.37] [span {4.5e-08 4.4e-08 4.6e-08}] [span {2 failed}]
} -result {302.4 4.4e-08..4.6e-08 2/failed}

cleanupTests
