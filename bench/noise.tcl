#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib noise.tcl]

# The model bench runs the estimate on the file that it fits. Here the file comes from PARAMS, or
# the plan's typed values stand in.
set params [spice::path tests/cases/plan_params.json]
if {[info exists ::env(PARAMS)]} {
    set params $::env(PARAMS)
}

set context [spice::context noise]
if {[dict get $context mode] ne "transistor"} {
    puts stderr "the noise bench needs the kit's devices: run it through signoff sim"
    exit 1
}
if {[catch {noise::figures $context $params} result]} {
    puts stderr $result
    exit 1
}

puts stderr [format "code %s at N = 16, vctrl %s V, ring %.2f MHz, Icp %.1f uA from %s" \
                 [dict get $result code] [dict get $result vctrl_v] [dict get $result ring_frequency_mhz] \
                 [dict get $result icp_ua] [dict get $result icp_from]]
spice::figure jitter_rms_ps [dict get $result jitter_rms_ps] %.4g
foreach source {ring pump filter v2i reference} {
    spice::figure ${source}_jitter_ps [dict get $result ${source}_jitter_ps] %.4g
    spice::figure ${source}_share [dict get $result ${source}_share] %.4g
}
foreach name {isf_rms_rad_per_fc isf_dc_rad_per_fc isf_linearity fine_gain_frozen_hz_per_ua fine_gain_transient_hz_per_ua
              free_ring_dbc_1mhz ring_frequency_mhz} {
    spice::figure $name [dict get $result $name] %.5g
}
set split [noise::print_split $result]
spice::figure cpu_s [dict get $result cpu_s] %.1f
if {!$split} {
    exit 1
}
