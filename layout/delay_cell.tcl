set out [file normalize build/layout]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag] { file delete $old }
cd $out
drc off
snap internal
load delay_cell

# DRAWING PRIMITIVES
proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }
proc grid {value} { expr {round($value * 200.0)} }
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# DEVICE KINDS
# kind: generator, finger width, length, fingers. Devices of several fingers are drawn as
# repeated units that LVS merges. The pairs (12/0.15) and loads (16/0.15) are drawn as two
# two-finger units each, with 3 and 4 um fingers where the schematic has 2 um, to shorten the
# ring's nets; the W=4 and W=8 switches are W=2 units.
array set kinds {
    in    {nfet_01v8_lvt 3 0.15 2}
    latch {nfet_01v8_lvt 3 0.15 1}
    band  {nfet_01v8_lvt 4 0.15 1}
    load  {pfet_01v8 4 0.15 2}
    cross {pfet_01v8 1 0.15 1}
    keep  {pfet_01v8 0.42 4 1}
    cas   {nfet_01v8_lvt 3 0.3 2}
    sw05  {nfet_01v8 0.5 0.15 1}
    sw1   {nfet_01v8 1 0.15 1}
    sw2   {nfet_01v8 2 0.15 1}
    unit  {nfet_01v8 0.5 3 1}
    fine  {nfet_01v8 1 2 1}
}
proc geometry {kind} {
    lassign $::kinds($kind) device w l nf
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$alternate ? $l + 0.33 : $l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set link [expr {$alternate ? 0.4 : 0.0}]
    list $device $w $l $nf $pitch $width $alternate $link
}

# ROWS
# Each row is {well mode units} and a unit is {kind source drain gate ?lift?}. Two-finger
# units put the source on both sides. A row drawn up has its gate channel below and its
# drain channel above. The load row is drawn down onto the pair row's drain channel, so
# that the ring's four nets (outn, outp, midp, midn) live in that one channel and need no
# spine. Gates marked lift rise into that channel too. Rows are listed from the bottom up.
set dummy_in   {in VSS VSS VSS}
set dummy_load {load VDD VDD VDD}
set dummy_cas  {cas VSS VSS VSS}
set dummy_unit {unit VSS VSS VSS}

proc pair {pattern a b} {
    set units {}
    foreach c [split $pattern ""] { lappend units [expr {$c eq "A" ? $a : $b}] }
    return $units
}
proc switches {index} {
    set units {}
    foreach k {0 1 2 3 4 5} kind {sw05 sw05 sw1 sw2 sw2 sw2} n {1 1 1 1 2 4} {
        for {set i 0} {$i < $n} {incr i} {
            lappend units [list $kind tail${index}_$k sum$index code$k]
            lappend units [list $kind tail${index}_$k VDD code${k}_b]
        }
    }
    return $units
}

# TAIL ARRAY PATTERN
# Every inverter has 75 tail units (12 base, then 1 to 32 for code0 to code5) in five rows
# of 15 with a dummy at each end. The first 37 units are dealt in largest-deficit order,
# code0 sits in the middle and the rest mirror the first half, so every code's centroid is
# the array's centre and its units are spread evenly (B base, 0 to 5 code bits):
#   5 4 B 5 3 5 4 5 2 B 5 4 5 3 5
#   B 4 5 1 5 4 B 5 3 5 4 5 B 2 5
#   4 5 3 5 B 4 5 0 5 4 B 5 3 5 4
#   5 2 B 5 4 5 3 5 B 4 5 1 5 4 B
#   5 3 5 4 5 B 2 5 4 5 3 5 B 4 5
set half {}
array set placed {B 0 5 0 4 0 3 0 2 0 1 0}
array set count  {B 6 5 16 4 8 3 4 2 2 1 1}
for {set s 1} {$s <= 37} {incr s} {
    set best ""
    foreach g {5 4 B 3 2 1} {
        set deficit [expr {$count($g) * $s / 37.0 - $placed($g)}]
        if {$best eq "" || $deficit > $most + 1e-9} { set best $g; set most $deficit }
    }
    lappend half $best
    incr placed($best)
}
set pattern [concat $half 0 [lreverse $half]]
proc tail_rows {index} {
    set rows {}
    for {set r 0} {$r < 5} {incr r} {
        set units [list $::dummy_unit]
        foreach g [lrange $::pattern [expr {$r * 15}] [expr {$r * 15 + 14}]] {
            set drain [expr {$g eq "B" ? "sum$index" : "tail${index}_$g"}]
            lappend units [list unit VSS $drain vtail]
        }
        lappend units $::dummy_unit
        lappend rows [list p up $units]
    }
    return $rows
}


