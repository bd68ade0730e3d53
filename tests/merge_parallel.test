package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_parallel.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build tests merge_parallel]
file mkdir $scratch

proc merged {name} {
    set target [file join $::scratch $name.merged]
    set counts [netlist::merge_file [file join $::cases $name.spice] $target]
    set channel [open $target]
    set text [read $channel]
    close $channel
    list $counts $text
}

# KNOWN NETLIST
# X0 and X1 are one device turned round, with unequal drain and source areas, X2 is wider, X3 reads an engineering suffix, X4 is a
# PMOS on other nets, X5 is a resistor and C0 a capacitor.
test merge-1 {two devices turned round become one of two units, areas turned with them} -body {
    lassign [merged merge_parallel_good] counts text
    list [lrange $counts 0 1] [lsearch -inline -all -regexp [split $text \n] {w=1 l=0.15 mult=2}]
} -result {{5 4} {{X0 out in tail VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.5 ps=5 w=1 l=0.15 mult=2 m=2}}}

test merge-2 {a wider device, a PMOS and a suffixed area stay apart} -body {
    lassign [merged merge_parallel_good] counts text
    lsearch -inline -all -regexp [split $text \n] {m=1$}
} -result {{X1 out in tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=0.15 mult=1 m=1} {X2 VSS VDD tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1000 ps=1 w=0.5 l=3 mult=1 m=1} {X3 VDD VSS out VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 mult=1 m=1}}

test merge-3 {the resistor, the capacitor and the subcircuit lines are kept} -body {
    lassign [merged merge_parallel_good] counts text
    set lines [split $text \n]
    list [lindex $lines 1] [lsearch -inline -regexp $lines {^X5 }] [lsearch -inline -regexp $lines {^C0 }] \
        [lsearch -inline -regexp $lines {^\.ends}]
} -result {{.subckt cell VDD VSS in out tail} {X5 out VDD tail VSS sky130_fd_pr__res_high_po_1p41 l=5.3} {C0 out VSS 1.5f} {.ends cell}}

test merge-4 {the same devices in reverse order merge alike} -body {
    lassign [netlist::merge [lreverse {
        {X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=3 ps=3 w=1 l=1}
        {X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=2 pd=2 as=6 ps=6 w=1 l=1}
    }]] others devices
    set devices
} -result {{X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=3.5 pd=3.5 as=2.5 ps=2.5 w=1 l=1 mult=2 m=2}}

# BAD INPUT
test merge-5 {a parameter that is not a number fails} -body {
    merged merge_parallel_garbled
} -returnCodes error -match glob -result {unreadable parameter 'pd=two'*}

test merge-6 {a netlist without .ends fails} -body {
    merged merge_parallel_no_ends
} -returnCodes error -match glob -result {*holds no .subckt with its .ends}

test merge-7 {a missing netlist fails} -body {
    merged merge_parallel_missing
} -returnCodes error -match glob -result {couldn't open*}

test merge-8 {a device already multiplied is refused} -body {
    netlist::merge {{X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2}}
} -returnCodes error -match glob -result {device already multiplied*}

# SMALL CAPACITORS AND DUMMIES
# C0 and C2 lie just under 0.1 fF, C1 at it and C3 above; X1 and X2 have all four terminals on one
# rail, while X3, off with its gate on VSS, still loads out.
test merge-9 {capacitors under 0.1 fF and dummies tied off to a rail are left out and counted} -body {
    lassign [merged merge_parallel_small] counts text
    set lines [split $text \n]
    lassign $counts transistors devices left_out
    list $transistors $devices [dict get $left_out capacitors] [format %.3e [dict get $left_out farads]] \
        [dict get $left_out dummies] [lsearch -all -inline -regexp $lines {^C}] [llength [lsearch -all -regexp $lines {^X}]]
} -result {4 2 2 1.980e-16 2 {{C1 in out 1e-16} {C3 in out 2.5f}} 2}

test merge-10 {a capacitor whose value is not a number fails} -body {
    netlist::merge {{X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1} {C0 a b 2.5q}}
} -returnCodes error -match glob -result {unreadable capacitor: C0 a b 2.5q}

test merge-11 {a capacitor line without a value fails} -body {
    netlist::merge {{C0 a b}}
} -returnCodes error -match glob -result {unreadable capacitor*}

cleanupTests
