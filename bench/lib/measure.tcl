namespace eval measure {}

# CHECKS

# Integers with a leading zero are refused because Tcl reads 010 as octal.
proc measure::is_number {value} {
    expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
          && ![regexp {^[-+]?0\d+$} $value]}
}

proc measure::require_numbers {values what} {
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "$what: entry $index is not a number: '$value'"
        }
        incr index
    }
}

proc measure::require_increasing {times what} {
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time <= $previous} {
            error "$what do not increase: $time follows $previous"
        }
        set previous $time
    }
}

# WAVEFORM FILES

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no such file: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [join $lines ""]] eq ""} {
        error "read_table: $path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "read_table: $path has no column names on its first line"
    }
    foreach name $names {
        if {[is_number $name]} {
            error "read_table: $path has a number ($name) in its header,\
                   so it was written without wr_vecnames"
        }
    }
    set width [llength $names]

    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "read_table: $path line $number has [llength $fields]\
                   fields where the header has $width"
        }
        set column 0
        foreach field $fields {
            if {![is_number $field]} {
                error "read_table: $path line $number: '$field' is not a number"
            }
            lappend columns($column) $field
            incr column
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} {
            error "read_table: $path line $number: time $time does not\
                   increase from $previous"
        }
        set previous $time
    }
    if {$previous eq {}} {
        error "read_table: $path has a header but no rows"
    }

    set table [dict create]
    for {set i 0} {$i < $width} {incr i} {
        dict set table [lindex $names $i] $columns($i)
    }
    return $table
}

# Rising edges of a one-bit signal in a VCD file that ngspice's eprvcd wrote, in seconds.
proc measure::read_vcd_edges {path signal} {
    if {![file isfile $path]} {
        error "read_vcd_edges: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        error "read_vcd_edges: $path has no timescale"
    }
    set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set code ""
    foreach {match id name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        if {$name eq $signal} {
            set code $id
        }
    }
    if {$code eq ""} {
        error "read_vcd_edges: $path has no one-bit signal $signal"
    }
    set start [string first "\$enddefinitions" $text]
    if {$start < 0} {
        error "read_vcd_edges: $path has no end of definitions"
    }

    set edges {}
    set time ""
    set level x
    foreach line [split [string range $text [string first "\n" $text $start] end] \n] {
        set line [string trim $line]
        if {$line eq "" || $line in {$dumpvars $end}} {
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$time ne "" && $stamp < $time} {
                error "read_vcd_edges: $path: time #$stamp goes back from #$time"
            }
            set time $stamp
        } elseif {[regexp {^([01xzXZ])(\S+)$} $line -> value id]} {
            if {$id eq $code} {
                if {$value eq "1" && $level eq "0"} {
                    lappend edges [expr {$time * $scale}]
                }
                set level $value
            }
        } else {
            error "read_vcd_edges: $path: cannot read '$line'"
        }
    }
    return $edges
}

# EDGES AND FREQUENCY