set A {in tail1 midn inp}
set B {in tail1 midp inn}
set C {in tail2 outn midp lift}
set D {in tail2 outp midn lift}
set P {load VDD midn vbp}
set Q {load VDD midp vbp}
set R {load VDD outn vbp}
set S {load VDD outp vbp}
set rows [list \
    [list p up [concat [list $dummy_in] [pair ABBA $A $B] [list $dummy_in {latch latch midn outp lift} \
        {latch latch midp outn lift} $dummy_in] [pair ABBA $C $D] [list $dummy_in]]] \
    [list n down [concat [list {keep VDD latch band} $dummy_load] [pair ABBA $P $Q] \
        [list $dummy_load {cross VDD midp midn lift} {cross VDD midn midp lift} \
        {cross VDD outp outn lift} {cross VDD outn outp lift} $dummy_load] \
        [pair ABBA $R $S] [list $dummy_load]]] \
    [list p up [list {band share tail1 band_n} {band share latch band} $dummy_cas {cas sum1 tail1 vcas} \
        {cas sum1 tail1 vcas} {cas sum1 share vcas} {cas sum1 tail1 vcas} $dummy_cas \
        {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} $dummy_cas]] \
    [list p up [concat [list {fine VSS sum2 vfine}] [switches 2]]]]
set rows [concat $rows [tail_rows 2]]
lappend rows [list p up [concat [list {fine VSS sum1 vfine}] [switches 1]]]
set rows [concat $rows [tail_rows 1]]
set nrow [llength $rows]
set fast_nets {outn outp midp midn}

# PLACEMENT IN X
# The supply spines hold the left edge (VSS 0 to 2 um, VDD 2.8 to 4.8 um) and rows start at
# 6 um, but the pair, load and cascode rows are pushed against the right edge to keep the outputs
# short. A two-finger unit joins its alternate gate contacts through a link on its right,
# where a lifted gate also rises.
set gap 0.55
proc unit_span {unit} {
    lassign [geometry [lindex $unit 0]] device w l nf pitch width alternate link
    if {[lindex $unit 4] eq "lift"} { set link 0.45 }
    expr {$width + $link + $::gap}
}
proc row_width {r} {
    set x 0
    foreach unit [lindex $::rows $r 2] { set x [expr {$x + [unit_span $unit]}] }
    return $x
}
set right 0
for {set r 0} {$r < $nrow} {incr r} { set right [expr {max($right, 6.0 + [row_width $r])}] }
set W [expr {ceil($right + 1.0)}]

proc place_row {r x} {
    global strips gates lifts wmax placed_units
    set placed_units($r) {}
    set strips($r) {}
    set gates($r) {}
    set lifts($r) {}
    set wmax($r) 0
    foreach unit [lindex $::rows $r 2] {
        lassign $unit kind source drain gate lift
        lassign [geometry $kind] device w l nf pitch width alternate link
        lappend placed_units($r) [list $x $unit]
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips($r) [list [lindex $nets $i] [expr {$x + 0.145 + $i * $pitch}]]
        }
        if {$lift eq "lift"} {
            lappend lifts($r) [list $gate [expr {$x + $width + 0.3}]]
        } elseif {[lindex $::rows $r 1] eq "down"} {
            lappend gates($r) [list $gate [expr {$alternate ? $x + 0.145 + 1.5 * $pitch : $x + $width / 2.0}]]
        } else {
            lappend gates($r) [list $gate [expr {$alternate ? $x + 0.145 + $pitch / 2.0 : $x + $width / 2.0}]]
        }
        set wmax($r) [expr {max($wmax($r), $w)}]
        set x [expr {$x + [unit_span $unit]}]
    }
}
for {set r 0} {$r < $nrow} {incr r} {
    place_row $r [expr {$r < 3 ? $W - 1.0 - [row_width $r] : 6.0}]
}
proc nets_of {pins} {
    set nets {}
    foreach pin $pins { if {[lindex $pin 0] ni $nets} { lappend nets [lindex $pin 0] } }
    return $nets
}

