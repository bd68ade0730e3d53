package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts pump_check.tcl]
source $script
set cases [file join $here cases]
set netlist [file join $here .. build xschem cp.spice]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc known_log {} {
    read_file [file join $::cases pump_check_known.log]
}

# The known log with one line's value replaced
proc edited {icp state value} {
    set text [known_log]
    if {![regsub -line "^pump icp $icp $state \\S+$" $text "pump icp $icp $state $value" text]} {
        error "the known log has no line for icp $icp $state"
    }
    return $text
}

proc judged {text} {
    pump_check::failures [pump_check::currents $text]
}

# Runs the whole script and returns its exit code and output
proc run_check {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

# READING
test pump_check-known {the known log is read setting by setting, in amperes} -body {
    set currents [pump_check::currents [known_log]]
    set values {}
    foreach {icp state} {1 idle 1 up 1 down 4 up 8 idle 15 down} {
        lappend values [format %.4g [dict get $currents $icp $state]]
    }
    list $values [dict keys $currents]
} -result {{-3.1e-13 9.9e-06 -1.01e-05 3.96e-05 1.5e-10 -0.0001515} {1 2 4 8 15}}

test pump_check-missing-line {a setting and state that the log lacks fails} -body {
    set text [regsub -line {^pump icp 8 up .*$} [known_log] ""]
    pump_check::currents $text
} -returnCodes error -result {the log holds no current at icp 8 up}

test pump_check-twice {a line given twice fails} -body {
    pump_check::currents "[known_log]pump icp 2 idle 1.0E-13\n"
} -returnCodes error -result {the log holds the current at icp 2 idle twice}

test pump_check-garbled {a value that is not a number fails, nan and a cut line included} -body {
    list [catch {pump_check::currents [edited 4 down -4.04E-0x5]} one] $one \
         [catch {pump_check::currents [edited 1 idle nan]} two] $two \
         [catch {pump_check::currents [edited 2 up ""]}]
} -result {1 {the current at icp 4 down is not a number: '-4.04E-0x5'} 1 {the current at icp 1 idle is not a number: 'nan'} 1}

test pump_check-empty {an empty log fails} -body {
    pump_check::currents ""
} -returnCodes error -result {the log holds no current at icp 1 idle}

test pump_check-foreign {a setting that the check does not run fails} -body {
    pump_check::currents "[known_log]pump icp 3 up 3.0E-05\n"
} -returnCodes error -result {the log holds a current for icp 3 up, which the check does not set}

# JUDGING
# The known log is within 1% of every setting's current, and its idle currents are far under
# the bound.
test pump_check-known-passes {the known log passes} -body {
    judged [known_log]
} -result {}

test pump_check-double {a branch giving twice its units fails, UP or DN} -body {
    list [judged [edited 4 up 7.92E-05]] [judged [edited 8 down -0.0001616]]
} -result [list {{pump steering fails: icp 4 up current 79.200 uA, expected 40.000 uA within 5%}} \
               {{pump steering fails: icp 8 down current -161.600 uA, expected -80.000 uA within 5%}}]

test pump_check-half {a branch giving half its units fails} -body {
    judged [edited 2 up 9.9E-06]
} -result {{pump steering fails: icp 2 up current 9.900 uA, expected 20.000 uA within 5%}}

test pump_check-sign {UP and DN with their signs swapped both fail} -body {
    judged [edited 1 down 1.01E-05]
} -result {{pump steering fails: icp 1 down current 10.100 uA, expected -10.000 uA within 5%}}

test pump_check-swapped {UP and DN currents swapped at one setting fail twice} -body {
    set text [edited 4 up -4.04E-05]
    regsub -line {^pump icp 4 down \S+$} $text {pump icp 4 down 3.96E-05} text
    judged $text
} -result {{pump steering fails: icp 4 up current -40.400 uA, expected 40.000 uA within 5%} {pump steering fails: icp 4 down current 39.600 uA, expected -40.000 uA within 5%}}

test pump_check-tolerance {4.9% off passes and 5.1% off fails, either way} -body {
    list [judged [edited 8 up 8.392E-05]] [judged [edited 8 up 7.608E-05]] \
         [llength [judged [edited 8 up 8.408E-05]]] [llength [judged [edited 8 up 7.592E-05]]]
} -result {{} {} 1 1}

test pump_check-idle {idle current past 2% of a unit fails in either direction} -body {
    list [judged [edited 15 idle 1.9E-07]] [judged [edited 15 idle -1.9E-07]] \
         [judged [edited 2 idle 7.6E-06]] [llength [judged [edited 2 idle -2.1E-07]]]
} -result {{} {} {{pump steering fails: icp 2 idle current 7.600 uA, limit 0.200 uA}} 1}

# DECK
test pump_check-deck {every setting and state is run once, vctrl held at mid-window, at tt} -body {
    set text [pump_check::deck $::env(PDK_ROOT) /cells/cp.spice /cells/cells.spice]
    list [regexp -all -line {^op$} $text] [regexp -all -line {^echo "pump icp \d+ (idle|up|down) \$&current"$} $text] \
         [regexp -line {^v_vctrl vctrl 0 0.95$} $text] [regexp -line {^i_reference VDD ib_cp 10e-6$} $text] \
         [regexp -all -line {^\.include .*/corners/tt\.spice"$} $text] [regexp -line {^\.temp 27$} $text]
} -result {15 15 1 1 1 1}

test pump_check-deck-levels {UP held takes up high and upb low, with DN idle} -body {
    set text [pump_check::deck $::env(PDK_ROOT) /cells/cp.spice /cells/cells.spice]
    set start [string first "alter v_icp0 dc = 0" $text]
    set block [string range $text $start [string first {echo "pump icp 2 up} $text]]
    lrange [regexp -all -inline -line {^alter v_(?:up|upb|dn|dnb) dc = \S+$} $block] end-3 end
} -result {{alter v_up dc = 1.8} {alter v_upb dc = 0} {alter v_dn dc = 0} {alter v_dnb dc = 1.8}}

test pump_check-nokit {a kit root without the models fails} -body {
    spice::typical_header /nokit
} -returnCodes error -match glob -result {the kit has no continuous/parameters_fet_tt.spice under *}

# WHOLE CHECK
# The pump's schematic from make netlists passes. A copy with branch 2's DN switch on dnb
# conducts while DN is idle and not during the pulse, so it fails with the failure line. A check
# that cannot run exits 2 without that line.
test pump_check-clean {the built schematic passes} -body {
    lassign [run_check $::netlist [makeDirectory pump_check_clean]] code output
    list $code [string match "*pump steering passes" $output]
} -cleanup {
    removeDirectory pump_check_clean
} -result {0 1}

test pump_check-broken-branch {a DN switch on the wrong phase fails} -setup {
    set folder [makeDirectory pump_check_broken]
    set text [read_file $::netlist]
    if {[regsub -line {^(XM44 vctrl) dn (ncur2 )} $text {\1 dnb \2} text] != 1} {
        error "the pump netlist has no DN switch XM44 on dn"
    }
    set path [file join $folder cp.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    lassign [run_check $path $folder] code output
    list $code [regexp -all -line {^pump steering fails: icp 4 (idle|down) } $output]
} -cleanup {
    removeDirectory pump_check_broken
} -result {1 2}

test pump_check-no-netlist {a missing netlist cannot run} -body {
    lassign [run_check [file join $::cases no_cp.spice] [makeDirectory pump_check_none]] code output
    list $code [string match "*could not run: no pump netlist at*" $output] [string match "*pump steering fails*" $output]
} -cleanup {
    removeDirectory pump_check_none
} -result {2 1 0}

test pump_check-no-subcircuit {a netlist without the pump makes ngspice fail, and the check with it} -setup {
    set folder [makeDirectory pump_check_empty]
    set path [makeFile "* no pump here\n" cp.spice $folder]
} -body {
    lassign [run_check $path $folder] code output
    list $code [string match "*could not run:*" $output] [string match "*pump steering fails*" $output]
} -cleanup {
    removeDirectory pump_check_empty
} -result {2 1 0}

cleanupTests
