namespace eval stimulus {}

# LOGIC DRIVERS
# On transistors every logic input comes from a kit buffer on a supply of its own, so the IP's
# supply current holds the blocks alone. The behavioural decks have no kit models and drive the
# node straight from the source.
proc stimulus::driver {context name node wave} {
    if {[dict get $context mode] eq "transistor"} {
        return [join [list "v_$name ${name}_source 0 $wave" \
                          "x_$name ${name}_source 0 0 vdd_logic vdd_logic $node sky130_fd_sc_hd__buf_2"] \n]
    }
    return "v_$name $node 0 $wave"
}

# A level from the start, as a source value.
proc stimulus::level {context bit} {
    return [expr {$bit ? "dc [dict get $context vdd]" : "dc 0"}]
}

# One bit of a value that changes at the given times, as a PWL with 50 ps edges unless given.
proc stimulus::pwl_bit {context times values bit {edge 50e-12}} {
    set high [dict get $context vdd]
    set points {}
    set last ""
    foreach time $times value $values {
        set level [expr {($value >> $bit) & 1 ? $high : 0}]
        if {$last eq ""} {
            lappend points 0 $level
        } elseif {$level != $last} {
            lappend points [format %.7e $time] $last [format %.7e [expr {$time + $edge}]] $level
        }
        set last $level
    }
    return "pwl([join $points { }])"
}

# The logic's outputs that a loop deck holds: bias on, fast band, hold off, filter bypass open
# (as in lock), and the code, pump
# setting and divide ratio given. drivers is the context whose mode picks the drivers, and
# context gives the levels.
proc stimulus::held_inputs {context drivers code icp prog} {
    set lines {}
    foreach {signal value} [list bias_en 1 band 0 hold 0 hold_sel0 0 hold_sel1 0 filt_fast 0] {
        lappend lines [driver $drivers $signal $signal [level $context $value]]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [driver $drivers code$bit code$bit [level $context [expr {($code >> $bit) & 1}]]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [driver $drivers icp$bit icp$bit [level $context [expr {($icp >> $bit) & 1}]]]
        lappend lines [driver $drivers prog$bit prog$bit [level $context [expr {($prog >> $bit) & 1}]]]
    }
    return $lines
}

# A step of a logic input at one time.
proc stimulus::step {context from to time} {
    return [pwl_bit $context [list 0 $time] [list $from $to] 0]
}

# REFERENCE
# 50 MHz with 100 ps edges through 50 ohm into a kit buffer, first rising edge at delay.
proc stimulus::reference {context node delay} {
    set high [dict get $context vdd]
    set wave "pulse(0 $high [format %.7e $delay] 100p 100p 9.9n 20n)"
    if {[dict get $context mode] eq "transistor"} {
        return [join [list "v_reference reference_source 0 $wave" \
                          "r_reference reference_source reference_pin 50" \
                          "x_reference reference_pin 0 0 vdd_logic vdd_logic $node sky130_fd_sc_hd__buf_4"] \n]
    }
    return [join [list "v_reference reference_source 0 $wave" "r_reference reference_source $node 50" \
                      "c_reference $node 0 10f"] \n]
}