# VERTICAL PLAN
# A row drawn up stacks a gate channel (metal2 tracks, gates dropped on metal1), a tap strip,
# the devices and a drain channel (metal3 tracks, strips raised on metal2); a row drawn down
# stacks the same the other way up, above the drain channel below it. Tracks sit 0.9 um
# apart. The pair row's channels have fixed tracks so that its pins are known before the
# spines: inp and inn take the lowest gate tracks, and the ring's nets the drain tracks
# nearest the pairs, with outn and outp running on to the right edge.
set pin_pitch 0.9
set bottom_gates {VSS inn - inp}
set bottom_drains {outn midp outp midn VSS tail1 latch tail2}
proc plan_heights {counts} {
    global y_tap y_diff y_drain y_gate wmax pin_pitch rows
    set y 0.5
    foreach {r ng ns} $counts {
        if {[lindex $rows $r 1] eq "up"} {
            set y_gate($r) $y
            set y_tap($r) [expr {$y + $ng * $pin_pitch + 0.15}]
            set y_diff($r) [expr {$y_tap($r) + 0.41 + 0.65}]
            set y_drain($r) [expr {$y_diff($r) + $wmax($r) + 0.6}]
            set y [expr {$y_drain($r) + $ns * $pin_pitch + 0.3}]
        } else {
            set y_diff($r) $y
            set y_tap($r) [expr {$y_diff($r) + $wmax($r) + 0.65}]
            set y_gate($r) [expr {$y_tap($r) + 0.41 + 0.15}]
            set y [expr {$y_gate($r) + $ng * $pin_pitch + 0.3}]
        }
    }
    return $y
}
proc gate_y {r slot} {
    if {[lindex $::rows $r 1] eq "up"} {
        return [expr {$::y_tap($r) - 0.6 - $slot * $::pin_pitch}]
    }
    expr {$::y_gate($r) + 0.45 + $slot * $::pin_pitch}
}
proc drain_y {r slot} { expr {$::y_drain($r) + 0.2 + $slot * $::pin_pitch} }
plan_heights [list 0 [llength $bottom_gates] 0]
set x_inn [expr {$W - [drain_y 0 0]}]
set x_inp [expr {$W - [drain_y 0 2]}]

# TRACKS
# Left-edge packing of each channel; a track reaches its pins and its net's spine. Supply
# tracks take two tracks' room, and the load row's copies of the ring's nets are packed
# last, nearest the loads.
proc interval {net pins extra} {
    set xs $extra
    foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
    if {[info exists ::spine($net)]} { lappend xs [lindex $::spine($net) 0] }
    set base [regsub {/1$} $net {}]
    if {[info exists ::jumper_x($base)] && $base in $::fast_nets} { lappend xs $::jumper_x($base) }
    list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
}
proc clash {slots s x1 x2} {
    foreach other [lindex $slots $s] {
        if {$x1 < [lindex $other 2] + 0.5 && [lindex $other 1] < $x2 + 0.5} { return 1 }
    }
    return 0
}
proc pack {items reserved} {
    set slots $reserved
    set result {}
    for {set s 0} {$s < [llength $slots]} {incr s} {
        foreach item [lindex $slots $s] { dict set result [lindex $item 0] $s }
    }
    set upper {}
    set items [lsort -real -index 1 $items]
    foreach net $::fast_nets {
        foreach item $items { if {[lindex $item 0] eq "$net/1"} { lappend upper $item } }
    }
    set floor 0
    foreach item [concat [lsearch -all -inline -not -glob $items */1*] $upper] {
        lassign $item net x1 x2
        if {[string match */1 $net] && !$floor} { set floor [llength $slots] }
        set wide [expr {$net in {VDD VSS}}]
        for {set s $floor} {[clash $slots $s $x1 $x2] || ($wide && [clash $slots [expr {$s + 1}] $x1 $x2])} {incr s} {}
        while {[llength $slots] <= $s + $wide} { lappend slots {} }
        if {$wide} {
            lappend item wide
            lset slots [expr {$s + 1}] [concat [lindex $slots [expr {$s + 1}]] [list [list - $x1 $x2]]]
        }
        lset slots $s [concat [lindex $slots $s] [list $item]]
        dict set result $net $s
    }
    list $result [llength $slots] $slots
}
proc fixed {nets pins extras} {
    set slots {}
    foreach net $nets {
        lappend slots [expr {$net eq "-" ? {} : [list [interval $net $pins [dict get $extras $net]]]}]
    }
    return $slots
}

