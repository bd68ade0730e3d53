package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set blocks [file join $here .. bench blocks]
set work [makeDirectory div_corner]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The corner include and the control lines up to the choice of the top frequency, cut from a
# block deck and run on the kit's process switches alone, with the supply and temperature given.
proc top_frequency {deck parameters vdd temp} {
    set text [read_text [file join $::blocks $deck]]
    set probes_at [string first "* CORNER\n" $text]
    set control_at [string first ".control\n" $text]
    set chosen {set ftop = "$&ftop"}
    set end [string first $chosen $text]
    if {$probes_at < 0 || $control_at < $probes_at || $end < $control_at} {
        error "$deck has no corner include ahead of its top frequency"
    }
    set lines [list "div corner test" ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 process_mc_factor=1 mismatch_factor=1"]
    lappend lines ".param corner_factor=1"
    if {$parameters ne ""} {
        lappend lines ".include \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$parameters\""
    }
    lappend lines ".temp $temp" "vdd VDD 0 $vdd" "rload VDD 0 1k"
    lappend lines [string range $text $probes_at $end+[string length $chosen]]
    lappend lines {echo "top = $ftop"} {echo "known = $known"} ".endc" ".end"
    set path [file join $::work test.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set ::env(ROOT) [file normalize [file join $::here ..]]
    set log [exec ngspice -b $path 2>@1]
    if {![regexp -line {^top = (\S+)} $log -> top] || ![regexp -line {^known = (\S+)} $log -> known]} {
        error "no top frequency from $deck: $log"
    }
    if {$known ne "1"} {
        return unknown
    }
    return [format %.4g $top]
}

# DIV2
test div2-tt {1.2 times the ring's top at tt} -body {
    top_frequency div2.sp parameters_fet_tt.spice 1.8 27
} -result 2.013e+09

test div2-process {ss and ff at the same supply and temperature take their own rows} -body {
    list [top_frequency div2.sp parameters_fet_ss.spice 1.71 125] \
         [top_frequency div2.sp parameters_fet_ff.spice 1.71 125]
} -result {1.975e+09 1.959e+09}

test div2-temperature {ss at 1.71 V takes its row by temperature} -body {
    list [top_frequency div2.sp parameters_fet_ss.spice 1.71 -40] \
         [top_frequency div2.sp parameters_fet_ss.spice 1.71 125]
} -result {1.523e+09 1.975e+09}

test div2-ff-cold {ff at 1.89 V and -40 C} -body {
    top_frequency div2.sp parameters_fet_ff.spice 1.89 -40
} -result 1.925e+09

test div2-supply {tt transistors at another supply are not a corner of the table} -body {
    top_frequency div2.sp parameters_fet_tt.spice 1.71 27
} -result unknown

test div2-skewed {a skewed process is not in the table} -body {
    top_frequency div2.sp parameters_fet_fs.spice 1.8 27
} -result unknown

test div2-no-kit {without the kit's process switches the deck fails} -body {
    top_frequency div2.sp "" 1.8 27
} -returnCodes error -match glob -result {*fatal error in ngspice*}

# DIV23
test div23-corners {half of div2's top, at each corner of the table} -body {
    list [top_frequency div23.sp parameters_fet_tt.spice 1.8 27] \
         [top_frequency div23.sp parameters_fet_ss.spice 1.71 125] \
         [top_frequency div23.sp parameters_fet_ff.spice 1.89 -40] \
         [top_frequency div23.sp parameters_fet_ss.spice 1.71 -40] \
         [top_frequency div23.sp parameters_fet_ff.spice 1.71 125]
} -result {1.006e+09 9.875e+08 9.624e+08 7.617e+08 9.797e+08}

test div23-unknown {a supply outside the table is refused} -body {
    top_frequency div23.sp parameters_fet_ff.spice 1.8 -40
} -result unknown

test div23-no-kit {without the kit's process switches the deck fails} -body {
    top_frequency div23.sp "" 1.71 125
} -returnCodes error -match glob -result {*fatal error in ngspice*}

removeDirectory div_corner
cleanupTests
