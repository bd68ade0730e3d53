#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib oscillator.tcl]

set context [spice::context ring]

# SURROUNDING BLOCKS
# signoff hands over the ring core alone, drawn and extracted. The bias, v2i, scl2cmos and div2 that
# feed and load it are not drawn, so their schematics are read from the netlist build.
if {[dict get $context mode] eq "transistor"} {
    set blocks {}
    foreach block {bias v2i scl2cmos div2} {
        set file [spice::path build/xschem/$block.spice]
        if {![file readable $file]} {
            error "$file is missing: run make netlists"
        }
        lappend blocks $file
    }
    dict set context blocks $blocks
}
lassign [oscillator::thresholds [dict get $context vdd]] low - high

# BAND EDGES
# One run a band: code 0 at the lower threshold, then code 63 at the upper one. Each code is
# held for 5 periods of its typical frequency with the first two left out, as in the osc bench.
# The second code waits 30 ns more, for v2i and for the replica's amplifier, which slews vbp
# across the whole band. The run keeps 30 ns of start-up before code 0, where the osc bench has
# 12 ns, because the code-63 reading after the slew depends on where in the ring's cycle the step
# lands (0.19% apart at ss_hot between the two start-ups). Periods are taken at 0.6 of the
# oscillator's estimate (0.45 of the schematic's, the slowest that the kit's extracted rings run),
# so that an extracted ring still shows three whole periods in every window.
set slowest 0.6

proc edge_schedule {band} {
    lassign [dict get $oscillator::estimate $band] base lsb
    set settles {}
    set windows {}
    foreach code {0 63} extra {0 30e-9} {
        set period [expr {1.0 / ($::slowest * ($base + $code * $lsb))}]
        lappend settles [expr {$oscillator::settle * $period + $extra}]
        lappend windows [expr {($oscillator::periods - $oscillator::settle) * $period}]
    }
    return [oscillator::timeline $settles $windows 30e-9]
}

proc edge_deck {context band low high} {
    lassign [edge_schedule $band] steps starts ends
    set step [lindex $steps 1]
    set control [format "pwl(0 %.4f %.7e %.4f %.7e %.4f)" $low $step $low [expr {$step + 200e-12}] $high]
    set waves {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend waves [stimulus::pwl_bit $context $steps {0 63} $bit 200e-12]
    }
    return [oscillator::circuit $context edges_$band "* ring band edges, $band band" $band $control $waves [lindex $ends end] 1]
}

set decks {}
foreach band {slow fast} {
    lappend decks edges_$band [edge_deck $context $band $low $high]
}
set results [spice::run_all $decks]
foreach band {slow fast} {
    set table [measure::read_table [dict get $results edges_$band data]]
    lassign [edge_schedule $band] steps starts ends
    lassign [measure::segment_frequencies [oscillator::rising_edges $context $table v(clk)] $starts $ends 0] \
        frequency($band,low) frequency($band,high)
}

# FIGURES
# An edge that did not oscillate gives nan, and so does the margin.
set edges [list [list $frequency(slow,low) max 400e6] [list $frequency(slow,high) min 600e6] \
               [list $frequency(fast,low) max 550e6] [list $frequency(fast,high) min 800e6]]
if {[catch {measure::band_edge_margin $edges} margin]} {
    puts stderr $margin
    set margin ""
}
spice::figure band_edge_margin_pct $margin
foreach name {slow_low slow_high fast_low fast_high} edge $edges {
    set value [lindex $edge 0]
    spice::figure ${name}_mhz [expr {$value eq "" ? "" : $value / 1e6}]
}
spice::figure cpu_s [dict get $results cpu] %.1f