# Channels: gate channel g$r holds gates($r); drain channel d$r holds the strips and lifted
# gates of row r and of the row drawn down onto it.
proc channel_net {r net} {
    expr {[lindex $::rows $r 1] eq "down" && $net in $::fast_nets ? "$net/1" : $net}
}
proc channel_pins {r} {
    set pins [concat $::strips($r) $::lifts($r)]
    set above [expr {$r + 1}]
    if {$above < $::nrow && [lindex $::rows $above 1] eq "down"} {
        foreach pin [concat $::strips($above) $::lifts($above)] {
            lappend pins [list [channel_net $above [lindex $pin 0]] [lindex $pin 1]]
        }
    }
    return $pins
}
proc plan_drains {r} {
    set pins [channel_pins $r]
    set items {}
    set reserved {}
    if {$r == 0} {
        set reserved [fixed $::bottom_drains $pins [list outn $::W midp {} outp $::W midn {} \
            VSS {} tail1 {} latch {} tail2 {}]]
    }
    foreach net [nets_of $pins] {
        if {$r == 0 && $net in $::bottom_drains} continue
        lappend items [interval $net $pins {}]
    }
    pack $items $reserved
}

# The load row reaches its own copies (net/1) of the ring's nets, above the pair row's, so
# that risers from below and above never meet; each copy is joined to its net by a metal2
# jumper where both tracks run and no riser passes.
proc risers {r slots} {
    set list {}
    foreach pin [concat $::strips($r) $::lifts($r)] {
        set net [channel_net $r [lindex $pin 0]]
        set y [drain_y 0 [dict get $slots $net]]
        if {$r == 0} {
            lappend list [list $net [lindex $pin 1] $::y_diff(0) [expr {$y + 0.2}]]
        } else {
            lappend list [list $net [lindex $pin 1] [expr {$y - 0.2}] [expr {$::y_diff(1) + $::wmax(1)}]]
        }
    }
    return $list
}
proc meet {a b} {
    lassign $a net0 x0 low0 high0
    lassign $b net1 x1 low1 high1
    set same [expr {[regsub {/1$} $net0 {}] eq [regsub {/1$} $net1 {}]}]
    expr {abs($x0 - $x1) < 0.45 && !($same && abs($x0 - $x1) < 0.01)
        && $low0 < $high1 + 0.14 && $low1 < $high0 + 0.14}
}
proc risers_clash {} {
    set slots [lindex [plan_drains 0] 0]
    foreach up [risers 0 $slots] {
        foreach down [risers 1 $slots] { if {[meet $up $down]} { return 1 } }
    }
    return 0
}
proc jumpers {plan} {
    set slots [lindex $plan 0]
    set all [concat [risers 0 $slots] [risers 1 $slots]]
    set candidates [list [expr {$::W - 0.7}] [expr {$::W - 1.2}]]
    foreach riser $all {
        set x [lindex $riser 1]
        lappend candidates $x [expr {$x - 0.46}] [expr {$x + 0.46}]
    }
    set list {}
    foreach net $::fast_nets {
        set ya [drain_y 0 [dict get $slots $net]]
        set yb [drain_y 0 [dict get $slots $net/1]]
        foreach item [concat {*}[lindex $plan 2]] {
            if {[lindex $item 0] eq $net} { lassign $item - a1 a2 }
            if {[lindex $item 0] eq "$net/1"} { lassign $item - b1 b2 }
        }
        set best ""
        foreach x $candidates {
            if {$x > $::W - 0.6} continue
            set jumper [list $net $x [expr {$ya - 0.2}] [expr {$yb + 0.2}]]
            set free 1
            foreach other [concat $all $list] { if {[meet $jumper $other]} { set free 0; break } }
            if {!$free} continue
            set cost 0.0
            foreach {x1 x2} [list $a1 $a2 $b1 $b2] {
                set cost [expr {$cost + max(0.0, $x1 + 0.4 - $x) + max(0.0, $x - $x2 + 0.4)}]
            }
            if {$best eq "" || $cost < $least} { set best $x; set least $cost }
        }
        if {$best eq ""} { error "no room for the $net jumper" }
        lappend list [list $net $best [expr {$ya - 0.2}] [expr {$yb + 0.2}]]
    }
    return $list
}