# A sample lying exactly on the threshold takes neither side, so a signal
# that touches the threshold and turns back gives no edge.
proc measure::edges {times values threshold direction} {
    if {[llength $times] != [llength $values]} {
        error "edges: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "edges: needs two samples or more, got [llength $times]"
    }
    switch -- $direction {
        rise {set wanted 1}
        fall {set wanted -1}
        default {error "edges: direction must be rise or fall, not '$direction'"}
    }

    set result {}
    set side 0
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time $times value $values {
        if {$value > $threshold} {
            set now 1
        } elseif {$value < $threshold} {
            set now -1
        } else {
            set now 0
        }
        if {$now != 0} {
            if {$now == $wanted && $side == -$wanted} {
                lappend result [expr {$last_time + double($threshold - $last_value)
                    * ($time - $last_time) / ($value - $last_value)}]
            }
            set side $now
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

proc measure::frequency {edges} {
    if {[llength $edges] < 2} {
        error "frequency: needs two edges or more, got [llength $edges]"
    }
    require_increasing $edges "frequency: edges"
    expr {([llength $edges] - 1) / double([lindex $edges end] - [lindex $edges 0])}
}

proc measure::segment_frequencies {edges starts ends skip} {
    if {[llength $starts] != [llength $ends]} {
        error "segment_frequencies: [llength $starts] starts but [llength $ends] ends"
    }
    if {![string is integer -strict $skip] || $skip < 0} {
        error "segment_frequencies: skip must be a count, not '$skip'"
    }

    set result {}
    foreach start $starts end $ends {
        if {$end <= $start} {
            error "segment_frequencies: window $start to $end is empty"
        }
        set inside {}
        foreach time $edges {
            if {$time >= $start && $time < $end} {
                lappend inside $time
            }
        }
        set inside [lrange $inside $skip end]
        if {[llength $inside] < 2} {
            lappend result {}
        } else {
            lappend result [frequency $inside]
        }
    }
    return $result
}

# LOOP TIMING

proc measure::median_period {ref_edges} {
    set spacings {}
    foreach early [lrange $ref_edges 0 end-1] late [lrange $ref_edges 1 end] {
        lappend spacings [expr {$late - $early}]
    }
    set spacings [lsort -real $spacings]
    set middle [expr {[llength $spacings] / 2}]
    if {[llength $spacings] % 2} {
        return [lindex $spacings $middle]
    }
    expr {([lindex $spacings $middle-1] + [lindex $spacings $middle]) / 2.0}
}

proc measure::phase_errors {ref_edges fb_edges} {
    if {[llength $ref_edges] < 2} {
        error "phase_errors: needs two reference edges or more, got [llength $ref_edges]"
    }
    require_increasing $ref_edges "phase_errors: reference edges"
    require_increasing $fb_edges "phase_errors: feedback edges"
    set half [expr {[median_period $ref_edges] / 2.0}]

    set result {}
    set j 0
    set count [llength $fb_edges]
    foreach time $ref_edges {
        while {$j + 1 < $count && abs([lindex $fb_edges $j+1] - $time)
                <= abs([lindex $fb_edges $j] - $time)} {
            incr j
        }
        if {$count > 0 && abs([lindex $fb_edges $j] - $time) <= $half} {
            lappend result [list $time [expr {[lindex $fb_edges $j] - $time}]]
        } else {
            lappend result [list $time none]
        }
    }
    return $result
}

proc measure::cycle_counts {ref_edges out_edges} {
    if {[llength $ref_edges] < 2} {
        error "cycle_counts: needs two reference edges or more, got [llength $ref_edges]"
    }
    require_increasing $ref_edges "cycle_counts: reference edges"
    require_increasing $out_edges "cycle_counts: output edges"

    set counts {}
    set j 0
    set total [llength $out_edges]
    foreach start [lrange $ref_edges 0 end-1] end [lrange $ref_edges 1 end] {
        while {$j < $total && [lindex $out_edges $j] < $start} {
            incr j
        }
        set count 0
        while {$j < $total && [lindex $out_edges $j] < $end} {
            incr j
            incr count
        }
        lappend counts $count
    }
    return $counts
}

proc measure::lock_time {ref_edges fb_edges out_edges n tolerance min_cycles} {
    if {![string is integer -strict $min_cycles] || $min_cycles < 1} {
        error "lock_time: min_cycles must be a count of one or more, not '$min_cycles'"
    }
    set errors [phase_errors $ref_edges $fb_edges]
    set counts [cycle_counts $ref_edges $out_edges]

    # Walk back from the last complete cycle
    set first [llength $counts]
    for {set k [expr {[llength $counts] - 1}]} {$k >= 0} {incr k -1} {
        set phase [lindex $errors $k 1]
        if {[lindex $counts $k] != $n || $phase eq "none" || abs($phase) > $tolerance} {
            break
        }
        set first $k
    }

    if {[llength $counts] - $first < $min_cycles} {
        return {}
    }
    return [lindex $ref_edges $first]
}

# The last count phase errors of the reference edges that have a feedback edge, for the figure
# named by what.
proc measure::last_paired {ref_edges fb_edges count what} {
    set paired {}
    foreach pair [phase_errors $ref_edges $fb_edges] {
        if {[lindex $pair 1] ne "none"} {
            lappend paired [lindex $pair 1]
        }
    }
    if {[llength $paired] < $count} {
        error "$what: needs $count paired reference edges, found [llength $paired]"
    }
    lrange $paired end-[expr {$count - 1}] end
}

proc measure::static_phase_error {ref_edges fb_edges count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "static_phase_error: count must be one or more, not '$count'"
    }
    set sum 0.0
    foreach phase [last_paired $ref_edges $fb_edges $count static_phase_error] {
        set sum [expr {$sum + $phase}]
    }
    expr {$sum / $count}
}

# Value of a sampled waveform at a time, by linear interpolation.
proc measure::sample {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sample: needs two samples or more with a value each"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "sample: $time lies outside the waveform"
    }
    lindex [interpolate $times $values $time] 0
}

# Linear interpolation at x on an increasing list of points, with the slope there.
proc measure::interpolate {xs ys x} {
    set i 1
    while {$i < [llength $xs] - 1 && [lindex $xs $i] < $x} {
        incr i
    }
    set x0 [lindex $xs $i-1]
    set y0 [lindex $ys $i-1]
    if {[lindex $xs $i] == $x0} {
        return [list [lindex $ys $i] 0.0]
    }
    set slope [expr {double([lindex $ys $i] - $y0) / ([lindex $xs $i] - $x0)}]
    list [expr {$y0 + $slope * ($x - $x0)}] $slope
}

# Step of vctrl across each comparison whose phase error is at least threshold, from before
# ahead of the reference edge to after it, paired with that error. A late feedback edge must
# raise vctrl and an early one lower it.
proc measure::corrections {errors times vctrl threshold before after} {
    set result {}
    foreach pair $errors {
        lassign $pair time error
        if {$error eq "none" || abs($error) < $threshold} {
            continue
        }
        set step [expr {[sample $times $vctrl [expr {$time + $after}]]
                        - [sample $times $vctrl [expr {$time - $before}]]}]
        lappend result [list $error $step]
    }
    return $result
}

# PRESET SEARCH

# A tuning curve: two points or more, each with a frequency, both rising.
proc measure::require_curve {what name points frequencies} {
    if {[llength $points] != [llength $frequencies] || [llength $points] < 2} {
        error "$what: needs two $name or more with a frequency each"
    }
    require_numbers $frequencies "$what: frequencies"
    require_increasing $points "$what: $name"
    require_increasing $frequencies "$what: frequencies"
}

# Code whose frequency lies nearest the target, interpolated between the codes measured.
proc measure::nearest_code {codes frequencies target} {
    require_curve nearest_code codes $codes $frequencies
    if {$target <= [lindex $frequencies 0]} {
        return [lindex $codes 0]
    }
    if {$target >= [lindex $frequencies end]} {
        return [lindex $codes end]
    }
    expr {int(round([lindex [interpolate $frequencies $codes $target] 0]))}
}

# Control voltage that gives the target on the piecewise-linear tuning curve, and the slope
# there; an error where the target lies outside the curve.
proc measure::control_for {controls frequencies target} {
    require_curve control_for controls $controls $frequencies
    if {$target < [lindex $frequencies 0] || $target > [lindex $frequencies end]} {
        error "control_for: $target lies outside [lindex $frequencies 0] to [lindex $frequencies end]"
    }
    lassign [interpolate $frequencies $controls $target] control slope
    list $control [expr {1.0 / $slope}]
}

# OSCILLATOR RANGE

proc measure::fine_span {f_low f_high} {
    set size [llength $f_low]
    if {$size != [llength $f_high]} {
        error "fine_span: $size codes in f_low but [llength $f_high] in f_high"
    }
    if {$size < 2} {
        error "fine_span: needs two codes or more, got $size"
    }
    require_numbers $f_low "fine_span: f_low"
    require_numbers $f_high "fine_span: f_high"

    for {set c 0} {$c < $size} {incr c} {
        set step 0.0
        foreach neighbour [list [expr {$c - 1}] [expr {$c + 1}]] {
            if {$neighbour < 0 || $neighbour >= $size} {
                continue
            }
            foreach frequencies [list $f_low $f_high] {
                set difference [expr {abs([lindex $frequencies $c]
                                          - [lindex $frequencies $neighbour])}]
                set step [expr {max($step, $difference)}]
            }
        }
        if {$step == 0} {
            error "fine_span: code $c has the same frequency as its neighbours"
        }
        set ratio [expr {([lindex $f_high $c] - [lindex $f_low $c]) / $step}]
        if {$c == 0 || $ratio < $least} {
            set least $ratio
            set at $c
        }
    }
    dict create least $least at $at
}

proc measure::band_range {f_low f_high} {
    require_numbers $f_low "band_range: f_low"
    require_numbers $f_high "band_range: f_high"
    dict create min [worst $f_low min] max [worst $f_high max]
}

proc measure::worst {values kind} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    require_numbers $values worst
    switch -- $kind {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "worst: kind must be min or max, not '$kind'"}
    }
}

