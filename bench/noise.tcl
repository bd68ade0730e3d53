#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib fits.tcl]
source [file join [file dirname [info script]] lib noise.tcl]

set context [spice::context noise]
set target 800e6         ;# output frequency
set by_source {jitter_rms_ps ring_jitter_ps ring_share pump_jitter_ps pump_share filter_jitter_ps filter_share
               v2i_jitter_ps v2i_share reference_jitter_ps reference_share}
set ring_figures {isf_rms_rad_per_fc isf_dc_rad_per_fc isf_linearity fine_gain_frozen_hz_per_ua
                  fine_gain_transient_hz_per_ua free_ring_dbc_1mhz ring_frequency_mhz}
set cpu 0.0

# Every estimate figure as nan, and the exit status: 1 where a simulation failed or could not run
proc void {reason failed} {
    global by_source ring_figures cpu
    puts stderr $reason
    foreach name [concat $by_source $ring_figures] {
        spice::figure $name ""
    }
    noise::print_split {}
    spice::figure cpu_s $cpu %.1f
    exit $failed
}

proc simulation_failed {problem} {
    return [string match "ngspice*" $problem]
}

if {[dict get $context mode] ne "transistor"} {
    void "the noise bench fits the corner's transistors, so it runs under signoff alone" 1
}

# PRESET CODE
# The fast band's code nearest 800 MHz at the loop bench's five levels of vctrl, and its lock
# voltage. The fit run of that code at the window's three levels gives the ring's lag.
set levels [oscillator::fit_levels [dict get $context vdd]]
if {[catch {oscillator::preset $context fast $target $levels} found]} {
    void "preset search: $found" [simulation_failed $found]
}
set preset [dict get $found code]
set vctrl [dict get $found vctrl]
set gain [dict get $found gain]
set cpu [dict get $found cpu]
puts stderr [format "preset code %d, vctrl %.4f V, Kv %.1f MHz/V" $preset $vctrl [expr {$gain / 1e6}]]
if {[catch {oscillator::lag_file $context fast $preset $levels [file join $spice::folder ring_lag.csv]} problem]} {
    void "ring lag: $problem" 0
}

set handle [open [file join $spice::folder preset.data] w]
puts $handle "vctrl_v frequency_hz"
foreach level $levels value [dict get $found curve] {
    puts $handle "$level $value"
}
close $handle

# BLOCK FITS
# The pump with the V2I's fine current, the filter, the window comparators, the divider and the
# PFD. Without ring among the parts the model's fit takes the preset's tuning curve for the ring.
if {[catch {fits::run $context {pump filter window divider pfd} [dict create preset_vctrl_v $vctrl]} spent]} {
    void "fits: $spent" [simulation_failed $spent]
}
set cpu [expr {$cpu + $spent}]
set params [file join $spice::folder noise_params.json]
if {[catch {fits::parameters $params} problem]} {
    void "model fit: $problem" 0
}
puts stderr [format "fits: CPU %.1f s" $cpu]

# JITTER ESTIMATE
# At N = 16 on the preset code, with pll_icp's setting for that code
if {[catch {noise::figures $context $params $preset} result]} {
    void "jitter estimate: $result" [simulation_failed $result]
}
set cpu [expr {$cpu + [dict get $result cpu_s]}]
puts stderr [format "code %s at N = 16, vctrl %s V, ring %.2f MHz, Icp %.1f uA (%d units) from %s" \
                 [dict get $result code] [dict get $result vctrl_v] [dict get $result ring_frequency_mhz] \
                 [dict get $result icp_ua] [dict get $result icp_code] [dict get $result icp_from]]
puts stderr [format "jitter estimate: CPU %.1f s" [dict get $result cpu_s]]

foreach name $by_source {
    spice::figure $name [dict get $result $name] %.4g
}
foreach name $ring_figures {
    spice::figure $name [dict get $result $name] %.5g
}
noise::print_split $result
spice::figure preset_code $preset %d
spice::figure preset_vctrl_v $vctrl %.5g
spice::figure preset_gain_mhz_per_v [expr {$gain / 1e6}] %.5g
spice::figure pump_units [dict get $result icp_code] %d
spice::figure cpu_s $cpu %.1f
