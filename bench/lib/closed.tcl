namespace eval closed {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable names {
        drift {drift_cycle_slips drift_lol_flags drift_time_error_ns}
        cold_start {cold_start_lock_us}
    }
}

# READING A RUN
# The figures of one run of model.closed from its output, as {values problems broken}: values maps
# each expected name to its number, or to "" where the run printed nan, nothing or a garbled value,
# and problems says why for each of those. broken is set where a figure is missing, repeated or
# garbled, which is a fault of the run and not a result of the loop.
proc closed::parse {text expected} {
    set values [dict create]
    set problems {}
    set broken 0
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $expected} {
            continue
        }
        if {[dict exists $values $name]} {
            lappend problems "$name was printed twice"
            dict set values $name ""
            set broken 1
            continue
        }
        if {[string tolower $value] eq "nan"} {
            lappend problems "$name is nan"
            dict set values $name ""
        } elseif {![string is double -strict $value] || [string match -nocase *n* $value]} {
            lappend problems "$name printed '$value', which is not a number"
            dict set values $name ""
            set broken 1
        } else {
            dict set values $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            lappend problems "no $name was printed"
            dict set values $name ""
            set broken 1
        }
    }
    return [list $values $problems $broken]
}

# Largest value of each name over several runs' values; "" for a name that any run lacks, since
# the worst is then unknown
proc closed::worst {runs names} {
    set result [dict create]
    foreach name $names {
        set worst ""
        set known 1
        foreach values $runs {
            if {![dict exists $values $name] || [dict get $values $name] eq ""} {
                set known 0
                break
            }
            set value [dict get $values $name]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
        dict set result $name [expr {$known ? $worst : ""}]
    }
    return $result
}

# Figures for the log as "name value" pairs, with nan where a value is unknown
proc closed::summary {values names} {
    set pairs {}
    foreach name $names {
        set value nan
        if {[dict exists $values $name] && [dict get $values $name] ne ""} {
            set value [dict get $values $name]
        }
        lappend pairs "$name $value"
    }
    return [join $pairs {, }]
}

# RUNNING
# One run of model.closed in a folder of its own. bash's times gives the CPU time of the run and
# of the Icarus simulation below it. Returns {values problems broken cpu}; a run that exits
# non-zero leaves every figure "", with its last lines of stderr as the reason.
proc closed::run {python run arguments folder} {
    variable root
    variable names
    file mkdir $folder
    set out [file join $folder closed.out]
    set err [file join $folder closed.err]
    set status [file join $folder closed.status]
    set command "cd '$root' || exit 1; '$python' -m model.closed $run [join $arguments { }] --folder '$folder'\
        > '$out' 2> '$err'; echo \$? > '$status'; times"
    set times [exec bash -c $command]
    set cpu 0.0
    foreach {match minutes seconds} [regexp -all -inline {(\d+)m([\d.]+)s} $times] {
        set cpu [expr {$cpu + 60.0 * $minutes + $seconds}]
    }
    set expected [dict get $names $run]
    set text [read_text $out]
    set code [string trim [read_text $status]]
    if {$code ne "0"} {
        set lines [split [string trim [read_text $err]] \n]
        set values [dict create]
        foreach name $expected {
            dict set values $name ""
        }
        return [list $values [list "model.closed $run exited with '$code': [join [lrange $lines end-2 end] { / }]"] 1 $cpu]
    }
    return [concat [parse $text $expected] [list $cpu]]
}

# Everything a run printed that is not a figure or its own CPU time, for the bench's log
proc closed::remarks {folder} {
    set lines {}
    foreach file {closed.out closed.err} {
        foreach line [split [string trim [read_text [file join $folder $file]]] \n] {
            if {$line ne "" && ![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line] && ![regexp {^CPU [0-9.]+ s$} $line]} {
                lappend lines $line
            }
        }
    }
    return $lines
}

proc closed::read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
