package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts filter_check.tcl]
source $script
set cases [file join $here cases]
set netlists [file join $here .. build xschem]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc known_dynamics {} {
    read_file [file join $::cases filter_check_dynamics.log]
}

# The known dynamics output with one figure's value replaced
proc edited {name value} {
    set text [known_dynamics]
    if {![regsub -line "^$name = \\S+$" $text "$name = $value" text]} {
        error "the known output has no $name"
    }
    return $text
}

proc judged {text} {
    filter_check::failures [filter_check::values $text {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz} dynamics]
}

# R in series with C1, shunted by C2, from 1 kHz to 1 GHz as the deck writes it
proc impedance_table {path r c1 c2} {
    set lines [list "frequency re_z im_z"]
    for {set step 0} {$step <= 120} {incr step} {
        set frequency [expr {1e3 * 10 ** ($step / 20.0)}]
        set omega [expr {2 * acos(-1) * $frequency}]
        set x1 [expr {-1 / ($omega * $c1)}]
        set g [expr {$r / ($r * $r + $x1 * $x1)}]
        set b [expr {-$x1 / ($r * $r + $x1 * $x1) + $omega * $c2}]
        set magnitude [expr {$g * $g + $b * $b}]
        lappend lines [format "%.9e %.9e %.9e" $frequency [expr {$g / $magnitude}] [expr {-$b / $magnitude}]]
    }
    filter_check::write $path "[join $lines \n]\n"
    return $path
}

