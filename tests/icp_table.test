package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts icp_table.tcl]
source $script
set cases [file join $here cases]
set python [file join $here .. build venv bin python]

proc known {} {
    icp_table::group_gains [icp_table::read_tuning [file join $::cases icp_tuning_known.csv]]
}

# Copies a case into a run folder of its own, as the osc bench leaves it
proc run_folder {name case} {
    set folder [makeDirectory $name]
    file copy -force [file join $::cases $case] [file join $folder tuning.csv]
    return $folder
}

proc rtl_copy {name} {
    set path [file join [makeDirectory $name] pll_icp.sv]
    file copy -force [file join $::here .. rtl pll_icp.sv] $path
    return $path
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# GROUP MEANS
# The fast band falls with code and the slow band rises, so a reversed group order fails either
# band, and a gain taken over half or twice the window is off by a factor of 2.
test icp_table-known {each band's group means of the known table, group 0 first} -body {
    known
} -result {slow {70 72 75 77 80 82 85 87} fast {120 116 111 107 102 97 93 90}}

test icp_table-literal {the literal holds group 7 first, in a falling band and in a rising one} -body {
    set means [known]
    list [icp_table::literal [dict get $means fast]] [icp_table::literal [dict get $means slow]]
} -result [list "{8'd90, 8'd93, 8'd97, 8'd102, 8'd107, 8'd111, 8'd116, 8'd120}" \
               "{8'd87, 8'd85, 8'd82, 8'd80, 8'd77, 8'd75, 8'd72, 8'd70}"]

test icp_table-current {the rows in an RTL text are read back group 0 first} -body {
    icp_table::current "localparam logic \[63:0\] FAST_GAIN = {8'd88, 8'd93, 8'd98, 8'd103, 8'd107, 8'd111, 8'd114, 8'd117};"
} -result {fast {117 114 111 107 103 98 93 88}}

test icp_table-range {a mean beyond eight bits is refused} -body {
    icp_table::group_gains [dict create slow [lrepeat 64 80.0] fast [concat [lrepeat 56 100.0] [lrepeat 8 300.0]]]
} -returnCodes error -match glob -result {*fast band's group 7 has a mean gain of 300*}

test icp_table-negative {a band whose frequency falls with vctrl is refused} -body {
    icp_table::group_gains [dict create slow [lrepeat 64 -80.0] fast [lrepeat 64 100.0]]
} -returnCodes error -match glob -result {*slow band's group 0*outside 1 to 255*}

# BAD TABLES
test icp_table-missing {a run folder with no tuning table fails} -body {
    icp_table::read_tuning [file join $cases no_tuning.csv]
} -returnCodes error -match glob -result {no tuning table at *}

test icp_table-garbled {a frequency that is not a number fails} -body {
    icp_table::read_tuning [file join $cases icp_tuning_garbled.csv]
} -returnCodes error -match glob -result {*f_low_mhz '11x0.0' is not a number}

test icp_table-short {a table without one of the codes fails} -body {
    icp_table::read_tuning [file join $cases icp_tuning_short.csv]
} -returnCodes error -match glob -result {*no row for code 40 of the fast band}

test icp_table-no-levels {a table from before the levels were written fails} -setup {
    set path [makeFile "band,code,f_low_mhz,f_high_mhz\nslow,0,200.0,231.5\n" icp_old_tuning.csv]
} -body {
    icp_table::read_tuning $path
} -cleanup {
    removeFile icp_old_tuning.csv
} -returnCodes error -match glob -result {*has no column v_low_v}

test icp_table-silent-code {a code that did not oscillate fails} -setup {
    set path [makeFile "band,code,f_low_mhz,f_high_mhz,v_low_v,v_high_v\nslow,0,,231.5,0.7,1.2\n" icp_silent.csv]
} -body {
    icp_table::read_tuning $path
} -cleanup {
    removeFile icp_silent.csv
} -returnCodes error -match glob -result {*did not oscillate at code 0}

# RTL
test icp_table-rewrite {only the marked block is replaced} -body {
    set text "a\n    // GAIN TABLE\nold\n    // END OF GAIN TABLE\nb"
    icp_table::rewrite $text NEW
} -result "a\nNEW\nb"

test icp_table-markers {a text with a lost or a doubled marker is refused} -body {
    list [catch {icp_table::rewrite "a\n// GAIN TABLE\nold\nb" NEW}] \
         [catch {icp_table::rewrite "// GAIN TABLE\n// END OF GAIN TABLE\n// GAIN TABLE\n// END OF GAIN TABLE" NEW}] \
         [catch {icp_table::rewrite "// END OF GAIN TABLE\n// GAIN TABLE" NEW}]
} -result {1 1 1}

# WHOLE SCRIPT
# The pump at N = 16 in Icarus: with the known table, code 0 of the fast band (120 MHz/V) takes
# 5 units and code 63 (90 MHz/V) takes 7; the slow band takes 8 at code 0 (70) and 7 at 63 (87).
test icp_table-icarus {the rewritten RTL gives the pump of the known table at both ends of each band} -setup {
    set folder [run_folder icp_run_known icp_tuning_known.csv]
    set rtl [rtl_copy icp_rtl_known]
} -body {
    exec tclsh $script $folder $rtl
    set text [read_file $rtl]
    set units {}
    foreach {band code} {0 0 0 63 1 0 1 63} {
        lappend units [exec $python -m model.icp --rtl $rtl --prog 8 --band $band --code $code]
    }
    list [string match "*Generated by scripts/icp_table.tcl from the osc bench's tuning table in *icp_run_known.\n*" $text] $units
} -cleanup {
    removeDirectory icp_run_known
    removeDirectory icp_rtl_known
} -result {1 {5 7 8 7}}

test icp_table-refused-run {a garbled table exits non-zero and leaves the RTL as it was} -setup {
    set folder [run_folder icp_run_garbled icp_tuning_garbled.csv]
    set rtl [rtl_copy icp_rtl_garbled]
    set before [read_file $rtl]
} -body {
    list [catch {exec tclsh $script $folder $rtl} problem] [string match *11x0.0* $problem] \
         [expr {[read_file $rtl] eq $before}]
} -cleanup {
    removeDirectory icp_run_garbled
    removeDirectory icp_rtl_garbled
} -result {1 1 1}

cleanupTests