# Least margin of band edges against their limits, as a share of each limit in percent. Each
# edge is a frequency, the kind of its limit (max or min) and the limit. An edge with no
# frequency is an error.
proc measure::band_edge_margin {edges} {
    if {[llength $edges] == 0} {
        error "band_edge_margin: no edges"
    }
    set least ""
    foreach edge $edges {
        if {[llength $edge] != 3} {
            error "band_edge_margin: '$edge' is not a frequency, a kind and a limit"
        }
        lassign $edge frequency kind limit
        require_numbers [list $frequency $limit] "band_edge_margin: edge at $limit"
        if {$limit <= 0} {
            error "band_edge_margin: limit $limit is not positive"
        }
        switch -- $kind {
            max {set margin [expr {100.0 * ($limit - $frequency) / $limit}]}
            min {set margin [expr {100.0 * ($frequency - $limit) / $limit}]}
            default {error "band_edge_margin: kind must be min or max, not '$kind'"}
        }
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# SETTLED WINDOW
# Drift of the last count paired phase errors: the least-squares slope across them times their
# span, in seconds.
proc measure::window_drift {ref_edges fb_edges count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "window_drift: count must be two or more, not '$count'"
    }
    set window [last_paired $ref_edges $fb_edges $count window_drift]
    set middle [expr {($count - 1) / 2.0}]
    set mean [expr {[tcl::mathop::+ {*}$window] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach value $window {
        set numerator [expr {$numerator + ($index - $middle) * ($value - $mean)}]
        set denominator [expr {$denominator + ($index - $middle) ** 2}]
        incr index
    }
    expr {$numerator / $denominator * ($count - 1)}
}

# A static figure is kept only from a window whose drift is at most a quarter of it, or 1 ps,
# the edges' timing resolution, where the figure itself is that small.
proc measure::settled {figure drift} {
    expr {abs($drift) <= max(0.25 * abs($figure), 1e-12)}
}

# Largest over smallest step between adjacent codes, at each threshold of one band, and the worse
# of the two. A step that is not positive gives no ratio.
proc measure::code_step_ratio {f_low f_high} {
    set size [llength $f_low]
    if {$size != [llength $f_high]} {
        error "code_step_ratio: $size codes in f_low but [llength $f_high] in f_high"
    }
    if {$size < 3} {
        error "code_step_ratio: needs three codes or more, got $size"
    }
    require_numbers $f_low "code_step_ratio: f_low"
    require_numbers $f_high "code_step_ratio: f_high"

    set worst 0.0
    foreach frequencies [list $f_low $f_high] name {f_low f_high} {
        set steps {}
        foreach below [lrange $frequencies 0 end-1] above [lrange $frequencies 1 end] {
            lappend steps [expr {$above - $below}]
        }
        set smallest [tcl::mathfunc::min {*}$steps]
        if {$smallest <= 0} {
            error "code_step_ratio: $name: code [lsearch -exact $steps $smallest] to the next\
                   does not raise the frequency"
        }
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$steps] / double($smallest))}]
    }
    return $worst
}