# A copy of the three schematics, the lpf cell's resistor at another length
proc netlist_copy {folder length} {
    foreach block {bias wincomp} {
        file copy -force [file join $::netlists $block.spice] $folder
    }
    set text [read_file [file join $::netlists lpf.spice]]
    if {[regsub -line {^(XR1 vc1 vctrl VSS sky130_fd_pr__res_high_po_1p41) L=68.27 } $text "\\1 L=$length " text] != 1} {
        error "the lpf netlist has no R1 of length 68.27"
    }
    filter_check::write [file join $folder lpf.spice] $text
    return $folder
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
test filter_check-known {the known dynamics output is read figure by figure} -body {
    filter_check::values [known_dynamics] {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz} dynamics
} -result {phase_margin_min_deg 61.4559 bandwidth_min_mhz 1.49265 bandwidth_max_mhz 2.389}

test filter_check-fit-output {the fit's lines are read with other lines around them} -body {
    filter_check::values "notes\nr_ohm = 16000.9\nc1_f = 3.00402e-11\n\nc2_f = 1.18697e-12\nfit_error_pct = 0.00662566\n" \
        {r_ohm c1_f c2_f fit_error_pct} fit
} -result {r_ohm 16000.9 c1_f 3.00402e-11 c2_f 1.18697e-12 fit_error_pct 0.00662566}

test filter_check-missing {a figure that the output lacks fails, as does an empty output} -body {
    list [catch {filter_check::values [regsub -line {^bandwidth_min_mhz = .*$} [known_dynamics] ""] \
                     {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz} dynamics} one] $one \
         [catch {filter_check::values "" {r_ohm c1_f c2_f} fit} two] $two
} -result {1 {dynamics gave no bandwidth_min_mhz} 1 {fit gave no r_ohm}}

test filter_check-twice {a figure given twice fails} -body {
    filter_check::values "[known_dynamics]phase_margin_min_deg = 70\n" \
        {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz} dynamics
} -returnCodes error -result {dynamics gave phase_margin_min_deg twice}

test filter_check-garbled {nan, a cut line and a garbled number all fail} -body {
    list [catch {judged [edited phase_margin_min_deg nan]} one] $one \
         [catch {judged [edited bandwidth_max_mhz 2.3.89]} two] $two \
         [catch {judged [regsub -line {^bandwidth_min_mhz = .*$} [known_dynamics] "bandwidth_min_mhz ="]} three] $three
} -result {1 {dynamics gave phase_margin_min_deg as 'nan', not a number} 1 {dynamics gave bandwidth_max_mhz as '2.3.89', not a number} 1 {dynamics gave bandwidth_min_mhz as '', not a number}}

# JUDGING
test filter_check-known-passes {the known output passes} -body {
    judged [known_dynamics]
} -result {}

test filter_check-margin {a least phase margin of 49.9 deg fails and 50.1 passes, as does half the known} -body {
    list [judged [edited phase_margin_min_deg 49.9]] [judged [edited phase_margin_min_deg 50.1]] \
         [judged [edited phase_margin_min_deg 30.73]]
} -result {{{loop filter fails: least phase margin 49.90 deg, under 50 deg}} {} {{loop filter fails: least phase margin 30.73 deg, under 50 deg}}}

test filter_check-bandwidth {bandwidth just outside 1 to 5 MHz fails at either end, just inside passes} -body {
    list [judged [edited bandwidth_min_mhz 0.99]] [judged [edited bandwidth_min_mhz 1.01]] \
         [judged [edited bandwidth_max_mhz 5.01]] [judged [edited bandwidth_max_mhz 4.99]]
} -result {{{loop filter fails: least bandwidth 0.990 MHz, under 1 MHz}} {} {{loop filter fails: greatest bandwidth 5.010 MHz, over 5 MHz}} {}}

test filter_check-bandwidth-factor {the least bandwidth at half the known fails, the greatest at twice it passes} -body {
    list [judged [edited bandwidth_min_mhz 0.7463]] [judged [edited bandwidth_max_mhz 4.778]]
} -result {{{loop filter fails: least bandwidth 0.746 MHz, under 1 MHz}} {}}

test filter_check-all {every bound missed gives a line each} -body {
    set text [edited phase_margin_min_deg 12]
    regsub -line {^bandwidth_min_mhz = .*$} $text {bandwidth_min_mhz = 0.5} text
    regsub -line {^bandwidth_max_mhz = .*$} $text {bandwidth_max_mhz = 7} text
    llength [judged $text]
} -result 3

# FIT AND DYNAMICS
# A table of known R, C1 and C2 through the fit and the dynamics, without ngspice. The values
# are those that the lpf cell gives at tt, so the dynamics are the typical parameter file's own
# (with the ring's lag of 6.38 ns that it carries).
test filter_check-loop-known {a known table gives its R, C1 and C2 and the known dynamics} -body {
    set folder [makeDirectory filter_check_loop]
    set loop [filter_check::loop $folder [impedance_table [file join $folder filter.data] 16000.9 30.0402e-12 1.18697e-12]]
    list [format "%.1f %.4g %.4g" {*}[lmap name {r_ohm c1_f c2_f} {dict get $loop filter $name}]] \
         [format "%.2f %.3f %.3f" {*}[dict values [dict get $loop dynamics]]] \
         [string match "*dynamics: phase_margin_min_deg 58.811 at N = 10*" [dict get $loop notes]]
} -cleanup {
    removeDirectory filter_check_loop
} -result {{16000.9 3.004e-11 1.187e-12} {58.81 1.889 2.662} 1}

test filter_check-loop-factor {R at half and at twice its value both fail on phase margin} -body {
    set folder [makeDirectory filter_check_factor]
    set results {}
    foreach r {8000 32000} {
        set loop [filter_check::loop $folder [impedance_table [file join $folder filter.data] $r 30.0402e-12 1.18697e-12]]
        lappend results [lmap line [filter_check::failures [dict get $loop dynamics]] {lindex [split $line :] 1}]
    }
    set results
} -cleanup {
    removeDirectory filter_check_factor
} -match glob -result {{{ least phase margin 4*.* deg, under 50 deg}} {{ least phase margin 4*.* deg, under 50 deg}}}

test filter_check-loop-no-table {a missing impedance table stops the fit} -body {
    set folder [makeDirectory filter_check_none]
    filter_check::loop $folder [file join $folder filter.data]
} -cleanup {
    removeDirectory filter_check_none
} -returnCodes error -match glob -result {fit failed: filter_params: no such file: *filter.data}

test filter_check-loop-garbled-table {a table with a value that is not a number stops the fit} -body {
    set folder [makeDirectory filter_check_garbled]
    set path [impedance_table [file join $folder filter.data] 16000.9 30.0402e-12 1.18697e-12]
    filter_check::write $path [regsub -line {^(1\.000000000e\+06 \S+) \S+$} [read_file $path] {\1 -1.2.3e3}]
    filter_check::loop $folder $path
} -cleanup {
    removeDirectory filter_check_garbled
} -returnCodes error -match glob -result {fit failed: filter_params: *filter.data line 62 holds a field that is not a number}

test filter_check-loop-no-dynamics {a dynamics run that fails stops the check} -setup {
    set kept $filter_check::rtl
    set filter_check::rtl tests/cases/pll_icp_garbled.sv
} -body {
    set folder [makeDirectory filter_check_rtl]
    filter_check::loop $folder [impedance_table [file join $folder filter.data] 16000.9 30.0402e-12 1.18697e-12]
} -cleanup {
    set filter_check::rtl $kept
    removeDirectory filter_check_rtl
} -returnCodes error -match glob -result {dynamics failed: dynamics: *}

# DECK
test filter_check-context {the context names a tt header and a netlist of the three blocks and the kit's cells} -body {
    set folder [makeDirectory filter_check_context]
    set context [filter_check::context $::env(PDK_ROOT) $::netlists $folder]
    set header [read_file [dict get $context header]]
    set netlist [read_file [dict get $context netlist]]
    list [dict get $context mode] [dict get $context vdd] [regexp -line {/corners/tt\.spice"$} $header] \
         [regexp -line {^\.temp 27$} $header] [regexp -all -line {^\.include ".*/build/xschem/(bias|wincomp|lpf)\.spice"$} $netlist] \
         [regexp -line {^\.include ".*/sky130_fd_sc_hd\.spice"$} $netlist]
} -cleanup {
    removeDirectory filter_check_context
} -result {transistor 1.8 1 1 3 1}

test filter_check-deck {the deck drives vctrl with 1 A of AC and opens the hold switches} -body {
    set folder [makeDirectory filter_check_deck]
    set text [fits::filter_deck [filter_check::context $::env(PDK_ROOT) $::netlists $folder] filter]
    list [regexp -line {^i_probe 0 vctrl dc 0 ac 1$} $text] [regexp -line {^xfilter .* lpf$} $text] \
         [regexp -line {^v_hold hold_source 0 dc 0$} $text] [regexp -line "^\\.include \"[file normalize $folder]/header\\.spice\"$" $text]
} -cleanup {
    removeDirectory filter_check_deck
} -result {1 1 1 1}

test filter_check-nokit {a kit root without the cells or models fails} -body {
    set folder [makeDirectory filter_check_nokit]
    filter_check::context /nokit $::netlists $folder
} -cleanup {
    removeDirectory filter_check_nokit
} -returnCodes error -result {the kit has no cell netlist at /nokit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}

test filter_check-nokit-models {a kit root without the models fails} -body {
    spice::typical_header /nokit
} -returnCodes error -match glob -result {the kit has no continuous/parameters_fet_tt.spice under *}

test filter_check-no-block {a netlist folder without one of the blocks fails} -body {
    set folder [makeDirectory filter_check_block]
    file copy -force [file join $::netlists bias.spice] [file join $::netlists lpf.spice] $folder
    filter_check::context $::env(PDK_ROOT) $folder $folder
} -cleanup {
    removeDirectory filter_check_block
} -returnCodes error -match glob -result {no wincomp netlist at */wincomp.spice (make netlists)}

# WHOLE CHECK
# The built schematics pass. With the lpf cell's resistor at half or twice its length the least
# phase margin falls under its bound, so each fails with the failure line. A check that cannot run
# exits 2 without that line.
test filter_check-clean {the built schematics pass} -body {
    lassign [run_check $::netlists [makeDirectory filter_check_clean]] code output
    list $code [regexp -line {^R \S+ kohm, C1 \S+ pF, C2 \S+ pF, fit within \S+%$} $output] \
         [string match "*loop filter passes" $output]
} -cleanup {
    removeDirectory filter_check_clean
} -result {0 1 1}

test filter_check-resistor-factor {the resistor at half and twice its length fails} -body {
    set results {}
    foreach length {34.135 136.54} {
        set folder [netlist_copy [makeDirectory filter_check_r$length] $length]
        lassign [run_check $folder [file join $folder run]] code output
        lappend results $code [regexp -line {^loop filter fails: least phase margin \S+ deg, under 50 deg$} $output] \
            [string match "*loop filter passes*" $output]
        removeDirectory filter_check_r$length
    }
    set results
} -result {1 1 0 1 1 0}

test filter_check-no-netlists {a missing netlist folder cannot run} -body {
    lassign [run_check [file join $::cases no_netlists] [makeDirectory filter_check_missing]] code output
    list $code [string match "*could not run: no bias netlist at*" $output] [string match "*loop filter fails*" $output]
} -cleanup {
    removeDirectory filter_check_missing
} -result {2 1 0}

test filter_check-no-subcircuit {a netlist without the lpf cell makes ngspice fail, and the check with it} -setup {
    set folder [netlist_copy [makeDirectory filter_check_empty] 68.27]
    filter_check::write [file join $folder lpf.spice] "* no filter here\n"
} -body {
    lassign [run_check $folder [file join $folder run]] code output
    list $code [string match "*could not run: ngspice*" $output] [string match "*loop filter fails*" $output]
} -cleanup {
    removeDirectory filter_check_empty
} -result {2 1 0}

test filter_check-no-kit {PDK_ROOT unset or naming no kit cannot run} -body {
    set kept $::env(PDK_ROOT)
    set results {}
    foreach value {{} /nokit} {
        if {$value eq ""} {
            unset ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $value
        }
        lassign [run_check $::netlists [makeDirectory filter_check_kit]] code output
        lappend results $code [string match "*could not run:*" $output]
    }
    set results
} -cleanup {
    set ::env(PDK_ROOT) $kept
    removeDirectory filter_check_kit
} -result {2 1 2 1}

cleanupTests
