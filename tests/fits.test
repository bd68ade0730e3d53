package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib fits.tcl]

set context [dict create mode transistor corner tt vdd 1.8 header /runs/tt/header.spice netlist /runs/tt/cells.spice]

# TEMPERATURE
test at_temperature-1 {the .temp line follows the header's include} -body {
    set deck "* title\n.include \"/runs/tt/header.spice\"\n.include \"/runs/tt/cells.spice\"\n.end"
    lrange [split [fits::at_temperature $context $deck -40] \n] 1 3
} -result {{.include "/runs/tt/header.spice"} {.temp -40} {.include "/runs/tt/cells.spice"}}

test at_temperature-2 {a deck without the header is refused} -body {
    fits::at_temperature $context "* title\n.include \"/runs/ss/header.spice\"\n.end" 125
} -returnCodes error -match glob -result {*does not include the corner's header*}

test check_temperature-1 {a log at the asked temperature passes} -body {
    fits::check_temperature ring "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" -40
} -result {}

test check_temperature-2 {a log at the header's temperature fails when another was asked} -body {
    fits::check_temperature ring "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" 125
} -returnCodes error -match glob -result {*ran at 27.000000 C, not 125 C*}

test check_temperature-3 {every analysis of a log is checked, in both orders} -body {
    list [catch {fits::check_temperature ring "Doing analysis at TEMP = 125.0 and\nDoing analysis at TEMP = 27.0 and\n" 125}] \
         [catch {fits::check_temperature ring "Doing analysis at TEMP = 27.0 and\nDoing analysis at TEMP = 125.0 and\n" 125}]
} -result {1 1}

test check_temperature-4 {a log with no analysis fails} -body {
    fits::check_temperature ring "Error: unknown subckt\n" 27
} -returnCodes error -match glob -result {*gives no analysis temperature*}

# DECKS
test window_deck-1 {the ramp passes both thresholds both ways within 60 mV} -body {
    set deck [fits::window_deck $context window]
    regexp {pwl\(([^)]*)\)} $deck -> points
    set levels {}
    foreach {time level} $points {
        lappend levels $level
    }
    list [format %.3f [tcl::mathfunc::min {*}$levels]] [format %.3f [tcl::mathfunc::max {*}$levels]]
} -result {0.677 1.323}

test offset_deck-1 {feedback edges land at the warm-up and the offsets against the reference's half swing} -body {
    set deck [fits::offset_deck $context offset 8 0.94]
    regexp {v_reference reference_source 0 pulse\(0 1.8 (\S+) 100p} $deck -> delay
    regexp {v_feedback feedback_source 0 pwl\(([^)]*)\)} $deck -> points
    set lates {}
    set index 0
    foreach {time level} [lrange $points 2 end] {
        if {$level == 0 && $index % 4 == 0} {
            set cycle [expr {$index / 4}]
            lappend lates [format %.0f [expr {($time + 50e-12 - ($delay + 50e-12) - $cycle * 20e-9) * 1e12}]]
        }
        incr index
    }
    set lates
} -result {0 0 0 -200 200 -100 100 0 -50 50}

