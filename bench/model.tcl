#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib fits.tcl]
source [file join [file dirname [info script]] lib closed.tcl]

set context [spice::context model]
set python [fits::python]
set ::env(PYTHONPATH) $spice::root
set dynamics {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz}
set later {drift_cycle_slips drift_lol_flags drift_time_error_ns cold_start_lock_us}
set failed 0

# FITS
set cpu [fits::run $context]
set params [file join $spice::folder model_params.json]
if {[catch {fits::parameters $params} problem]} {
    puts stderr $problem
    foreach name [concat $dynamics $later] {
        spice::figure $name ""
    }
    spice::figure cpu_s $cpu %.1f
    exit 1
}
puts stderr [format "fits: CPU %.1f s" $cpu]

# LOOP DYNAMICS
# icp comes from the logic's own rule, pll_icp run in Icarus over every input. Without it the
# figures are nan, and icp in proportion to N (14 units at N = 16, the first loop's setting) is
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

# DRIFT AND COLD START
# pll_ctrl in Icarus around the plant of this parameter file, whose ring tables span -40 to 125 C.
# Each run's figures are read from its output, and a run that fails leaves nan with its reason.
set drift_names [dict get $closed::names drift]
set runs {}
foreach n {8 16} {
    set folder [file join $spice::folder closed_drift_n$n]
    lassign [closed::run $python drift [list --params $params --n $n] $folder] values problems broken used
    set cpu [expr {$cpu + $used}]
    foreach line [concat [closed::remarks $folder] $problems] {
        puts stderr "drift, N = $n: $line"
    }
    set failed [expr {$failed || $broken}]
    puts stderr [format "drift, N = %d: %s, CPU %.1f s" $n [closed::summary $values $drift_names] $used]
    lappend runs $values
}
dict for {name value} [closed::worst $runs $drift_names] {
    spice::figure $name $value %.4g
}

set folder [file join $spice::folder closed_cold_start]
lassign [closed::run $python cold_start [list --params $params] $folder] values problems broken used
set cpu [expr {$cpu + $used}]
foreach line [concat [closed::remarks $folder] $problems] {
    puts stderr "cold start: $line"
}
set failed [expr {$failed || $broken}]
puts stderr [format "cold start: CPU %.1f s" $used]
spice::figure cold_start_lock_us [dict get $values cold_start_lock_us] %.4g

spice::figure cpu_s $cpu %.1f
exit $failed
