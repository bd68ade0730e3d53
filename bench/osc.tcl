#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib oscillator.tcl]

set context [spice::context osc]
lassign [oscillator::thresholds [dict get $context vdd]] v_low - v_high
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}

# SWEEPS
# One continuous run for each band and threshold, one after another
set decks {}
foreach band {slow fast} {
    foreach {threshold vctrl} [list low $v_low high $v_high] {
        lappend decks ${band}_$threshold [oscillator::deck $context ${band}_$threshold $band $vctrl $codes]
    }
}
set results [spice::run_all $decks]

# TUNING TABLE
# Each row carries the two levels of vctrl, so that a gain can be taken from the table alone.
set handle [open [file join $spice::folder tuning.csv] w]
puts $handle "band,code,f_low_mhz,f_high_mhz,v_low_v,v_high_v"
foreach band {slow fast} {
    foreach threshold {low high} {
        set frequency($band,$threshold) [oscillator::frequencies $context [dict get $results ${band}_$threshold] $band $codes]
    }
    foreach code $codes low $frequency($band,low) high $frequency($band,high) {
        puts $handle [format "%s,%d,%s,%s,%.6f,%.6f" $band $code \
                          [expr {$low eq "" ? "" : $low / 1e6}] [expr {$high eq "" ? "" : $high / 1e6}] $v_low $v_high]
    }
}
close $handle

# FIGURES
# A band with a code that did not oscillate gives no range or span figure.
set spans {}
foreach band {slow fast} {
    if {[catch {measure::band_range $frequency($band,low) $frequency($band,high)} range]} {
        puts stderr "$band band: $range"
        spice::figure ${band}_band_min_mhz ""
        spice::figure ${band}_band_max_mhz ""
        continue
    }
    spice::figure ${band}_band_min_mhz [expr {[dict get $range min] / 1e6}]
    spice::figure ${band}_band_max_mhz [expr {[dict get $range max] / 1e6}]
    if {[catch {measure::fine_span $frequency($band,low) $frequency($band,high)} span]} {
        puts stderr "$band band: $span"
        continue
    }
    puts stderr [format "%s band: least fine span %.3f steps at code %d" $band [dict get $span least] [dict get $span at]]
    lappend spans [dict get $span least]
}
spice::figure fine_span_steps [expr {[llength $spans] == 2 ? [measure::worst $spans min] : ""}]

# CODE LAW
set ratios {}
foreach band {slow fast} {
    if {[catch {measure::code_step_ratio $frequency($band,low) $frequency($band,high)} ratio]} {
        puts stderr "$band band: $ratio"
        continue
    }
    puts stderr [format "%s band: code step ratio %.3f" $band $ratio]
    lappend ratios $ratio
}
spice::figure code_step_ratio [expr {[llength $ratios] == 2 ? [measure::worst $ratios max] : ""}]

# OPERATING POINTS
# N = 8 and 10 in the slow band, 12 to 16 in the fast band
set gains {}
foreach {target band} {400e6 slow 500e6 slow 600e6 fast 700e6 fast 800e6 fast} {
    if {[catch {measure::operating_point $frequency($band,low) $frequency($band,high) $v_low $v_high $target} point]} {
        puts stderr "[expr {$target / 1e6}] MHz: $point"
        set gains {}
        break
    }
    puts stderr [format "%.0f MHz: %s band, code %d, Kv %.1f MHz/V" [expr {$target / 1e6}] $band \
                     [dict get $point code] [expr {[dict get $point gain] / 1e6}]]
    lappend gains [expr {[dict get $point gain] / 1e6}]
}
spice::figure kv_min_mhz_per_v [expr {[llength $gains] == 5 ? [measure::worst $gains min] : ""}]
spice::figure kv_max_mhz_per_v [expr {[llength $gains] == 5 ? [measure::worst $gains max] : ""}]
spice::figure cpu_s [dict get $results cpu] %.1f
