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

set blocks {bias ring_core v2i pfd cp lpf wincomp div2 div23 divider scl2cmos outbuf}

# Command benches of pll.toml, run from the header and cells that signoff writes for them
set commands {pump model loop osc}

# STRICT SUBSTITUTION
# Every rule must match a line of the typical text, exactly once where once is set, and a line
# that names the typical corner in any other form fails the run rather than being left as it was.
proc substitute {text rules leftovers what {once 0}} {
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
            foreach pattern $leftovers {
                if {[regexp -- $pattern $line]} {
                    error "a line of the typical corner is not understood: $line"
                }
            }
        }
        lappend lines $line
    }
    foreach {pattern replacement} $rules {
        if {![dict exists $found $pattern]} {
            error "no line of the typical $what matches $pattern"
        }
        if {$once && [dict get $found $pattern] > 1} {
            error "more than one line of the typical $what matches $pattern"
        }
    }
    return [join $lines \n]
}

proc corner_values {name corner} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set rescap [dict get $corner rescap]
    if {$process ni {tt ss ff sf fs} || $rescap ni {high low}
        || ![string is double -strict $vdd] || ![string is integer -strict $temp]} {
        error "corner $name is malformed: $corner"
    }
    return [list $process $vdd $temp $rescap]
}

# Model files of the kit's combined corners, the same in a deck and in a header
proc model_rules {process rescap} {
    return [list \
        {^(\.include \S+/combined/continuous/parameters_fet_)tt(\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/continuous/parameters_res_)nom(\.spice)$} "\\1$rescap\\2" \
        {^(\.include \S+/combined/continuous/parameters_cap_)nom(\.spice)$} "\\1$rescap\\2" \
        {^(\.include \S+/combined/corners/)tt(\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/corners/)tt(/specialized_cells\.spice)$} "\\1$process\\2" \
        {^(\.include \S+/combined/rescap/)res_typical__cap_typical(\.spice)$} \
            "\\1res_${rescap}__cap_${rescap}\\2" \
        {^(\.include \S+/combined/rescap/)res_typical__cap_typical(__lin\.spice)$} \
            "\\1res_${rescap}__cap_${rescap}\\2" \
    ]
}

set typical_leftovers {{^\.lib\s} {^\.temp\s} {^\.param\s+vdd\s*=} {_fet_tt\.} {/corners/tt[./]}
    {_nom\.spice} {_typical}}

# DECK SUBSTITUTION
proc crossing_deck {text name corner} {
    lassign [corner_values $name $corner] process vdd temp rescap
    set rules [list \
        {^\* run at tt, 1\.8 V, 27 C$} \
            "* run at $name: $process, $vdd V, $temp C, res $rescap, cap $rescap" \
        {*}[model_rules $process $rescap] \
        {^\.temp 27$} ".temp $temp" \
        {^\.param vdd=1\.8$} ".param vdd=$vdd" \
    ]
    return [substitute $text $rules $::typical_leftovers deck]
}

# HEADER SUBSTITUTION
# signoff's header for a command bench holds each of these lines once. Its other lines are the
# kit's switches and the models common to every corner. Any spelling of the typical corner,
# temperature or supply outside these lines, in any case, fails.
proc crossing_header {text name corner} {
    lassign [corner_values $name $corner] process vdd temp rescap
    set rules [list \
        {^\* tt$} "* $name: $process, $vdd V, $temp C, res $rescap, cap $rescap" \
        {*}[model_rules $process $rescap] \
        {^\.temp 27$} ".temp $temp" \
        {^\.param vdd=1\.8$} ".param vdd=$vdd" \
    ]
    set leftovers [lmap pattern [concat $::typical_leftovers {{\mtemp\s*=} {\mtnom\M} {\mvdd\s*=}}] {
        string cat (?i) $pattern
    }]
    return [substitute $text $rules $leftovers header 1]
}