# SPINES
# A net met in more than one channel, or a port, gets a metal4 spine; ports run theirs to
# the top edge. Spines sit near the mean of their pins, 1 um apart where their rows overlap,
# and clear of the inp and inn pins under the pair row.
set ports {VDD VSS vbp vtail vfine vcas band band_n code0 code1 code2 code3 code4 code5
    code0_b code1_b code2_b code3_b code4_b code5_b}
for {set r 0} {$r < $nrow} {incr r} {
    set row_of(g$r) $r
    foreach net [nets_of $gates($r)] { lappend span($net) g$r }
    if {[lindex $rows $r 1] eq "up"} {
        set row_of(d$r) $r
        foreach net [nets_of [channel_pins $r]] { lappend span($net) d$r }
    }
}
proc mean_x {net} {
    set sum 0.0
    set n 0
    foreach r [array names ::strips] {
        foreach pin [concat $::strips($r) $::gates($r) $::lifts($r)] {
            if {[lindex $pin 0] eq $net} { set sum [expr {$sum + [lindex $pin 1]}]; incr n }
        }
    }
    expr {$sum / $n}
}
array set spine {VSS {1.0 2.0} VDD {3.8 2.0}}
set top_row [expr {$nrow - 1}]
set spine_rows(VSS) [list 0 $top_row]
set spine_rows(VDD) [list 0 $top_row]
foreach net [lsort [array names span]] {
    if {$net in {VDD VSS inp inn} || ([llength $span($net)] < 2 && $net ni $ports)} continue
    set rs {}
    foreach c $span($net) { lappend rs $row_of($c) }
    set lo [tcl::mathfunc::min {*}$rs]
    set hi [expr {$net in $ports ? $top_row : [tcl::mathfunc::max {*}$rs]}]
    set start [expr {round([mean_x $net] * 2) / 2.0}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.5}]
        if {$x < 6.0 || $x > $W - 1.5} continue
        if {$lo == 0 && (abs($x - $x_inp) < 1.0 || abs($x - $x_inn) < 1.0)} continue
        set free 1
        foreach other [array names spine] {
            lassign $spine($other) xo wo
            lassign $spine_rows($other) lo2 hi2
            if {$lo <= $hi2 && $lo2 <= $hi && abs($x - $xo) < ($wo + 0.5) / 2 + 0.5} { set free 0; break }
        }
        if {$free} break
    }
    set spine($net) [list $x 0.5]
    set spine_rows($net) [list $lo $hi]
}