# OPERATING POINTS
# The code that a target locks on is the one whose window between the thresholds holds it
# nearest the window's middle. Its gain is the window's span over the thresholds' spacing.
proc measure::operating_point {f_low f_high v_low v_high target} {
    set size [llength $f_low]
    if {$size != [llength $f_high] || $size == 0} {
        error "operating_point: needs f_low and f_high of equal length, got $size and [llength $f_high]"
    }
    require_numbers $f_low "operating_point: f_low"
    require_numbers $f_high "operating_point: f_high"
    require_numbers [list $v_low $v_high $target] "operating_point: thresholds and target"
    if {$v_high <= $v_low} {
        error "operating_point: upper threshold $v_high is not above $v_low"
    }

    set best ""
    for {set c 0} {$c < $size} {incr c} {
        set low [lindex $f_low $c]
        set high [lindex $f_high $c]
        if {$high <= $low} {
            error "operating_point: code $c does not rise from the lower threshold to the upper"
        }
        if {$target < $low || $target > $high} {
            continue
        }
        set distance [expr {abs($target - ($low + $high) / 2.0)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set code $c
            set gain [expr {($high - $low) / ($v_high - $v_low)}]
        }
    }
    if {$best eq ""} {
        error "operating_point: no code reaches $target"
    }
    dict create code $code gain $gain
}
