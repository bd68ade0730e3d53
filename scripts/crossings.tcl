set root [file normalize [file join [file dirname [info script]] ..]]

# CROSSINGS
# ss_cold and ff_hot take the passives of the ring core's own corners. The four passive
# crossings keep the supply and temperature of the corner whose transistors they share, and
# turn the resistors and capacitors the other way.
set crossings {
    ss_cold         {process ss vdd 1.71 temp -40 rescap high}
    ff_hot          {process ff vdd 1.71 temp 125 rescap low}
    tt_rc_high      {process tt vdd 1.8  temp 27  rescap high}
    ff_cold_rc_high {process ff vdd 1.89 temp -40 rescap high}
    tt_rc_low       {process tt vdd 1.8  temp 27  rescap low}
    ss_hot_rc_low   {process ss vdd 1.71 temp 125 rescap low}
}

# The two extremes of sign-off, rerun through the same substitution so that every column of
# the table comes from one kind of run
set references {
    ss_hot  {process ss vdd 1.71 temp 125 rescap high}
    ff_cold {process ff vdd 1.89 temp -40 rescap low}
}

set blocks {pfd cp lpf wincomp div2 div23 divider scl2cmos outbuf}

# DECK SUBSTITUTION
# Every pattern must match a line of the typical deck at least once, and a line that names the
# typical corner in any other form fails the run rather than being left as it was.
proc crossing_deck {text name corner} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set rescap [dict get $corner rescap]
    if {$process ni {tt ss ff sf fs} || $rescap ni {high low}
        || ![string is double -strict $vdd] || ![string is integer -strict $temp]} {
        error "corner $name is malformed: $corner"
    }

    set rules [list \
        {^\* run at tt, 1\.8 V, 27 C$} \
            "* run at $name: $process, $vdd V, $temp C, res $rescap, cap $rescap" \
        {^(\.include \S+/combined/continuous/parameters_fet_)tt(\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/continuous/parameters_res_)nom(\.spice)$} "\\1$rescap\\2" \
        {^(\.include \S+/combined/continuous/parameters_cap_)nom(\.spice)$} "\\1$rescap\\2" \
        {^(\.include \S+/combined/corners/)tt(\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/corners/)tt(/specialized_cells\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/rescap/)res_typical__cap_typical(\.spice)$} \
            "\\1res_${rescap}__cap_${rescap}\\2" \
        {^(\.include \S+/combined/rescap/)res_typical__cap_typical(__lin\.spice)$} \
            "\\1res_${rescap}__cap_${rescap}\\2" \
        {^\.temp 27$} ".temp $temp" \
        {^\.param vdd=1\.8$} ".param vdd=$vdd" \
    ]
    set found {}
    set lines {}
    foreach line [split $text \n] {
        set matched 0
        foreach {pattern replacement} $rules {
            if {[regsub -- $pattern $line $replacement line]} {
                dict incr found $pattern
                set matched 1
                break
            }
        }
        if {!$matched} {
            foreach pattern {{^\.lib\s} {^\.temp\s} {^\.param\s+vdd\s*=} {_fet_tt\.} {/corners/tt[./]}
                {_nom\.spice} {_typical}} {
                if {[regexp -- $pattern $line]} {
                    error "a line of the typical corner is not understood: $line"
                }
            }
        }
        lappend lines $line
    }
    foreach {pattern replacement} $rules {
        if {![dict exists $found $pattern]} {
            error "no line of the typical deck matches $pattern"
        }
    }
    set text [join $lines \n]
    return $text
}

# FIGURES
# Measures and echoes print "name = value", and a trig-targ measure adds "targ= trig=". A value that is not a number (a failed measure)
# is kept as printed so that it shows in the table.
proc read_figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*($|\w+\s*=)} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc run_errors {log} {
    return [regexp -all -inline -line {^\s*Error\M.*$} $log]
}

