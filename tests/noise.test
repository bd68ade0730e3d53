package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench lib noise.tcl]

set period 1.25e-9
set pi [expr {acos(-1)}]

# Synthetic pair of rings as ngspice would write them: b_ free-running, a_ moved by each kick's
# phase step once the kick has passed.
proc synthetic {kicks steps stop} {
    global period pi
    set table [dict create time {} v(a_ph0p) {} v(a_ph0n) {} v(b_ph0p) {} v(b_ph0n) {}]
    set step [expr {$period / 200}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set time [expr {$k * $step}]
        set phase 0.0
        foreach kick $kicks shift $steps {
            if {$time > $kick} {
                set phase [expr {$phase + $shift}]
            }
        }
        set free [expr {2 * $pi * $time / $period}]
        dict lappend table time $time
        dict lappend table v(b_ph0p) [expr {0.9 + 0.4 * sin($free)}]
        dict lappend table v(b_ph0n) [expr {0.9 - 0.4 * sin($free)}]
        dict lappend table v(a_ph0p) [expr {0.9 + 0.4 * sin($free + $phase)}]
        dict lappend table v(a_ph0n) [expr {0.9 - 0.4 * sin($free + $phase)}]
    }
    return $table
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A sensitivity with a dc part, so that a swapped sign or a factor of two shows
proc sensitivity {phase} {
    global pi
    expr {2e12 + 8e12 * sin(2 * $pi * $phase)}
}

proc kicked_run {{double_gain 2.0}} {
    global period
    set rising {}
    for {set k 0} {$k < 40} {incr k} {
        lappend rising [expr {$k * $period}]
    }
    set noise::start 2e-9
    lassign [noise::kick_schedule $period $rising] schedule stop
    set steps {}
    foreach kick $schedule {
        lassign $kick time charge
        set phase [expr {fmod($time / $period, 1.0)}]
        set gain [expr {$charge > $noise::charge ? $double_gain / 2.0 : 1.0}]
        lappend steps [expr {$gain * $charge * [sensitivity $phase]}]
    }
    return [list [synthetic [lmap kick $schedule {lindex $kick 0}] $steps $stop] $schedule $stop]
}

# CROSSINGS AND SHIFTS

test noise-crossings-1 {differential crossings of a sine fall on its zeros} -body {
    set table [synthetic {} {} 5.6e-9]
    set rising [noise::crossings $table v(b_ph0p) v(b_ph0n) rise]
    set falling [noise::crossings $table v(b_ph0p) v(b_ph0n) fall]
    list [llength $rising] [near [lindex $rising 0] $period 1e-4] [near [lindex $falling 0] [expr {$period / 2}] 1e-4]
} -result {4 1 1}

test noise-shifts-1 {a run that lags gives positive time shifts} -body {
    set shifted [lmap time {1e-9 2e-9 3e-9} {expr {$time + 2e-12}}]
    lmap pair [noise::shifts {1e-9 2e-9 3e-9} $shifted 1e-9] {expr {round([lindex $pair 1] * 1e15)}}
} -result {2000 2000 2000}

test noise-shifts-2 {a crossing far from the reference run is refused} -body {
    noise::shifts {1e-9 2e-9 3e-9} {1e-9 2.4e-9 3e-9} 1e-9
} -returnCodes error -match glob -result {*lies*}

test noise-shifts-4 {a kicked crossing past the end of the reference run is left out} -body {
    set shifted [lmap time {1e-9 1.5e-9 2e-9 2.5e-9 3e-9} {expr {$time - 30e-12}}]
    lmap pair [noise::shifts {1e-9 1.5e-9 2e-9 2.5e-9} $shifted 1e-9] {expr {round([lindex $pair 1] * 1e15)}}
} -result {-30000 -30000 -30000 -30000}

test noise-shifts-5 {a kicked crossing before the reference run is left out, and one with a gap in the reference is refused} -body {
    set early [noise::shifts {1e-9 1.5e-9 2e-9} {0.52e-9 1.01e-9 1.51e-9 2.01e-9} 1e-9]
    list [llength $early] [catch {noise::shifts {1e-9 2e-9 2.5e-9} {1e-9 1.5e-9 2e-9} 1e-9}]
} -result {3 1}

test noise-shifts-3 {a single crossing is refused} -body {
    noise::shifts {1e-9} {1e-9 2e-9} 1e-9
} -returnCodes error -match glob -result {*two crossings*}

test noise-responses-1 {an early step reads as a positive phase, a late one as negative} -body {
    set pairs {}
    foreach time {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9} shift {0 0 -1e-12 -1e-12 -1e-12 2e-12 2e-12} {
        lappend pairs [list $time $shift]
    }
    set responses [noise::kick_responses $pairs {2.5e-9 5.5e-9} 7.5e-9 1e-9]
    list [near [lindex $responses 0] [expr {2 * $pi * 1e-12 / 1e-9}] 1e-9] [near [lindex $responses 1] [expr {-2 * $pi * 3e-12 / 1e-9}] 1e-9]
} -result {1 1}

test noise-responses-2 {a kick with no crossing before it fails} -body {
    noise::kick_responses {{1e-9 0} {2e-9 0}} {5e-9} 6e-9 1e-9
} -returnCodes error -match glob -result {*no crossing*}

test noise-phases-1 {kick phases count from the last rising crossing} -body {
    lmap phase [noise::kick_phases {0 1e-9 2e-9 3e-9} {0.25e-9 1.75e-9}] {format %.3f $phase}
} -result {0.250 0.750}

test noise-phases-2 {a kick after the last crossing fails} -body {
    noise::kick_phases {0 1e-9} {1.5e-9}
} -returnCodes error -match glob -result {*no rising crossing*}

# ISF FROM A SYNTHETIC RUN

test noise-isf-1 {the sensitivity of a synthetic run is read back at each phase} -body {
    lassign [kicked_run] table schedule stop
    set ring [noise::isf $table $schedule $period]
    set worst 0.0
    foreach phase [dict get $ring phases] value [dict get $ring sensitivity] {
        set error [expr {abs($value - [sensitivity $phase]) / 8e12}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength [dict get $ring phases]] [expr {$worst < 0.01}] [near [dict get $ring linearity] 1.0 0.01]
} -result {28 1 1}

test noise-isf-2 {double kicks that move the phase no more than single ones fail the linearity} -body {
    lassign [kicked_run 1.0] table schedule stop
    near [dict get [noise::isf $table $schedule $period] linearity] 0.5 0.02
} -result 1

test noise-isf-3 {a ring that does not oscillate fails} -body {
    set table [dict create time {0 1e-9 2e-9} v(a_ph0p) {1 1 1} v(a_ph0n) {0 0 0} v(b_ph0p) {1 1 1} v(b_ph0n) {0 0 0}]
    noise::isf $table {{0.5e-9 2e-16}} $period
} -returnCodes error -match glob -result {*did not oscillate*}

test noise-linearity-1 {the check is a slope, so a doubled response reads 2} -body {
    format %.6f [noise::linearity {0 0.25 0.5 0.75} {1e12 2e12 -1e12 0} {0.25 0.5} {8e-4 -4e-4} 1e-16]
} -result 2.000000

# FILES AND INPUTS

set summary "frequency = 1.000000e+06
inoise_spectrum = 3.0e+00
onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8 = 1.0e-12
onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.1overf = 9.0e-13
onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.id = 2.0e-13
onoise.m.xbias.xm16.msky130_fd_pr__pfet_01v8_lvt.id = 4.0e-13
onoise.m.xbias.xm16.msky130_fd_pr__pfet_01v8_lvt.rd = 5.0e-13
onoise_spectrum = 1.0e-12
"

test noise-devices-1 {the largest generators come first, as shares of the density} -setup {
    set path [makeFile $summary devices_good.txt]
} -body {
    lmap entry [noise::largest_devices $path 2] {list {*}[lrange $entry 0 1] [format %.2f [lindex $entry 2]]}
} -cleanup {
    removeFile devices_good.txt
} -result {{xring.xm1 flicker 0.81} {xbias.xm16 thermal 0.16}}

test noise-devices-2 {a summary without the output density fails} -setup {
    set path [makeFile [string map {onoise_spectrum onoise_total} $summary] devices_no_total.txt]
} -body {
    noise::largest_devices $path 2
} -cleanup {
    removeFile devices_no_total.txt
} -returnCodes error -match glob -result {*no output density*}

test noise-devices-3 {a garbled value fails} -setup {
    set path [makeFile [string map {9.0e-13 9.0e-1x3} $summary] devices_garbled.txt]
} -body {
    noise::largest_devices $path 2
} -cleanup {
    removeFile devices_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test noise-density-1 {a density file gives squared values} -setup {
    set path [makeFile "frequency onoise_spectrum\n1000 2e-10\n1e6 1e-11\n" density_good.data]
} -body {
    lassign [noise::read_density $path] frequencies density
    list $frequencies [lmap value $density {format %.3g $value}]
} -cleanup {
    removeFile density_good.data
} -result {{1000 1e6} {4e-20 1e-22}}

test noise-density-2 {a negative or nan density fails} -setup {
    set path [makeFile "frequency onoise_spectrum\n1000 2e-10\n1e6 nan\n" density_nan.data]
} -body {
    noise::read_density $path
} -cleanup {
    removeFile density_nan.data
} -returnCodes error -match glob -result {*not a number*}

test noise-density-3 {a file without the spectrum fails} -setup {
    set path [makeFile "frequency inoise_spectrum\n1000 2e-10\n1e6 1e-11\n" density_other.data]
} -body {
    noise::read_density $path
} -cleanup {
    removeFile density_other.data
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test noise-density-4 {a zero density fails} -setup {
    set path [makeFile "frequency onoise_spectrum\n1000 0\n1e6 1e-11\n" density_zero.data]
} -body {
    noise::read_density $path
} -cleanup {
    removeFile density_zero.data
} -returnCodes error -match glob -result {*which no device gives*}

test noise-json-1 {a flat object is read} -body {
    set point [noise::flat_json {{"code": 32, "vctrl_v": 0.95, "icp_from": "plan"}}]
    list [dict get $point code] [dict get $point icp_from]
} -result {32 plan}

test noise-json-2 {text that is not an object fails} -body {
    noise::flat_json "Traceback (most recent call last):"
} -returnCodes error -match glob -result {not a JSON object*}

test noise-point-1 {a missing parameter file fails} -body {
    noise::operating_point [file join [temporaryDirectory] absent_params.json]
} -returnCodes error -match glob -result {no parameter file*}

test noise-point-2 {a garbled parameter file fails} -setup {
    set path [makeFile "\{\"corner\": \"tt\"\}" garbled_params.json]
} -body {
    noise::operating_point $path
} -cleanup {
    removeFile garbled_params.json
} -returnCodes error -match glob -result {*missing*}

test noise-code-1 {a preset code goes to the model as --code, and none leaves the model to pick} -body {
    list [noise::code_option ""] [noise::code_option 31] [noise::code_option 0] [noise::code_option 63]
} -result {{} {--code 31} {--code 0} {--code 63}}

test noise-code-2 {a code outside the band or not a number fails} -body {
    lmap code {64 -1 3.5 31x} {catch {noise::code_option $code}}
} -result {1 1 1 1}

# The plan's file picks code 32 nearest the window's middle; the known rule gives P + band +
# code[5] units, so 9 at code 32 and 8 at code 31.
test noise-point-3 {the given code is the operating point's, with the pump setting at that code} -setup {
    set saved $noise::rtl
    set noise::rtl [file join [file dirname [file normalize [info script]]] cases pll_icp_known.sv]
    set plan [file join [file dirname [file normalize [info script]]] cases plan_params.json]
} -body {
    set picked [noise::operating_point $plan]
    set given [noise::operating_point $plan 31]
    list [dict get $picked code] [dict get $picked icp_code] [dict get $given code] [dict get $given icp_code] \
        [expr {abs([dict get $given vctrl_v] - [dict get $picked vctrl_v]) > 1e-3}]
} -cleanup {
    set noise::rtl $saved
} -result {32 9 31 8 1}

test noise-point-4 {a code outside the band fails before the model runs} -setup {
    set plan [file join [file dirname [file normalize [info script]]] cases plan_params.json]
} -body {
    noise::operating_point $plan 64
} -returnCodes error -result {no code 64 in the fast band}

test noise-schedule-1 {kicks walk once through the cycle and then repeat four phases} -body {
    set noise::start 2e-9
    set rising [lmap k {0 1 2 3 4 5} {expr {$k * $period}}]
    lassign [noise::kick_schedule $period $rising] schedule stop
    set phases [lmap kick $schedule {format %.4f [expr {fmod([lindex $kick 0] / $period + 1e-9, 1.0)}]}]
    list [llength $schedule] [lindex $phases 1] [lrange $phases end-3 end] [lmap kick [lrange $schedule end-3 end] {lindex $kick 1}]
} -result {32 0.0357 {0.0000 0.0357 0.4643 0.5000} {4e-16 4e-16 4e-16 4e-16}}

# FROZEN RING

test noise-delays-1 {node delays come from each node's own crossings} -body {
    set table [dict create time {}]
    set step [expr {$period / 100}]
    set names {ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n}
    set offsets {0 0.5 0.125 0.625 0.25 0.75 0.375 0.875}
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * $step}]
        dict lappend table time $time
        foreach name $names offset $offsets {
            dict lappend table v(b_$name) [expr {1.2 + 0.4 * sin(2 * $pi * ($time / $period - $offset))}]
        }
    }
    lmap delay [noise::node_delays $table $period] {format %.3f $delay}
} -result {0.000 0.500 0.125 0.625 0.250 0.750 0.375 0.875}

test noise-frozen-1 {frozen phases cover one stage's delay in sixteenths and read the run's voltages} -body {
    set table [dict create time {}]
    set step [expr {$period / 100}]
    set names {ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n}
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * $step}]
        dict lappend table time $time
        foreach name $names offset {0 0.5 0.125 0.625 0.25 0.75 0.375 0.875} {
            dict lappend table v(b_$name) [expr {1.2 + 0.4 * sin(2 * $pi * ($time / $period - $offset))}]
        }
    }
    set rising [lmap k {1 2 3 4 5} {expr {$k * $period}}]
    lassign [noise::frozen_samples $table $rising $period 16] phases samples
    set offsets [lsort -integer [lmap phase $phases {expr {round(fmod($phase, 0.125) * 128) % 16}}]]
    set third [lindex $samples 2]
    list [llength $samples] $offsets [format %.3f [lindex $third 0]] \
        [format %.3f [expr {1.2 + 0.4 * sin(2 * $pi * [lindex $phases 2])}]]
} -result {16 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 1.598 1.598}

