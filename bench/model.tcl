#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib fits.tcl]

set context [spice::context model]
set python [fits::python]
set ::env(PYTHONPATH) $spice::root
set dynamics {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz}

# FITS
set cpu [fits::run $context]
set params [file join $spice::folder model_params.json]
if {[catch {fits::parameters $params} problem]} {
    puts stderr $problem
    foreach name $dynamics {
        spice::figure $name ""
    }
    spice::figure cpu_s $cpu %.1f
    exit 1
}

# LOOP DYNAMICS
# icp comes from the logic's own rule, pll_icp run in Icarus over every input. Without it the
# figures are nan, and icp in proportion to N (14 units at N = 16, the loop bench's setting) is
# printed on stderr for reference.
set rtl [spice::path rtl/pll_icp.sv]
if {[file exists $rtl]} {
    puts [exec $python -m model.dynamics --params $params --rtl $rtl 2>@ stderr]
} else {
    puts stderr "no rtl/pll_icp.sv, so the loop dynamics have no pump setting"
    foreach name $dynamics {
        spice::figure $name ""
    }
    exec $python -m model.dynamics --params $params --proportional 14 >@ stderr 2>@ stderr
}

spice::figure cpu_s $cpu %.1f