# TYPICAL DECKS
# signoff empties a bench's folder on every run, so its typical deck is taken only when it is
# newer than the bench, the configuration and every netlist.
proc typical_deck {block} {
    global root
    set folder [file join $root build signoff pll.sim.$block spec $block tt]
    set deck [file join $folder run.sp]
    set inputs [list [file join $root bench blocks $block.sp] [file join $root signoff pll.toml]]
    lappend inputs {*}[glob -nocomplain [file join $root build xschem *.spice]]
    set fresh [expr {[file exists $deck] && [file exists [file join $folder run.log]]}]
    foreach input $inputs {
        if {$fresh && [file mtime $input] > [file mtime $deck]} {
            set fresh 0
        }
    }
    if {!$fresh} {
        exec signoff sim signoff/pll.toml $block --corner tt >@ stdout 2>@ stderr
    }
    foreach name {run.sp cells.spice run.log} {
        if {![file exists [file join $folder $name]]} {
            error "signoff left no $name for $block at tt"
        }
    }
    return $folder
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ONE RUN
proc run_crossing {block typical name corner} {
    global root
    set folder [file join $root build crossings $block $name]
    file delete -force $folder
    file mkdir $folder
    set deck [crossing_deck [read_text [file join $typical run.sp]] $name $corner]
    foreach {line path} [regexp -all -inline -line {^\.include (/\S+)$} $deck] {
        if {![file exists $path]} {
            error "$block at $name: the kit has no [file tail $path]"
        }
    }
    write_text [file join $folder run.sp] $deck
    file copy [file join $typical cells.spice] [file join $folder cells.spice]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}]
    set log [read_text [file join $folder run.log]]
    set figures [read_figures $log]
    set problems {}
    if {$status} {
        lappend problems "ngspice exited with an error"
    }
    if {[dict size $figures] == 0} {
        lappend problems "no figures"
    }
    foreach line [run_errors $log] {
        lappend problems [string trim $line]
    }
    return [list $figures $problems]
}

# TABLE
proc show {value} {
    if {[string is double -strict $value] && $value ne "nan"} {
        return [format %.4g $value]
    }
    return $value
}

# A figure printed more than once, by a sweep in the deck, shows as its range.
proc span {values} {
    if {[llength $values] == 1} {
        return [show [lindex $values 0]]
    }
    set numbers [lsearch -all -inline -not [lmap value $values {
        expr {[string is double -strict $value] && $value ne "nan" ? $value : "-"}
    }] -]
    if {[llength $numbers] < [llength $values]} {
        return [join [lmap value $values {show $value}] /]
    }
    set sorted [lsort -real $numbers]
    return "[show [lindex $sorted 0]]..[show [lindex $sorted end]]"
}

proc print_block {block columns results} {
    set names {}
    foreach column $columns {
        if {[dict exists $results $block $column figures]} {
            foreach name [dict keys [dict get $results $block $column figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    puts "\n$block"
    puts [format "%-26s" figure][join [lmap column $columns {format %16s $column}] ""]
    foreach name $names {
        set row [format "%-26s" $name]
        foreach column $columns {
            set cell -
            if {[dict exists $results $block $column figures $name]} {
                set cell [span [dict get $results $block $column figures $name]]
            }
            append row [format " %15s" $cell]
        }
        puts $row
    }
    foreach column $columns {
        if {[dict exists $results $block $column problems]} {
            foreach problem [dict get $results $block $column problems] {
                puts "  $column: $problem"
            }
        }
    }
}

# MAIN
proc main {argv} {
    global root crossings references blocks
    set every [dict merge $crossings $references]
    set chosen {}
    set corners {}
    foreach word $argv {
        if {$word in $blocks} {
            lappend chosen $word
        } elseif {[dict exists $every $word]} {
            dict set corners $word [dict get $every $word]
        } else {
            error "$word is neither a block nor a corner of this run (blocks: $blocks; corners:\
                [dict keys $every])"
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $blocks
    }
    if {[dict size $corners] == 0} {
        set corners $every
    }

    set output [file join $root build crossings]
    file mkdir $output
    set csv [open [file join $output figures.csv] w]
    puts $csv "block,corner,kind,figure,index,value"
    set results {}
    set failed 0

    set typicals {}
    foreach block $chosen {
        set typical [typical_deck $block]
        dict set typicals $block $typical
        set figures [read_figures [read_text [file join $typical run.log]]]
        dict set results $block tt figures $figures
        dict for {name values} $figures {
            set index 0
            foreach value $values {
                puts $csv "$block,tt,signoff,$name,[incr index],$value"
            }
        }
    }
    flush $csv

    dict for {name corner} $corners {
        set kind [expr {[dict exists $crossings $name] ? "crossing" : "reference"}]
        foreach block $chosen {
            puts "$block at $name"
            lassign [run_crossing $block [dict get $typicals $block] $name $corner] figures problems
            dict set results $block $name figures $figures
            dict set results $block $name problems $problems
            if {[llength $problems] > 0} {
                incr failed
            }
            dict for {figure values} $figures {
                set index 0
                foreach value $values {
                    puts $csv "$block,$name,$kind,$figure,[incr index],$value"
                }
            }
            flush $csv
        }
    }
    close $csv

    set columns tt
    foreach name [concat [dict keys $references] [dict keys $crossings]] {
        if {[dict exists $corners $name]} {
            lappend columns $name
        }
    }
    foreach block $chosen {
        print_block $block $columns $results
    }
    puts "\nfigures in [file join $output figures.csv]"
    if {$failed > 0} {
        puts "$failed runs had problems"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    main $argv
}
