#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib oscillator.tcl]

set context [spice::context osc]
lassign [oscillator::thresholds [dict get $context vdd]] low - high
set codes {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
}

# SWEEPS
# One continuous run for each band and threshold, one after another
set decks {}
foreach band {slow fast} {
    foreach {threshold vctrl} [list low $low high $high] {
        lappend decks ${band}_$threshold [oscillator::deck $context ${band}_$threshold $band $vctrl $codes]
    }
}
set results [spice::run_all $decks]

# TUNING TABLE
set handle [open [file join $spice::folder tuning.csv] w]
puts $handle "band,code,f_low_mhz,f_high_mhz"
foreach band {slow fast} {
    foreach threshold {low high} {
        set frequency($band,$threshold) [oscillator::frequencies $context [dict get $results ${band}_$threshold] $band $codes]
    }
    foreach code $codes low $frequency($band,low) high $frequency($band,high) {
        puts $handle [format "%s,%d,%s,%s" $band $code \
                          [expr {$low eq "" ? "" : $low / 1e6}] [expr {$high eq "" ? "" : $high / 1e6}]]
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
spice::figure cpu_s [dict get $results cpu] %.1f
