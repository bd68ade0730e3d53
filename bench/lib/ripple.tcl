source [file join [file dirname [info script]] measure.tcl]

# RIPPLE
# Amplitude of the fundamental of a waveform at 1/period, its peak-to-peak and its mean, over
# the last cycles whole periods of the record. The samples are joined by straight lines and each
# segment is integrated against the sine and cosine exactly, so uneven time steps are read
# as they stand. A slow drift, such as the tail of a loop's settling, is taken out by the line
# through the window's two ends, which leaves a periodic waveform as it is.
proc measure::ripple {times values period cycles} {
    if {[llength $times] != [llength $values]} {
        error "ripple: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "ripple: needs two samples or more, got [llength $times]"
    }
    require_numbers $times "ripple: times"
    require_numbers $values "ripple: values"
    require_increasing $times "ripple: times"
    if {![is_number $period] || $period <= 0} {
        error "ripple: period must be a positive number, not '$period'"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "ripple: cycles must be a count of one or more, not '$cycles'"
    }
    set stop [lindex $times end]
    set span [expr {$cycles * double($period)}]
    set start [expr {$stop - $span}]
    if {$start < [lindex $times 0] - 1e-6 * $span} {
        error "ripple: the record holds [expr {($stop - [lindex $times 0]) / $period}] periods,\
               fewer than $cycles"
    }
    set start [expr {max($start, [lindex $times 0])}]

    # window with its ends interpolated
    set first [sample $times $values $start]
    set last [lindex $values end]
    set window_times [list 0.0]
    set window_values [list $first]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend window_times [expr {$time - $start}]
            lappend window_values $value
        }
    }
    lappend window_times $span
    lappend window_values $last

    # detrend
    set slope [expr {($last - $first) / $span}]
    set flat {}
    foreach time $window_times value $window_values {
        lappend flat [expr {$value - $slope * $time}]
    }

    set omega [expr {2 * acos(-1) / $period}]
    set cosine 0.0
    set sine 0.0
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
        v0 [lrange $flat 0 end-1] v1 [lrange $flat 1 end] {
        if {$t1 == $t0} {
            continue
        }
        set s [expr {($v1 - $v0) / ($t1 - $t0)}]
        set p [expr {$v0 - $s * $t0}]
        foreach t [list $t1 $t0] sign {1 -1} {
            set level [expr {$p + $s * $t}]
            set c [expr {cos($omega * $t)}]
            set n [expr {sin($omega * $t)}]
            set cosine [expr {$cosine + $sign * ($level * $n / $omega + $s * $c / ($omega * $omega))}]
            set sine [expr {$sine + $sign * (-$level * $c / $omega + $s * $n / ($omega * $omega))}]
        }
        set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    set amplitude [expr {2.0 / $span * hypot($cosine, $sine)}]
    set mean [expr {$area / $span + $slope * $span / 2.0}]
    set swing [expr {[tcl::mathfunc::max {*}$flat] - [tcl::mathfunc::min {*}$flat]}]
    dict create amplitude $amplitude peak_to_peak $swing mean $mean
}

# The same from a column of a wrdata file.
proc measure::ripple_file {path column period cycles} {
    set table [read_table $path]
    if {![dict exists $table $column]} {
        error "ripple_file: $path has no column $column"
    }
    set times [dict get $table [lindex [dict keys $table] 0]]
    ripple $times [dict get $table $column] $period $cycles
}