test offset_deck-2 {the PFD is enabled after the first reference edge, and vctrl and C1 start at the lock voltage} -body {
    set deck [fits::offset_deck $context offset 8 0.94]
    regexp {v_pfd_en pfd_en_source 0 pwl\(0 0 (\S+) 0} $deck -> enable
    list [format %.1f [expr {$enable * 1e9}]] [regexp {\.ic v\(vctrl\)=0.94 v\(xfilter.vc1\)=0.94} $deck] \
        [regexp {v_icp3 icp3_source 0 dc 1.8} $deck] [regexp {v_icp0 icp0_source 0 dc 0\M} $deck]
} -result {6.0 1 1 1}

test pump_deck-1 {the pump and the V2I sweep the same points, the pump without the ring core} -body {
    set pump [fits::pump_deck $context pump]
    set fine [fits::fine_deck $context fine]
    list [regexp -all -line {^dc v_control 0.1 1.700 0.025$} $pump] [regexp -all -line {^dc v_control 0.1 1.700 0.025$} $fine] \
        [regexp {ring_core} $pump] [regexp {\mcp$} $fine] [regexp -line {^wrdata pump_down.data i\(v_pump\)$} $pump] \
        [regexp -line {^wrdata fine.data i\(v_fine\)$} $fine]
} -result {2 1 0 0 1 1}

# SWEEPS JOINED
set sweeps [makeDirectory sweeps]
proc copy_case {name} {
    set path [file join $::sweeps $name]
    file copy -force [file join $::here cases $name] $path
    return $path
}

test join_sweeps-1 {the fine current lands beside the pump's current, row by row} -body {
    set path [copy_case pump_sweep_up.data]
    fits::join_sweeps $path [copy_case fine_sweep.data]
    set table [measure::read_table $path]
    list [dict keys $table] [lindex [dict get $table i(v_pump)] 2] [lindex [dict get $table i(v_fine)] 2]
} -result {{v-sweep i(v_pump) i(v_fine)} 2.2276600000e-04 3.7000000000e-10}

test join_sweeps-2 {a sweep at other points is refused, in both orders} -body {
    list [catch {fits::join_sweeps [copy_case pump_sweep_up.data] [copy_case fine_sweep_shifted.data]}] \
        [catch {fits::join_sweeps [copy_case fine_sweep_shifted.data] [copy_case pump_sweep_up.data]}]
} -result {1 1}

test join_sweeps-3 {a column already in the table is refused} -body {
    fits::join_sweeps [copy_case fine_sweep.data] [copy_case fine_sweep.data]
} -returnCodes error -match glob -result {*i(v_fine) is in both*}

test join_sweeps-4 {a missing or garbled file fails} -body {
    set path [copy_case pump_sweep_up.data]
    set garbled [makeFile " v-sweep i(v_fine)\n 1.0e-01 3.5e-10\n 1.25e-01 x\n" fine_garbled.data]
    list [catch {fits::join_sweeps $path [file join $::sweeps no_such.data]}] [catch {fits::join_sweeps $path $garbled}]
} -result {1 1}

test fits_run-1 {the fits refuse the behavioural stand-ins} -body {
    fits::run [dict create mode behavioural corner behavioural vdd 1.8 header "" netlist ""]
} -returnCodes error -match glob -result {*need the corner's transistors*}

# PUMP SETTING
# The known stand-in gives P + band + code[5].
test pump_setting-1 {each argument reaches its own input of the rule} -body {
    set rtl tests/cases/pll_icp_known.sv
    list [fits::pump_setting 8 0 28 $rtl] [fits::pump_setting 8 1 40 $rtl] [fits::pump_setting 5 0 40 $rtl]
} -result {8 10 6}

test pump_setting-2 {a rule that does not build fails} -body {
    fits::pump_setting 8 0 28 tests/cases/pll_icp_garbled.sv
} -returnCodes error -match glob -result {*}

test pump_setting-3 {a rule that leaves icp unknown fails} -body {
    fits::pump_setting 8 0 28 tests/cases/pll_icp_unknown.sv
} -returnCodes error -match glob -result {*}

test pump_setting-4 {a missing rule fails} -body {
    fits::pump_setting 8 0 28 tests/cases/no_pll_icp.sv
} -returnCodes error -match glob -result {*}

# RING LAG CODE
# Fast band at 27 C: codes 24 and 36 run 730 and 930 MHz at the window's middle, 16.67 MHz a code
# between them, so 800 MHz is nearest code 28 (796.7 MHz); the rows at 125 C and of the slow band
# are not read.
test lag_code-1 {the fast band's code nearest 800 MHz between the codes measured} -body {
    fits::lag_code tests/cases/lag_ring.csv 27
} -result 28

test lag_code-2 {at another temperature the rows of that temperature alone are read} -body {
    catch {fits::lag_code tests/cases/lag_ring.csv 125} problem
    set problem
} -result {lag_code: tests/cases/lag_ring.csv holds fewer than two codes of the fast band at 125 C}

test lag_code-3 {a code with one level fails} -body {
    fits::lag_code tests/cases/lag_ring_one_level.csv 27
} -returnCodes error -result {lag_code: code 36 of the fast band has 1 levels in tests/cases/lag_ring_one_level.csv, not 2}

test lag_code-4 {a garbled row or a missing table fails} -body {
    list [catch {fits::lag_code tests/cases/lag_ring_garbled.csv 27}] [catch {fits::lag_code tests/cases/no_such_ring.csv 27}]
} -result {1 1}

cleanupTests
