namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable folder ""
}

# RUN CONTEXT
# Under signoff the models, cells and run folder come from its environment. Without it a bench
# runs behavioural stand-ins alone, in a folder of its own under build/.
proc spice::context {name} {
    variable root
    variable folder
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
        foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
            if {![info exists ::env($key)]} {
                error "$key is not set, so the corner is unknown"
            }
        }
        return [dict create mode transistor corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) \
                    header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST)]
    }
    set folder [file join $root build $name-behavioural]
    file mkdir $folder
    return [dict create mode behavioural corner behavioural vdd 1.8 header "" netlist ""]
}

proc spice::path {file} {
    variable root
    return [file join $root $file]
}

# MODELS AND CELLS
# The kit header and the netlist from signoff, then any schematics that the context names as
# blocks, with the divider above them, or the behavioural models alone. Files in ahead come before
# the netlist, so their subcircuits win.
proc spice::includes {context {ahead {}}} {
    set lines {}
    if {[dict get $context mode] eq "transistor"} {
        lappend lines ".include \"[dict get $context header]\""
        if {[info exists ::env(STAND_INS)]} {
            lappend lines ".include \"[stand_ins $::env(STAND_INS)]\""
        }
        foreach file $ahead {
            lappend lines ".include \"$file\""
        }
        lappend lines ".include \"[dict get $context netlist]\""
        if {[dict exists $context blocks]} {
            foreach file [dict get $context blocks] {
                lappend lines ".include \"$file\""
            }
        }
        lappend lines ".include \"[path spice/divider.spice]\""
    } else {
        lappend lines ".param vdd=[dict get $context vdd]"
        foreach file $ahead {
            lappend lines ".include \"$file\""
        }
        lappend lines ".include \"[path bench/behavioural/blocks.spice]\""
    }
    return [join $lines \n]
}

# STAND-INS
# While blocks are swapped to transistors one at a time, STAND_INS names the blocks still taken
# from the behavioural models. They are written ahead of the netlist, so they win.
proc spice::stand_ins {names} {
    variable folder
    set text [read_file [path bench/behavioural/blocks.spice]]
    set kept [regexp -all -inline -line {^\.model .*$} $text]
    foreach name $names {
        set start [string first "\n.subckt $name " $text]
        set end [string first "\n.ends" $text $start]
        if {$start < 0 || $end < 0} {
            error "no behavioural model of $name"
        }
        lappend kept [string range $text $start+1 $end+5]
    }
    set file [file join $folder stand_ins.spice]
    set handle [open $file w]
    puts $handle [join $kept \n]
    close $handle
    return $file
}

# NGSPICE
# Runs decks one after another in the run folder, since signoff gives a bench one core, and
# returns each one's log and data file with the CPU time of them all. bash's times gives the
# children's CPU time.
proc spice::run_all {decks} {
    variable folder
    set commands {}
    foreach {name text} $decks {
        set handle [open [file join $folder $name.sp] w]
        puts $handle $text
        close $handle
        lappend commands "ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.status';"
    }
    set cpu 0.0
    if {[llength $commands] > 0} {
        set times [exec bash -c "cd '$folder' || exit 1; [join $commands { }] times"]
        foreach {match minutes seconds} [regexp -all -inline {(\d+)m([\d.]+)s} $times] {
            set cpu [expr {$cpu + 60.0 * $minutes + $seconds}]
        }
    }
    set results [dict create cpu $cpu]
    foreach {name text} $decks {
        set log [file join $folder $name.log]
        set status [string trim [read_file [file join $folder $name.status]]]
        set text [read_file $log]
        if {$status ne "0"} {
            error "ngspice exited with $status on $name: see $log"
        }
        foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M.*$} {(?n)^.*Timestep too small.*$}
            {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*no such vector.*$} {(?n)^.*Unable to open.*$}} {
            if {[regexp $pattern $text line]} {
                error "ngspice on $name: [string trim $line]"
            }
        }
        dict set results $name [dict create log $text data [file join $folder $name.data]]
    }
    return $results
}

proc spice::run {name text} {
    set results [run_all [list $name $text]]
    return [dict merge [dict get $results $name] [dict create cpu [dict get $results cpu]]]
}

proc spice::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# FIGURES
# A figure is printed only when it was measured; nan stands where the circuit did not do what
# the figure measures.
proc spice::figure {name value {format %.6g}} {
    if {$value eq "" || ![string is double -strict $value]} {
        puts "$name = nan"
    } else {
        puts "$name = [format $format $value]"
    }
}

# TYPICAL HEADER
# The tt corner of the kit's combined models at 27 C, as in signoff's own header, for a check
# that runs outside signoff.
proc spice::typical_header {pdk} {
    set combined [file join $pdk sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
        continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {
        set path [file join $combined $file]
        if {![file isfile $path]} {
            error "the kit has no $file under $combined"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".option seed=1 method=trap" ".temp 27"
    return [join $lines \n]
}

# signoff's start-up file exists only inside its runs, so a check run outside signoff gives its
# folder one of its own.
proc spice::standalone {path} {
    variable folder
    file mkdir $path
    set handle [open [file join $path .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle
    set ::env(SPICE_USERINIT_DIR) [file normalize $path]
    set folder $path
}
