set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib measure.tcl]
source [file join $root bench lib spice.tcl]

namespace eval pump_check {
    variable unit 10e-6            ;# ib_cp, mirrored 1:1 into every unit
    variable vctrl 0.95            ;# middle of the window, vlo 0.70 V to vhi 1.20 V
    variable vdd 1.8
    variable settings {1 2 4 8 15}
    variable states {idle {0 0} up {1 0} down {0 1}}
    variable leakage 0.02          ;# of one unit
    variable tolerance 0.05        ;# of the setting's current
    variable says "pump steering fails"
}

# DECK
# Every input comes through a kit buffer on a supply of its own, as the PFD and the logic drive it.
proc pump_check::driver {name wave} {
    return [join [list "v_$name ${name}_source 0 $wave" \
                      "x_$name ${name}_source 0 0 vdd_logic vdd_logic $name sky130_fd_sc_hd__buf_2"] \n]
}

proc pump_check::deck {pdk netlist cells} {
    variable vdd
    variable vctrl
    variable unit
    variable settings
    variable states
    set lines [list "* pump steering at tt" [spice::typical_header $pdk]]
    lappend lines ".include \"$cells\"" ".include \"$netlist\""

    # SUPPLIES AND REFERENCE
    lappend lines "vdd VDD 0 $vdd" "vdd_logic vdd_logic 0 $vdd" "i_reference VDD ib_cp $unit"
    lappend lines "v_vctrl vctrl 0 $vctrl"

    # SWITCHES
    foreach {name level} {up 0 upb 1 dn 0 dnb 1 icp0 0 icp1 0 icp2 0 icp3 0} {
        lappend lines [driver $name "dc [format %g [expr {$level * $vdd}]]"]
    }
    lappend lines "xpump VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl cp"

    # HELD STATES
    # A held UP or DN stands for the pulse. Past two units the dummy buffer cannot take the
    # steered current and the dummy node runs to a rail, which a sound pump keeps off vctrl.
    lappend lines ".control"
    foreach icp $settings {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter v_icp$bit dc = [format %g [expr {(($icp >> $bit) & 1) * $vdd}]]"
        }
        foreach {state levels} $states {
            lassign $levels up down
            foreach {name level} [list up $up upb [expr {1 - $up}] dn $down dnb [expr {1 - $down}]] {
                lappend lines "alter v_$name dc = [format %g [expr {$level * $vdd}]]"
            }
            lappend lines "op" "let current = i(v_vctrl)" "echo \"pump icp $icp $state \$&current\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# READING
# One line for each setting and state, in amperes into vctrl. A line missing, repeated or not a
# number means the run did not measure the pump, so it is an error, never a pass.
proc pump_check::currents {log} {
    variable settings
    variable states
    set currents [dict create]
    foreach line [split $log \n] {
        if {![regexp {^pump icp (\S+) (\S+) (.*)$} [string trim $line] -> icp state value]} {
            continue
        }
        if {$icp ni $settings || ![dict exists $states $state]} {
            error "the log holds a current for icp $icp $state, which the check does not set"
        }
        set value [string trim $value]
        if {![measure::is_number $value]} {
            error "the current at icp $icp $state is not a number: '$value'"
        }
        if {[dict exists $currents $icp $state]} {
            error "the log holds the current at icp $icp $state twice"
        }
        dict set currents $icp $state [expr {double($value)}]
    }
    foreach icp $settings {
        foreach state [dict keys $states] {
            if {![dict exists $currents $icp $state]} {
                error "the log holds no current at icp $icp $state"
            }
        }
    }
    return $currents
}

# JUDGING
# Idle must stay within the leakage bound, and a held UP or DN must give the setting's units in
# the right direction. Returns the failures, one line each.
proc pump_check::failures {currents} {
    variable unit
    variable leakage
    variable tolerance
    variable says
    set lines {}
    dict for {icp measured} $currents {
        set idle [dict get $measured idle]
        if {abs($idle) > $leakage * $unit} {
            lappend lines [format "%s: icp %d idle current %.3f uA, limit %.3f uA" \
                               $says $icp [expr {$idle * 1e6}] [expr {$leakage * $unit * 1e6}]]
        }
        foreach {state sign} {up 1 down -1} {
            set expected [expr {$sign * $icp * $unit}]
            set value [dict get $measured $state]
            if {abs($value - $expected) > $tolerance * abs($expected)} {
                lappend lines [format "%s: icp %d %s current %.3f uA, expected %.3f uA within %g%%" \
                                   $says $icp $state [expr {$value * 1e6}] [expr {$expected * 1e6}] \
                                   [expr {100 * $tolerance}]]
            }
        }
    }
    return $lines
}

proc pump_check::table {currents} {
    set lines [list [format "%-5s %12s %12s %12s" icp idle_na up_ua down_ua]]
    dict for {icp measured} $currents {
        set row [format "%-5s %12.4g" $icp [expr {[dict get $measured idle] * 1e9}]]
        foreach state {up down} {
            append row [format " %12.4f" [expr {[dict get $measured $state] * 1e6}]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# RUN
proc pump_check::main {argv} {
    global root
    if {[llength $argv] > 2} {
        error "usage: pump_check.tcl ?NETLIST? ?FOLDER?"
    }
    lassign $argv netlist folder
    if {$netlist eq ""} {
        set netlist [file join $root build xschem cp.spice]
    }
    if {$folder eq ""} {
        set folder [file join $root build pump_check]
    }
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        error "no pump netlist at $netlist (make netlists)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $cells]} {
        error "the kit has no cell netlist at $cells"
    }

    spice::standalone $folder

    set result [spice::run pump_check [deck $::env(PDK_ROOT) $netlist $cells]]
    set currents [currents [dict get $result log]]
    puts "pump currents into vctrl at tt, $netlist"
    puts [table $currents]
    set lines [failures $currents]
    if {[llength $lines] > 0} {
        puts [join $lines \n]
        return 1
    }
    puts "pump steering passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pump_check::main $argv} status]} {
        puts stderr "pump_check: the check could not run: $status"
        exit 2
    }
    exit $status
}