# CHANNEL PLANS
# The jumpers and the tracks that reach them are planned again until they agree.
proc plan_channels {} {
    global gate_plan drain_plan rows nrow gates bottom_gates x_inn x_inp
    set counts {}
    for {set r 0} {$r < $nrow} {incr r} {
        if {$r == 0} {
            set gate_plan(0) [pack {} [fixed $bottom_gates $gates(0) [list VSS {} inn $x_inn inp $x_inp]]]
        } else {
            set items {}
            foreach net [nets_of $gates($r)] { lappend items [interval $net $gates($r) {}] }
            set gate_plan($r) [pack $items {}]
        }
        if {[lindex $rows $r 1] eq "up"} { set drain_plan($r) [plan_drains $r] }
        lappend counts $r [lindex $gate_plan($r) 1] \
            [expr {[lindex $rows $r 1] eq "up" ? [lindex $drain_plan($r) 1] : 0}]
    }
    plan_heights $counts
}
for {set pass 0} {1} {incr pass} {
    set top_edge [plan_channels]
    set jumper_list [jumpers $drain_plan(0)]
    set moved 0
    foreach jumper $jumper_list {
        lassign $jumper net x
        if {![info exists jumper_x($net)] || $jumper_x($net) != $x} { set moved 1 }
        set jumper_x($net) $x
    }
    if {!$moved} break
    if {$pass > 5} { error "the jumpers do not settle" }
}
set H [expr {ceil($top_edge + 0.5)}]
if {[risers_clash]} { error "the load row's risers meet the pair row's" }

