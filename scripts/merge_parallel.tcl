#!/usr/bin/env tclsh

namespace eval netlist {}

# DEVICE LINE
# Magic writes one line a device: name, drain, gate, source, body, model, then key=value pairs.
proc netlist::device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "device line with too few fields: $line"
    }
    lassign $fields name drain gate source body model
    set values [dict create]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $pair -> key value] || ![string is double -strict [number $value]]} {
            error "unreadable parameter '$pair' in: $line"
        }
        dict set values [string tolower $key] [number $value]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "device without $key: $line"
        }
    }
    if {[dict exists $values m]} {
        error "device already multiplied: $line"
    }
    list $drain $gate $source $body $model $values
}

# Magic's engineering suffixes
proc netlist::number {text} {
    if {[regexp {^([-+0-9.eE]+)([kmunpfa]?)$} $text -> mantissa suffix] && [string is double -strict $mantissa]} {
        set scale [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suffix]
        return [expr {$mantissa * $scale}]
    }
    return $text
}

# SMALL CAPACITORS
# Capacitors under 0.1 fF are left out: on the ring core 684 of 2,482, 28 fF of 15.7 pF. One osc
# deck of the fast band at ss_hot (350 ns at vhi) ran in 70.5 s of CPU without them against 78.6 s
# with them, and read the same frequency within 0.08% in every 20 ns window, beside each other on
# an idle machine (scratch runs on commit 8d3655d). Left out below 1 fF, the ring ran 6% faster.
namespace eval netlist {
    variable least_capacitance 1e-16
}

# A capacitor line's value in farads, or "" for any other line; a capacitor whose value does not
# read as a number fails.
proc netlist::capacitance {line} {
    if {![regexp {^[Cc]} $line]} {
        return ""
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4 || ![string is double -strict [number [lindex $fields 3]]]} {
        error "unreadable capacitor: $line"
    }
    return [number [lindex $fields 3]]
}

# MERGE
# Only transistors are merged; resistors, capacitors and every other line pass as they are, but for
# capacitors under least_capacitance and transistors whose four terminals are one net (dummies
# tied off to a rail, which carry no current and load no other net).
# Devices of one model, size, gate and body whose two diffusions meet the same pair of nets are one
# device of m units. Source and drain are interchangeable, so each device is turned to put the
# lesser net name on its drain first, and its areas and perimeters turn with it. The merged device
# keeps the mean areas and perimeters of its units, which ngspice multiplies by m again.
proc netlist::merge {lines} {
    set order {}
    set groups [dict create]
    set others {}
    variable least_capacitance
    set transistors 0
    set left_out {capacitors 0 farads 0.0 dummies 0}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^[Xx]} $line] || ![string match *fet* [lindex $fields 5]]} {
            set value [capacitance $line]
            if {$value eq "" || $value >= $least_capacitance} {
                lappend others $line
            } else {
                dict incr left_out capacitors
                dict set left_out farads [expr {[dict get $left_out farads] + $value}]
            }
            continue
        }
        incr transistors
        lassign [device $line] drain gate source body model values
        if {$drain eq $gate && $gate eq $source && $source eq $body} {
            dict incr left_out dummies
            continue
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set values [dict merge $values [dict create ad [dict get $values as] as [dict get $values ad] \
                pd [dict get $values ps] ps [dict get $values pd]]]
        }
        set key [list $model $drain $gate $source $body [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {0 0 0 0 0}
        }
        lassign [dict get $groups $key] count ad as pd ps
        dict set groups $key [list [incr count] \
            [expr {$ad + [dict get $values ad]}] [expr {$as + [dict get $values as]}] \
            [expr {$pd + [dict get $values pd]}] [expr {$ps + [dict get $values ps]}]]
    }

    set devices {}
    set index 0
    foreach key $order {
        lassign $key model drain gate source body w l
        lassign [dict get $groups $key] count ad as pd ps
        lappend devices [format "X%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g mult=%d m=%d" \
            $index $drain $gate $source $body $model [expr {double($ad) / $count}] [expr {double($pd) / $count}] \
            [expr {double($as) / $count}] [expr {double($ps) / $count}] $w $l $count $count]
        incr index
    }
    list $others $devices $transistors $left_out
}

# NETLIST FILE
# The extracted netlist holds one flat subcircuit. Its devices are merged and written after its
# .subckt line, with every other line kept in place.
proc netlist::merge_file {source target} {
    set channel [open $source]
    set text [read $channel]
    close $channel

    set lines [split [string map {"\r" ""} $text] \n]
    set header [lsearch -regexp $lines {^\.subckt }]
    set footer [lsearch -regexp $lines {^\.ends}]
    if {$header < 0 || $footer < $header} {
        error "$source holds no .subckt with its .ends"
    }
    if {[lsearch -regexp $lines {^\+}] >= 0} {
        error "$source continues a line, which this reader does not join"
    }
    set body [lrange $lines [expr {$header + 1}] [expr {$footer - 1}]]
    lassign [merge $body] others devices transistors left_out
    if {[llength $devices] == 0} {
        error "$source holds no transistor"
    }

    set channel [open $target w]
    puts $channel [join [lrange $lines 0 $header] \n]
    puts $channel [join $devices \n]
    puts $channel [join $others \n]
    puts $channel [join [lrange $lines $footer end] \n]
    close $channel
    return [list $transistors [llength $devices] $left_out]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_parallel.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {netlist::merge_file {*}$argv} counts]} {
        puts stderr $counts
        exit 1
    }
    lassign $counts transistors devices left_out
    puts [format "merged %d devices into %d; left out %d dummy units and %d capacitors under 0.1 fF (%.3g fF)" \
              $transistors $devices [dict get $left_out dummies] [dict get $left_out capacitors] \
              [expr {[dict get $left_out farads] * 1e15}]]
}