# COMMANDS
# The command of a bench from the [[bench]] entries of a configuration
proc bench_command {toml bench} {
    foreach entry [lrange [split [string map [list {[[bench]]} \x01] $toml] \x01] 1 end] {
        set end [string first "\n\[" $entry]
        if {$end >= 0} {
            set entry [string range $entry 0 $end-1]
        }
        if {[regexp -line {^name\s*=\s*"([^"]*)"\s*$} $entry -> found] && $found eq $bench} {
            if {![regexp -line {^command\s*=\s*"([^"]+)"\s*$} $entry -> command]} {
                error "bench $bench has no command"
            }
            return $command
        }
    }
    error "no bench named $bench"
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

# TYPICAL RUNS
# signoff empties a bench's folder on every run, so its typical run is taken only when it is
# newer than the bench, the configuration and every netlist.
proc stale {inputs output} {
    if {![file exists $output]} {
        return 1
    }
    foreach input $inputs {
        if {[file mtime $input] > [file mtime $output]} {
            return 1
        }
    }
    return 0
}

proc typical_deck {block} {
    global root
    set folder [file join $root build signoff pll.sim.$block spec $block tt]
    set deck [file join $folder run.sp]
    set inputs [list [file join $root bench blocks $block.sp] [file join $root signoff pll.toml]]
    lappend inputs {*}[glob -nocomplain [file join $root build xschem *.spice]]
    if {![file exists [file join $folder run.log]] || [stale $inputs $deck]} {
        exec signoff sim signoff/pll.toml $block --corner tt >@ stdout 2>@ stderr
    }
    foreach name {run.sp cells.spice run.log} {
        if {![file exists [file join $folder $name]]} {
            error "signoff left no $name for $block at tt"
        }
    }
    return $folder
}

# signoff sim exits 1 when a row is missed at tt, which the model bench's jitter row is, so its
# status is not read. Its summary is kept beside the crossings and says whether the bench's
# command failed.
proc typical_command {bench} {
    global root
    set folder [file join $root build signoff pll.sim.$bench spec $bench tt]
    set summary [file join $root build crossings $bench tt.log]
    set inputs [list [file join $root bench $bench.tcl] [file join $root signoff pll.toml]]
    foreach pattern {bench/lib/*.tcl model/*.py model/*.sv rtl/*.sv spice/*.spice build/xschem/*.spice} {
        lappend inputs {*}[glob -nocomplain [file join $root $pattern]]
    }
    if {![file exists [file join $folder command.log]] || [stale $inputs $summary]
        || [file mtime $summary] < [file mtime [file join $folder command.log]]} {
        file mkdir [file dirname $summary]
        catch {exec signoff sim signoff/pll.toml $bench --corner tt > $summary 2>@1}
        puts -nonewline [read_text $summary]
    }
    foreach name {header.spice cells.spice command.log} {
        if {![file exists [file join $folder $name]]} {
            error "signoff left no $name for $bench at tt"
        }
    }
    set init [file join $root build signoff pll.sim.$bench spice .spiceinit]
    if {![file exists $init]} {
        error "signoff left no .spiceinit for $bench"
    }
    set problems [regexp -all -inline -line "^.*the command of bench $bench (exited|printed|never).*\$" \
                      [read_text $summary]]
    return [list $folder [lmap {line word} $problems {set line}]]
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

proc check_includes {text what} {
    foreach {line path} [regexp -all -inline -line {^\.include (/\S+)$} $text] {
        if {![file exists $path]} {
            error "$what: the kit has no [file tail $path]"
        }
    }
}

# ONE RUN
# A run is prepared as its folder, a shell script, its environment and its log, and read once
# the script has ended.
proc block_run {block typical name corner} {
    global root
    set folder [file join $root build crossings $block $name]
    file delete -force $folder
    file mkdir $folder
    set deck [crossing_deck [read_text [file join $typical run.sp]] $name $corner]
    check_includes $deck "$block at $name"
    write_text [file join $folder run.sp] $deck
    file copy [file join $typical cells.spice] [file join $folder cells.spice]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return [dict create folder $folder log [file join $folder run.log] environment {} \
                script "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"]
}

# The command runs in the project's root with the environment that signoff gives it, and its
# ngspice start-up file is signoff's own from the typical run.
proc command_run {bench typical name corner} {
    global root
    lassign [corner_values $name $corner] process vdd temp rescap
    set folder [file join $root build crossings $bench $name]
    file delete -force $folder
    file mkdir [file join $folder spice]
    set header [crossing_header [read_text [file join $typical header.spice]] $name $corner]
    check_includes $header "$bench at $name"
    write_text [file join $folder header.spice] $header
    file copy [file join $typical cells.spice] [file join $folder cells.spice]
    file copy [file join $root build signoff pll.sim.$bench spice .spiceinit] [file join $folder spice .spiceinit]
    set command [bench_command [read_text [file join $root signoff pll.toml]] $bench]
    set environment [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER $name SIGNOFF_PROCESS $process \
        SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_RES $rescap SIGNOFF_CAP $rescap SIGNOFF_SEED "" \
        SPICE_USERINIT_DIR [file join $folder spice] PDK sky130A OPENBLAS_NUM_THREADS 1]
    set log [file join $folder command.log]
    return [dict create folder $folder log $log environment $environment \
                script "cd '$root' && exec bash -e -o pipefail -c '$command' > '$log' 2>&1"]
}

# A bench that never included the crossing's header and cells has not simulated the crossing.
proc run_problems {run status} {
    set log [read_text [dict get $run log]]
    set figures [read_figures $log]
    set problems {}
    if {$status ne "0"} {
        lappend problems "exited with $status"
    }
    if {[dict size $figures] == 0} {
        lappend problems "no figures"
    }
    dict for {name values} $figures {
        if {"nan" in $values} {
            lappend problems "$name is nan"
        }
    }
    foreach line [run_errors $log] {
        lappend problems [string trim $line]
    }
    set environment [dict get $run environment]
    if {[dict exists $environment SIGNOFF_HEADER]} {
        set used 0
        foreach deck [glob -nocomplain [file join [dict get $run folder] *.sp]] {
            set text [read_text $deck]
            if {[string first [dict get $environment SIGNOFF_HEADER] $text] >= 0
                && [string first [dict get $environment SIGNOFF_NETLIST] $text] >= 0} {
                set used 1
            }
        }
        if {!$used} {
            lappend problems "no deck includes the crossing's header and cells"
        }
    }
    return [list $figures $problems]
}

# JOBS
# At most limit runs at once, each in its own shell. A job names its bench, corner and kind and
# the command that prepares its run. finish is called with the job, its run (empty when it could
# not be prepared) and the shell's exit status or the reason, as each one ends.
proc run_jobs {jobs limit finish} {
    set ::jobs_running 0
    set ::jobs_errors {}
    while {[llength $jobs] > 0 || $::jobs_running > 0} {
        while {$::jobs_running < $limit && [llength $jobs] > 0} {
            set jobs [lassign $jobs job]
            if {[catch {{*}[dict get $job prepare]} run]} {
                {*}$finish $job {} $run
                continue
            }
            set saved {}
            dict for {key value} [dict get $run environment] {
                if {[info exists ::env($key)]} {
                    dict set saved $key $::env($key)
                }
                set ::env($key) $value
            }
            set channel [open [list | sh -c [dict get $run script] 2>@1] r]
            foreach key [dict keys [dict get $run environment]] {
                unset ::env($key)
            }
            array set ::env $saved
            fconfigure $channel -blocking 0
            fileevent $channel readable [list job_ended $channel $job $run $finish]
            incr ::jobs_running
        }
        if {$::jobs_running > 0} {
            vwait ::jobs_running
        }
    }
    if {[llength $::jobs_errors] > 0} {
        error [join $::jobs_errors \n]
    }
}

proc job_ended {channel job run finish} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    if {[catch {{*}$finish $job $run $status} message]} {
        lappend ::jobs_errors $message
    }
    incr ::jobs_running -1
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
proc record {csv bench name kind figures} {
    dict for {figure values} $figures {
        set index 0
        foreach value $values {
            puts $csv "$bench,$name,$kind,$figure,[incr index],$value"
        }
    }
    flush $csv
}

proc finished {csv job run status} {
    global results failed
    set bench [dict get $job bench]
    set name [dict get $job name]
    if {$run eq ""} {
        set figures {}
        set problems [list $status]
    } else {
        lassign [run_problems $run $status] figures problems
    }
    dict set results $bench $name figures $figures
    dict set results $bench $name problems $problems
    if {[llength $problems] > 0} {
        incr failed
    }
    record $csv $bench $name [dict get $job kind] $figures
    puts "$bench at $name: [expr {[llength $problems] ? [join $problems {; }] : "done"}]"
    flush stdout
}

proc main {argv} {
    global root crossings references blocks commands results failed
    set every [dict merge $crossings $references]
    set chosen {}
    set corners {}
    set limit 1
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word eq "-jobs"} {
            set argv [lassign $argv limit]
            if {![string is integer -strict $limit] || $limit < 1} {
                error "-jobs takes a count of runs at once, not '$limit'"
            }
        } elseif {$word in $blocks || $word in $commands} {
            lappend chosen $word
        } elseif {[dict exists $every $word]} {
            dict set corners $word [dict get $every $word]
        } else {
            error "$word is neither a bench nor a corner of this run (benches: $blocks $commands;\
                corners: [dict keys $every])"
        }
    }
    if {[llength $chosen] == 0} {
        set chosen [concat $blocks $commands]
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
    foreach bench $chosen {
        if {$bench in $commands} {
            lassign [typical_command $bench] typical problems
            set log [file join $typical command.log]
        } else {
            set typical [typical_deck $bench]
            set problems {}
            set log [file join $typical run.log]
        }
        dict set typicals $bench $typical
        set figures [read_figures [read_text $log]]
        if {[dict size $figures] == 0} {
            lappend problems "no figures"
        }
        dict set results $bench tt figures $figures
        dict set results $bench tt problems $problems
        if {[llength $problems] > 0} {
            incr failed
        }
        record $csv $bench tt signoff $figures
    }

    set jobs {}
    dict for {name corner} $corners {
        set kind [expr {[dict exists $crossings $name] ? "crossing" : "reference"}]
        foreach bench $chosen {
            set prepare [expr {$bench in $commands ? "command_run" : "block_run"}]
            lappend jobs [dict create bench $bench name $name kind $kind \
                              prepare [list $prepare $bench [dict get $typicals $bench] $name $corner]]
        }
    }
    run_jobs $jobs $limit [list finished $csv]
    close $csv

    set columns tt
    foreach name [concat [dict keys $references] [dict keys $crossings]] {
        if {[dict exists $corners $name]} {
            lappend columns $name
        }
    }
    foreach bench $chosen {
        print_block $bench $columns $results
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