# DEVICES, TAPS AND HOOK-UP
proc stack {x y from to} {
    set sizes {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads {m1 metal1 m2 metal2 m3 metal3}
    set layers {li m1 m2 m3 m4}
    set contacts {mcon via1 via2 via3}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        set c [lindex $contacts $i]
        if {$i > [lsearch $layers $from]} {
            cut [dict get $pads [lindex $layers $i]] $x $y [expr {$i == 3 ? 0.5 : 0.4}]
        }
        cut $c $x $y [dict get $sizes $c]
    }
}
proc draw_tracks {plan layer ycommand} {
    set slots [lindex $plan 0]
    foreach slot [lindex $plan 2] {
        foreach item $slot {
            lassign $item net x1 x2 wide
            if {$net eq "-"} continue
            set s [dict get $slots $net]
            set y [{*}$ycommand $s]
            set y2 [expr {$wide eq "wide" ? [{*}$ycommand [expr {$s + 1}]] : $y}]
            rect $layer $x1 [expr {min($y, $y2) - 0.2}] $x2 [expr {max($y, $y2) + 0.2}]
            if {[info exists ::spine($net)]} {
                set from [expr {$layer eq "metal2" ? "m2" : "m3"}]
                set xs [lindex $::spine($net) 0]
                stack $xs $y $from m4
                lappend ::spine_y($net) $y
                if {$wide eq "wide"} {
                    # supply tracks carry up to 1.5 mA into their spine, so the via3 is an array
                    set ym [expr {($y + $y2) / 2.0}]
                    foreach pad [expr {$from eq "m2" ? {metal2 metal3} : {metal3}}] {
                        rect $pad [expr {$xs - 0.65}] [expr {$ym - 0.65}] [expr {$xs + 0.65}] [expr {$ym + 0.65}]
                    }
                    if {$from eq "m2"} { rect via2 [expr {$xs - 0.55}] [expr {$ym - 0.55}] [expr {$xs + 0.55}] [expr {$ym + 0.55}] }
                    rect via3 [expr {$xs - 0.55}] [expr {$ym - 0.55}] [expr {$xs + 0.55}] [expr {$ym + 0.55}]
                    lappend ::spine_y($net) $y2
                }
            }
        }
    }
}
set n 0
for {set r 0} {$r < $nrow} {incr r} {
    lassign [lindex $rows $r] well mode
    set up [expr {$mode eq "up"}]
    lassign [lindex $placed_units($r) end] x_last unit_last
    set row_end [expr {$x_last + [unit_span $unit_last] + 0.2}]
    set owner [expr {$up ? $r : $r - 1}]
    set drain_slots [lindex $drain_plan($owner) 0]
    set gate_slots [lindex $gate_plan($r) 0]

    # tap strip and its supply
    set ty $y_tap($r)
    if {$well eq "p"} {
        rect psubdiff 0.3 $ty $row_end [expr {$ty + 0.41}]
        rect locali 0.4 [expr {$ty + 0.12}] [expr {$row_end - 0.1}] [expr {$ty + 0.29}]
        rect psubdiffcont 0.5 [expr {$ty + 0.12}] [expr {$row_end - 0.2}] [expr {$ty + 0.29}]
        stack 1.0 [expr {$ty + 0.205}] li m4
    } else {
        set y1 [expr {$up ? $ty - 0.25 : $y_diff($r) - 0.55}]
        set y2 [expr {$up ? $y_diff($r) + $wmax($r) + 0.55 : $ty + 0.66}]
        rect nwell 3.0 $y1 [expr {$row_end + 0.3}] $y2
        rect nsubdiff 3.3 $ty $row_end [expr {$ty + 0.41}]
        rect locali 3.4 [expr {$ty + 0.12}] [expr {$row_end - 0.1}] [expr {$ty + 0.29}]
        rect nsubdiffcont 3.5 [expr {$ty + 0.12}] [expr {$row_end - 0.2}] [expr {$ty + 0.29}]
        stack 3.8 [expr {$ty + 0.205}] li m4
    }

    # tracks
    draw_tracks $gate_plan($r) metal2 [list gate_y $r]
    if {$up} { draw_tracks $drain_plan($r) metal3 [list drain_y $r] }
    if {$r == 0} {
        foreach jumper $jumper_list {
            lassign $jumper net xj y1 y2
            rect metal2 [expr {$xj - 0.14}] $y1 [expr {$xj + 0.14}] $y2
            cut via2 $xj [expr {$y1 + 0.2}] 0.28
            cut via2 $xj [expr {$y2 - 0.2}] 0.28
        }
    }

    # devices
    foreach entry $placed_units($r) {
        lassign $entry x unit
        lassign $unit kind source drain gate lift
        lassign [geometry $kind] device w l nf pitch width alternate link
        set pfet [string match pfet* $device]
        set yd $y_diff($r)
        set x0 [grid [expr {$x - ($pfet ? 0.18 : 0)}]]
        set y0 [grid [expr {$yd - ($pfet ? 0.5 : 0.44)}]]
        box values $x0 $y0 $x0 $y0
        set top [expr {$nf == 1 && (($up && $lift eq "lift") || (!$up && $lift ne "lift")) ? 1 : 0}]
        magic::gencell sky130::sky130_fd_pr__$device d$n w $w l $l nf $nf m 1 guard 0 topc $top
        incr n

        # source and drain strips taken to their tracks
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + 0.145 + $i * $pitch}]
            set yt [drain_y $owner [dict get $drain_slots [channel_net $r [lindex $nets $i]]]]
            set yv [expr {$up ? max($yd + $w / 2.0, $yd + $w - 0.2) : min($yd + $w / 2.0, $yd + 0.2)}]
            set ye [expr {$up ? $yt + 0.2 : $yt - 0.2}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$yv + 0.2}]
            rect metal2 [expr {$xs - 0.13}] [expr {min($yv - 0.2, $ye)}] [expr {$xs + 0.13}] [expr {max($yv + 0.2, $ye)}]
            rect metal2 [expr {$xs - 0.14}] [expr {$yt - 0.2}] [expr {$xs + 0.14}] [expr {$yt + 0.2}]
            cut via1 $xs $yv 0.26
            cut via2 $xs $yt 0.28
        }

        # gate contacts joined, then dropped to the gate channel or lifted to the drain channel
        set offset [expr {$pfet ? 0.32 : 0.275}]
        set yp [expr {$yd - $offset}]
        set yq [expr {$yd + $w + $offset}]
        set xr [expr {$x + $width}]
        set f0 [expr {$x + 0.145 + $pitch / 2.0}]
        if {$alternate} {
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yp + 0.115}]
            rect metal1 [expr {$f0 + $pitch - 0.145}] [expr {$yq - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
            rect metal1 [expr {$xr + 0.15}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
        } elseif {$nf == 2} {
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$f0 + $pitch + 0.145}] [expr {$yp + 0.115}]
        }
        if {$top} {
            # the bottom contact is left unused; widened to the metal1 minimum area
            set xc [expr {$x + $width / 2.0}]
            rect metal1 [expr {$xc - 0.145}] [expr {$yp - 0.215}] [expr {$xc + 0.145}] [expr {$yp + 0.115}]
        }
        if {$lift eq "lift"} {
            set yg [expr {$up ? $yq : $yp}]
            set xg [expr {$xr + 0.3}]
            if {!$alternate} {
                rect metal1 [expr {$x + $width / 2.0 - 0.145}] [expr {$yg - 0.115}] [expr {$xr + 0.45}] [expr {$yg + 0.115}]
            }
            set yt [drain_y $owner [dict get $drain_slots [channel_net $r $gate]]]
            set ye [expr {$up ? $yt + 0.2 : $yt - 0.2}]
            rect metal1 [expr {$xr + 0.15}] [expr {$yg - 0.2}] [expr {$xr + 0.45}] [expr {$yg + 0.2}]
            rect metal2 [expr {$xg - 0.13}] [expr {min($yg - 0.2, $ye)}] [expr {$xg + 0.13}] [expr {max($yg + 0.2, $ye)}]
            rect metal2 [expr {$xg - 0.14}] [expr {$yt - 0.2}] [expr {$xg + 0.14}] [expr {$yt + 0.2}]
            cut via1 $xg $yg 0.26
            cut via2 $xg $yt 0.28
        } else {
            set xd [lindex [lsearch -inline -index 1 -real $gates($r) [expr {$alternate ? ($up ? $f0 : $f0 + $pitch) : $x + $width / 2.0}]] 1]
            set yg [expr {$up ? $yp : $yq}]
            set yt [gate_y $r [dict get $gate_slots $gate]]
            set ye [expr {$up ? $yt - 0.19 : $yt + 0.19}]
            rect metal1 [expr {$xd - 0.13}] [expr {min($yg, $ye)}] [expr {$xd + 0.13}] [expr {max($yg, $ye)}]
            cut via1 $xd $yt 0.26
        }
    }
}

