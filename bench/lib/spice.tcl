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
# children's CPU time. Each result's source is "run", or the folder whose identical deck gave its
# outputs (DECK CACHE below).
proc spice::run_all {decks} {
    variable folder
    set cache [cache_folder]
    set commands {}
    set sources {}
    foreach {name text} $decks {
        set handle [open [file join $folder $name.sp] w]
        puts $handle $text
        close $handle
        set key ""
        if {$cache ne "" && [cacheable $name $text]} {
            set key [deck_key $text]
        }
        set source [expr {$key eq "" ? "" : [cache_take $cache $key $name]}]
        if {$source eq ""} {
            lappend commands "ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.status';"
            set source run
        }
        dict set sources $name [list $source $key]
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
        lassign [dict get $sources $name] source key
        if {$source eq "run" && $key ne ""} {
            cache_put $cache $key $name
        } elseif {$source ne "run"} {
            puts stderr "$name: the outputs of the identical deck run in $source"
        }
        dict set results $name [dict create log $text data [file join $folder $name.data] source $source]
    }
    return $results
}

# DECK CACHE
# The loop, pump and model benches run some of the same decks at a corner: the preset search and
# its fits, and the block fits. Under signoff, whose run folders are spec/BENCH/CORNER of a folder
# that each sign-off run empties first, a deck is run once in a sign-off run: its outputs go to
# spec/decks under a key made from its text, with every file that it includes from its own run
# folder (signoff's header and cells) read in and their comment lines left out, and a bench that
# meets the same key copies them. ngspice gives the same outputs for the same input, so no figure
# depends on which bench ran first. A deck is shared only when everything that it writes is named
# after it (NAME.data, NAME.vcd), so that the copy is whole. Entries appear by a rename, so that a
# bench never reads one half written, and two benches that run the same deck at once both run it.
proc spice::cache_folder {} {
    variable folder
    if {![info exists ::env(SIGNOFF_DIR)] || $folder eq ""} {
        return ""
    }
    set spec [file dirname [file dirname [file normalize $folder]]]
    if {[file tail $spec] ne "spec"} {
        return ""
    }
    return [file join $spec decks]
}

proc spice::cacheable {name text} {
    if {[regexp -line {^\s*(shell|cd|source|load)\M} $text]} {
        return 0
    }
    foreach {match target} [regexp -all -inline {(?:wrdata|write|>)[ \t]*([^ \t\n]+)} $text] {
        if {![string match "$name.*" $target]} {
            return 0
        }
    }
    return 1
}

proc spice::deck_key {text} {
    variable folder
    set own [file normalize $folder]
    set parts {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"]+?)"?\s*$} $line -> path]
            && [file dirname [file normalize $path]] eq $own} {
            set lines [lsearch -all -inline -not -regexp [split [read_file $path] \n] {^\*}]
            lappend parts "* included [file tail $path]" {*}$lines
        } else {
            lappend parts $line
        }
    }
    return [lindex [exec sha256sum << [join $parts \n]] 0]
}

# The folder that ran the deck of this key, with its outputs copied here; "" when there is none.
proc spice::cache_take {cache key name} {
    variable folder
    set entry [file join $cache $key]
    if {![file isdirectory $entry]} {
        return ""
    }
    foreach file [glob -nocomplain -directory $entry -tails $name.*] {
        if {$file ne "$name.sp"} {
            file copy -force [file join $entry $file] [file join $folder $file]
        }
    }
    return [string trim [read_file [file join $entry origin]]]
}

proc spice::cache_put {cache key name} {
    variable folder
    set entry [file join $cache $key]
    if {[file exists $entry]} {
        return
    }
    file mkdir $cache
    set partial [file join $cache partial-[pid]-$key]
    file mkdir $partial
    foreach file [glob -nocomplain -directory $folder -tails $name.*] {
        file copy [file join $folder $file] [file join $partial $file]
    }
    set handle [open [file join $partial origin] w]
    puts $handle [file normalize $folder]
    close $handle
    # mv -T renames or fails; file rename would move the folder into an entry already there
    if {[catch {exec mv -T -- $partial $entry}]} {
        file delete -force $partial
    }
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