test noise-weights-1 {a node late by a quarter period takes ph0p's sensitivity a quarter earlier} -body {
    set weights [noise::frozen_weights {0 0.25 0.5 0.75} {4e15 1e15 -2e15 0} {0.5} {0 0.25}]
    lindex $weights 0
} -result {-2.0 1.0}

# SPLIT BY SOURCE
# The case summary holds, at 10 kHz and 1 MHz, a cell device (amplitudes 5 and 4), a bias device
# (12 and 2), a filter resistor (0 and 2) and a bench load (0 and 1), in units of 1e-12, each with
# its parts, and an output of 13 and 5.
set summary_case [file join [file dirname [file normalize [info script]]] cases noise_summary.data]
set split_table {
    cell   {xring.x?.xm5}
    bias   {xbias r_ib_cp}
    filter {xring.xr1}
}

proc case_text {} {
    global summary_case
    set handle [open $summary_case]
    set text [read $handle]
    close $handle
    return $text
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

test noise-path-1 {generator paths drop the kit device's letter, and a bench element keeps its name} -body {
    list [noise::generator_path onoise.m.xring.x3.xm36.msky130_fd_pr__nfet_01v8_lvt] \
        [noise::generator_path onoise_r.xring.xr4.x0.rbody] [noise::generator_path onoise_r_sum]
} -result {xring.x3.xm36.msky130_fd_pr__nfet_01v8_lvt xring.xr4.x0.rbody r_sum}

test noise-summary-1 {a summary keeps each device's total and drops its parts} -body {
    set summary [noise::read_summary $summary_case]
    list [dict get $summary frequencies] [lsort [dict keys [dict get $summary generators]]] \
        [dict get $summary generators xbias.xm3.msky130_fd_pr__pfet_01v8]
} -result {{1.00000000e+04 1.00000000e+06} {r_ib_cp xbias.xm3.msky130_fd_pr__pfet_01v8 xring.x0.xm5.msky130_fd_pr__nfet_01v8_lvt xring.xr1.x0.rbody} {1.20000000e-11 2.00000000e-12}}

test noise-shares-1 {shares are each group's power over the output, per phase and frequency} -body {
    set split [noise::ring_shares [list $summary_case $summary_case] $split_table]
    set shares [dict get $split shares]
    list [dict keys $shares] [llength [dict get $shares cell]] \
        [rounded [lindex [dict get $shares cell] 1]] [rounded [lindex [dict get $shares bias] 0]] \
        [rounded [lindex [dict get $shares filter] 0]]
} -result {{cell bias filter} 2 {0.1479 0.6400} {0.8521 0.2000} {0.0000 0.1600}}

test noise-shares-2 {a generator that no group places fails} -body {
    noise::ring_shares [list $summary_case] {cell {xring.x?.xm5} bias {xbias} filter {xring.xr1}}
} -returnCodes error -match glob -result {*no group places the generator r_ib_cp*}

test noise-shares-3 {a generator placed by two groups fails} -body {
    noise::ring_shares [list $summary_case] {cell {xring.x?.xm5 xbias} bias {xbias r_ib_cp} filter {xring.xr1}}
} -returnCodes error -match glob -result {*xbias.xm3.* is placed in cell and bias*}

test noise-shares-4 {a pattern that places nothing fails, so a renamed device shows} -body {
    noise::ring_shares [list $summary_case] {cell {xring.x?.xm5 xring.x?.xm6} bias {xbias r_ib_cp} filter {xring.xr1}}
} -returnCodes error -match glob -result {*pattern xring.x?.xm6 of cell places no generator*}

test noise-shares-5 {a pattern covers its instance and what lies inside it, not a longer name} -body {
    noise::ring_shares [list $summary_case] {cell {xring.x?.xm} bias {xbias r_ib_cp} filter {xring.xr1}}
} -returnCodes error -match glob -result {*no group places the generator xring.x0.xm5.*}

test noise-shares-6 {no summary fails} -body {
    noise::ring_shares {} $split_table
} -returnCodes error -match glob -result {*no summary*}

test noise-summary-2 {a garbled value fails} -setup {
    set path [makeFile [string map {1.20000000e-11 1.2000000x-11} [case_text]] summary_garbled.data]
} -body {
    noise::ring_shares [list $path] $split_table
} -cleanup {
    removeFile summary_garbled.data
} -returnCodes error -match glob -result {*not a number*}

test noise-summary-3 {a summary cut short in a row fails} -setup {
    set lines [split [string trim [case_text]] \n]
    set path [makeFile [join [list [lindex $lines 0] [lindex $lines 1] [lrange [lindex $lines 2] 0 end-3]] \n] summary_short.data]
} -body {
    noise::ring_shares [list $path] $split_table
} -cleanup {
    removeFile summary_short.data
} -returnCodes error -match glob -result {*fields where the header has*}

test noise-summary-4 {a generator lost from a summary fails, since the rest no longer add to the output} -setup {
    set lines [split [string trim [case_text]] \n]
    set kept {}
    foreach line $lines {
        lappend kept [join [lreplace [regexp -all -inline {\S+} $line] 12 14] " "]
    }
    set path [makeFile [join $kept \n] summary_lost.data]
} -body {
    noise::read_summary $path
} -cleanup {
    removeFile summary_lost.data
} -returnCodes error -match glob -result {*generators add to*against an output of*}

test noise-summary-5 {a summary without the output density, or no file at all, fails} -setup {
    set path [makeFile [string map {onoise_spectrum onoise_total} [case_text]] summary_no_total.data]
} -body {
    list [catch {noise::read_summary $path} first] $first [catch {noise::read_summary [file join [temporaryDirectory] nothing.data]} second] $second
} -cleanup {
    removeFile summary_no_total.data
} -match glob -result {1 {*no onoise_spectrum*} 1 {*no such file*}}

test noise-summary-6 {a summary from other frequencies than the first fails} -setup {
    set path [makeFile [string map {1.00000000e+06 1.00000000e+07} [case_text]] summary_frequencies.data]
} -body {
    noise::ring_shares [list $summary_case $path] $split_table
} -cleanup {
    removeFile summary_frequencies.data
} -returnCodes error -match glob -result {*other frequencies*}

# EXTRACTED RING CORE
# The case core holds at least one device for every rule of noise::nets, with a MIM capacitor,
# and wire capacitors.
set extracted_case [file join [file dirname [file normalize [info script]]] cases noise_extracted_ring_core.spice]
set schematic_case [file join [file dirname [file normalize [info script]]] cases noise_schematic_ring_core.spice]

proc extracted_text {} {
    global extracted_case
    set handle [open $extracted_case]
    set text [read $handle]
    close $handle
    return $text
}

proc placed_case {text} {
    set path [makeFile $text core_case.spice]
    try {
        noise::place_by_nets [noise::ring_core_devices [noise::ring_core_lines $path]] $noise::nets
    } finally {
        removeFile core_case.spice
    }
}

test noise-nets-1 {extracted devices are placed by their nets, either way round} -body {
    set placed [noise::place_by_nets [noise::ring_core_devices [noise::ring_core_lines $extracted_case]] $noise::nets]
    lmap name {X0 X1 X2 X3 X1021 X2059 X6 X9 X11 X2593 X12 X14 X15 X16 X17 X18 X19} {dict get $placed $name}
} -result {bias bias fine_line filter_resistors filter_resistors filter_resistors replica replica replica replica\
           tails tails tails switching switching switching rest}

test noise-nets-2 {capacitors are left out and resistors keep their two ends} -body {
    set devices [noise::ring_core_devices [noise::ring_core_lines $extracted_case]]
    list [llength $devices] [lsearch -index 0 -inline $devices X1301] [lsearch -index 0 -inline $devices X2059] \
        [lsearch -index 0 -inline $devices X17]
} -result {28 {} {X2059 {ib_v2i vtail}} {X17 {x0_midn ph3p x0_tail1}}}

test noise-nets-3 {a device that no rule places fails} -body {
    placed_case [string map {"X21 VSS" "X24 VSS vtail x0_spare VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nX21 VSS"} [extracted_text]]
} -returnCodes error -match glob -result {*no rule places X24 on VSS vtail x0_spare*}

test noise-nets-4 {a device that two groups place fails} -body {
    placed_case [string map {"X21 VSS" "X24 x0_midp ph0n replica_sum VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nX21 VSS"} [extracted_text]]
} -returnCodes error -match glob -result {*X24 on x0_midp ph0n replica_sum is placed in replica and switching*}

test noise-nets-5 {a rule that places no device fails} -body {
    placed_case [string map {"\nX15 " "\n* X15 "} [extracted_text]]
} -returnCodes error -match glob -result {*rule {x?_tail1 band_n x?_share} of tails places no device*}

test noise-nets-6 {a missing netlist, one without the ring core or its end, and a garbled line all fail} -body {
    set results [list [catch {noise::ring_core_lines [file join [temporaryDirectory] absent.spice]} message] $message]
    foreach {from to} {".subckt ring_core" ".subckt ring_other" ".ends ring_core" "" "X21 VSS filt_fast filt_fast_b VSS" "X21 VSS filt_fast"
                       "C0 ph0p" "D0 ph0p"} {
        set path [makeFile [string map [list $from $to] [extracted_text]] core_garbled.spice]
        lappend results [catch {noise::ring_core_devices [noise::ring_core_lines $path]} message] $message
        removeFile core_garbled.spice
    }
    set results
} -match glob -result {1 {*no netlist*} 1 {*no ring_core subcircuit*} 1 {*has no .ends*} 1 {*too few*}\
                       1 {*does not know the element*}}

test noise-nets-7 {a kit device that the split does not know fails} -body {
    placed_case [string map {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__diode_pw2nd_05v5} [extracted_text]]
} -returnCodes error -match glob -result {*X1301 calls sky130_fd_pr__diode_pw2nd_05v5, which the split does not know*}

test noise-nets-8 {the schematic keeps its table, and the extraction places the ring core by nets and the rest by path} -body {
    lassign [noise::split_table $schematic_case] schematic none
    lassign [noise::split_table $extracted_case] table devices
    list [expr {$schematic eq $noise::groups}] [llength $none] [llength $devices] [dict keys $table] \
        [dict get $table bias] [dict get $table fine_line] [lindex [dict get $table rest] 0]
} -result {1 0 28 {bias fine_line filter_resistors replica tails switching rest} {xbias xring.x0 xring.x1} xring.x2 xconvert}

test noise-nets-9 {generators of the extracted ring find their device, and x1 is not x12 or x1021} -body {
    lassign [noise::split_table $extracted_case] table
    lmap path {xring.x17.msky130_fd_pr__nfet_01v8_lvt xring.x1.msky130_fd_pr__nfet_01v8 xring.x12.msky130_fd_pr__nfet_01v8_lvt
               xring.x1021.x0.rend1 xbias.xm3.msky130_fd_pr__pfet_01v8 r_sum} {
        lindex [noise::group_of $path $table] 0
    }
} -result {switching bias tails filter_resistors bias rest}

test noise-nets-10 {a generator of a device that the extraction does not hold fails} -body {
    lassign [noise::split_table $extracted_case] table
    noise::group_of xring.x99.msky130_fd_pr__nfet_01v8 $table
} -returnCodes error -match glob -result {*no group places the generator xring.x99.*}

test noise-bench-1 {outside signoff the bench prints nan for every estimate figure and fails} -body {
    set bench [file join [file dirname [file normalize [info script]]] .. bench noise.tcl]
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {exec tclsh $bench 2>@1} output]
    foreach {name value} $saved {
        set ::env($name) $value
    }
    set numbers [regexp -all -line {^(jitter_rms_ps|ring_jitter_ps|isf_rms_rad_per_fc|ring_tails_jitter_ps) = nan$} $output]
    list $status $numbers [regexp -line {^jitter_rms_ps = [-0-9]} $output]
} -result {1 4 0}

cleanupTests