# SPINES AND PINS
foreach net [array names spine] {
    lassign $spine($net) x w
    set ys $spine_y($net)
    set y1 [expr {$net in {VDD VSS} ? 0.5 : [tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {$net in $ports ? $H : [tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Pin list of the 78 x 188 um cell, as this script prints it (offsets of pin centres in um):
#   outp     right edge    metal3  10.91 from the bottom edge
#   outn     right edge    metal3   9.11 from the bottom edge
#   inp      bottom edge   metal3  10.91 from the right edge
#   inn      bottom edge   metal3   9.11 from the right edge
#   VSS      top edge      metal4   1.0 from the left edge, 2 um wide
#   VDD      top edge      metal4   3.8, 2 um wide
#   vfine 7.0, code0 9.0, code0_b 10.5, code1 11.5, code1_b 13.0, code2 14.0, code2_b 15.5,
#   code3 16.5, code3_b 18.0, code4 20.5, code4_b 22.0, code5 28.0, code5_b 29.5, vtail 42.5,
#   band 47.0, band_n 52.0, vbp 59.5, vcas 65.0: top edge, metal4, 0.5 um wide
# Ring pins sit at equal offsets from the bottom-right corner, so that the four mirrored
# copies take equal stage-to-stage wires.
foreach net {outp outn} {
    set y [drain_y 0 [dict get [lindex $drain_plan(0) 0] $net]]
    pin $net metal3 [expr {$W - 0.4}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    puts "pin $net right metal3 [format %.3f $y] from the bottom"
}
foreach net {inp inn} {
    set x [expr {$net eq "inp" ? $x_inp : $x_inn}]
    set y [gate_y 0 [dict get [lindex $gate_plan(0) 0] $net]]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y m2 m3
    pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    puts "pin $net bottom metal3 [format %.3f [expr {$W - $x}]] from the right"
}
foreach net $ports {
    lassign $spine($net) x w
    pin $net metal4 [expr {$x - $w / 2}] [expr {$H - 0.4}] [expr {$x + $w / 2}] $H
    puts "pin $net top metal4 [format %.3f $x] from the left"
}

# CHECK AND WRITE
select top cell
puts "size [format %.3f $W] x [format %.3f $H] um"
drc on
drc check
drc catchup
puts "drc [drc listall count total]"
cellname delete (UNNAMED)
writeall force
gds write delay_cell.gds
quit -noprompt
