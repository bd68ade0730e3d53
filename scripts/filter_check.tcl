set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib fits.tcl]

namespace eval filter_check {
    variable temperature 27
    variable blocks {bias wincomp lpf}
    variable base model/typical_params.json
    variable rtl rtl/pll_icp.sv
    # The specification's bounds on the loop dynamics rows
    variable margin_min_deg 50
    variable bandwidth_min_mhz 1
    variable bandwidth_max_mhz 5
    variable says "loop filter fails"
}

# DECK
# fits::filter_deck reads its models and cells through a context, which signoff gives the model
# bench. Outside signoff the context points at a tt header and a netlist of the three schematics
# and the kit's cells, both written into the folder.
proc filter_check::context {pdk netlists folder} {
    variable blocks
    set cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $cells]} {
        error "the kit has no cell netlist at $cells"
    }
    set header [file join $folder header.spice]
    write $header "[spice::typical_header $pdk]\n"

    set lines [list ".include \"$cells\""]
    foreach block $blocks {
        set path [file normalize [file join $netlists $block.spice]]
        if {![file isfile $path]} {
            error "no $block netlist at $path (make netlists)"
        }
        lappend lines ".include \"$path\""
    }
    set netlist [file join $folder netlist.spice]
    write $netlist "[join $lines \n]\n"
    return [dict create mode transistor corner tt vdd 1.8 header [file normalize $header] \
                netlist [file normalize $netlist]]
}

proc filter_check::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# READING
# name = number lines of the names wanted, from the fit or the dynamics. A name missing or
# repeated, or a value that is not a number (nan included), means that step did not measure the
# loop, so it is an error.
proc filter_check::values {text names what} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$what gave $name twice"
        }
        if {![measure::is_number $value]} {
            error "$what gave $name as '$value', not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what gave no $name"
        }
    }
    return $values
}

# JUDGING
proc filter_check::failures {dynamics} {
    variable margin_min_deg
    variable bandwidth_min_mhz
    variable bandwidth_max_mhz
    variable says
    set lines {}
    set margin [dict get $dynamics phase_margin_min_deg]
    set low [dict get $dynamics bandwidth_min_mhz]
    set high [dict get $dynamics bandwidth_max_mhz]
    if {$margin < $margin_min_deg} {
        lappend lines [format "%s: least phase margin %.2f deg, under %g deg" $says $margin $margin_min_deg]
    }
    if {$low < $bandwidth_min_mhz} {
        lappend lines [format "%s: least bandwidth %.3f MHz, under %g MHz" $says $low $bandwidth_min_mhz]
    }
    if {$high > $bandwidth_max_mhz} {
        lappend lines [format "%s: greatest bandwidth %.3f MHz, over %g MHz" $says $high $bandwidth_max_mhz]
    }
    return $lines
}

# PYTHON STEPS
# Both run on one thread, and a step that exits non-zero stops the check with its own message.
proc filter_check::python {folder name arguments} {
    set python [fits::python]
    set ::env(PYTHONPATH) $spice::root
    foreach variable {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} {
        set ::env($variable) 1
    }
    set errors [file join $folder $name.err]
    if {[catch {exec $python {*}$arguments 2> $errors} output]} {
        set message [string trim [spice::read_file $errors]]
        error "$name failed: [expr {$message eq "" ? $output : $message}]"
    }
    return [list $output [string trim [spice::read_file $errors]]]
}

# FIT AND DYNAMICS
# R, C1 and C2 from an impedance table go into a copy of the typical parameter file, whose loop
# dynamics are then run with the logic's pump setting.
proc filter_check::loop {folder data} {
    global root
    variable base
    variable rtl
    set params [file join $folder filter_params.json]
    lassign [python $folder fit [list [file join $root scripts filter_params.py] $data [file join $root $base] $params]] \
        output
    set filter [values $output {r_ohm c1_f c2_f fit_error_pct} "the filter fit"]

    lassign [python $folder dynamics [list -m model.dynamics --params $params --rtl [file join $root $rtl]]] \
        output notes
    set dynamics [values $output {phase_margin_min_deg bandwidth_min_mhz bandwidth_max_mhz} "the loop dynamics"]
    return [dict create filter $filter dynamics $dynamics notes $notes]
}

# RUN
proc filter_check::main {argv} {
    global root
    variable temperature
    if {[llength $argv] > 2} {
        error "usage: filter_check.tcl ?NETLISTS? ?FOLDER?"
    }
    lassign $argv netlists folder
    if {$netlists eq ""} {
        set netlists [file join $root build xschem]
    }
    if {$folder eq ""} {
        set folder [file join $root build filter_check]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    spice::standalone $folder
    set context [context $::env(PDK_ROOT) $netlists $folder]

    # IMPEDANCE
    set result [spice::run filter [fits::filter_deck $context filter]]
    fits::check_temperature filter [dict get $result log] $temperature

    # LOOP
    set loop [loop $folder [dict get $result data]]
    dict with loop {}

    # REPORT
    puts "loop filter at tt, [file normalize [file join $netlists lpf.spice]]"
    puts [format "R %.3f kohm, C1 %.3f pF, C2 %.4f pF, fit within %.2f%%" [expr {[dict get $filter r_ohm] / 1e3}] \
              [expr {[dict get $filter c1_f] * 1e12}] [expr {[dict get $filter c2_f] * 1e12}] \
              [dict get $filter fit_error_pct]]
    puts [format "least phase margin %.2f deg, bandwidth %.3f to %.3f MHz, over both bands, every code and N = 8 to 16" \
              [dict get $dynamics phase_margin_min_deg] [dict get $dynamics bandwidth_min_mhz] \
              [dict get $dynamics bandwidth_max_mhz]]
    if {$notes ne ""} {
        puts $notes
    }
    set lines [failures $dynamics]
    if {[llength $lines] > 0} {
        puts [join $lines \n]
        return 1
    }
    puts "loop filter passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {filter_check::main $argv} status]} {
        puts stderr "filter_check: the check could not run: $status"
        exit 2
    }
    exit $status
}
