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
# kind: generator, finger width, length, fingers. The W=4 and W=8 code switches are W=2
# units and the W=7 band switches W=3.5 units, which LVS merges.
array set kinds {
    pair  {nfet_01v8_lvt 2 0.15 6}
    load  {pfet_01v8 2 0.15 8}
    latch {nfet_01v8_lvt 3 0.15 1}
    cross {pfet_01v8 1 0.15 1}
    keep  {pfet_01v8 0.42 4 1}
    end_n {nfet_01v8_lvt 2 0.15 1}
    end_p {pfet_01v8 2 0.15 1}
    band  {nfet_01v8_lvt 3.5 0.15 1}
    cas   {nfet_01v8_lvt 3.6 0.3 2}
    sw05  {nfet_01v8 0.5 0.15 1}
    sw1   {nfet_01v8 1 0.15 1}
    sw2   {nfet_01v8 2 0.15 1}
    unit  {nfet_01v8 0.6 3 1}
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

# BIAS ROWS
# The rows above the core hold the band switches, cascodes, code switches and tails. A row is
# a list of units {kind source drain gate}, and two-finger units put the source on both sides.
# A row has its gate channel below and its drain channel above. Rows are listed from the
# bottom up.
set dummy_cas  {cas VSS VSS VSS}
set dummy_unit {unit VSS VSS VSS}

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
        lappend rows $units
    }
    return $rows
}


set rows [list \
    [list {band share tail1 band_n} {band share tail1 band_n} {band share latch band} {band share latch band} $dummy_cas {cas sum1 tail1 vcas} \
        {cas sum1 tail1 vcas} {cas sum1 share vcas} {cas sum1 tail1 vcas} $dummy_cas \
        {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} $dummy_cas] \
    [concat [list {fine VSS sum2 vfine}] [switches 2]]]
set rows [concat $rows [tail_rows 2]]
lappend rows [concat [list {fine VSS sum1 vfine}] [switches 1]]
set rows [concat $rows [tail_rows 1]]
set nrow [llength $rows]

# PLACEMENT IN X
# The supply spines hold the left edge (VSS 0 to 2 um, VDD 2.8 to 4.8 um) and rows start at
# 6 um, but the cascode row is pushed against the right edge, above the core.
set gap 0.55
proc unit_span {unit} {
    lassign [geometry [lindex $unit 0]] device w l nf pitch width alternate link
    expr {$width + $link + $::gap}
}
proc row_width {r} {
    set x 0
    foreach unit [lindex $::rows $r] { set x [expr {$x + [unit_span $unit]}] }
    return $x
}
set right 0
for {set r 0} {$r < $nrow} {incr r} { set right [expr {max($right, 6.0 + [row_width $r])}] }
set W [expr {ceil($right + 1.0)}]

proc place_row {r x} {
    global strips gates wmax placed_units
    set placed_units($r) {}
    set strips($r) {}
    set gates($r) {}
    set wmax($r) 0
    foreach unit [lindex $::rows $r] {
        lassign $unit kind source drain gate
        lassign [geometry $kind] device w l nf pitch width alternate link
        lappend placed_units($r) [list $x $unit]
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips($r) [list [lindex $nets $i] [expr {$x + 0.145 + $i * $pitch}]]
        }
        lappend gates($r) [list $gate [expr {$alternate ? $x + 0.145 + $pitch / 2.0 : $x + $width / 2.0}]]
        set wmax($r) [expr {max($wmax($r), $w)}]
        set x [expr {$x + [unit_span $unit]}]
    }
}
for {set r 0} {$r < $nrow} {incr r} {
    place_row $r [expr {$r == 0 ? $W - 1.0 - [row_width $r] : 6.0}]
}
proc nets_of {pins} {
    set nets {}
    foreach pin $pins { if {[lindex $pin 0] ni $nets} { lappend nets [lindex $pin 0] } }
    return $nets
}

# CORE
# The two inverters, the latch, the cross-coupled pairs and the keeper form one core in the
# bottom right corner, with the nfet row below, the pfet row above and the ring's four nets
# on metal3 tracks between them. Pair sources fall to the tail straps below the nfets and
# load sources rise to the VDD strap above the pfets, so no supply or bias line passes the
# ring's tracks. Pairs and loads are single devices of the schematic's fingers (6 x 2 um and
# 8 x 2 um) with the ring net on the inner strips. The two halves of each pair and load sit
# side by side rather than interdigitated, because an ABBA pattern doubles the drain straps
# and the tracks that join them; dummies close both rows. Metal1 covers only a third of each
# pair and load strip (the ring net's at the end it leaves by, the source's in the middle) to
# cut the coupling between the strips.
array set level {
    ptap 0.5 inn 1.5 inp 2.3 tail2 3.2 latch 4.0 tail1 4.8 ndiff 5.6
    outn 9.11 midp 10.01 outp 10.91 midn 12.05 pdiff 13.17 vdd 16.6 ntap 17.3
}
set tracks {outn midp outp midn}
set n_strap [expr {$level(ndiff) + 2.0 + 0.275 + 0.45}]
set p_strap [expr {$level(pdiff) - 0.32 - 0.25}]
set core_top 18.5

# Core items: {name kind row link-side}. Each row is laid out left to right with the
# schematic's gap, and the nfet groups are centred under their pfet groups.
set p_items {
    {keep keep p -} {end_pl end_p p -} {P load p right} {Q load p right}
    {X1 cross p right} {X2 cross p right} {X3 cross p right}
    {X4 cross p right} {R load p right} {S load p right} {end_pr end_p p -}
}
proc item_width {kind side} {
    lassign [geometry $kind] device w l nf pitch width
    expr {$width + ($side in {left right} ? 0.45 : 0.0)}
}
proc lay_out {items x} {
    set result {}
    foreach item $items {
        lassign $item name kind row side
        set body [expr {$side eq "left" ? $x + 0.45 : $x}]
        dict set result $name $body
        set x [expr {$x + [item_width $kind $side] + $::gap}]
    }
    list $result [expr {$x - $::gap}]
}
set p_total [lindex [lay_out $p_items 0.0] 1]
set core_left [expr {$W - 1.0 - $p_total}]
set core_x [lindex [lay_out $p_items $core_left] 0]
proc span_of {items} {
    expr {[lindex [lay_out $items 0.0] 1]}
}
proc centre {names} {
    set x1 [dict get $::core_x [lindex $names 0]]
    lassign [lindex $::p_items [lsearch -index 0 $::p_items [lindex $names end]]] name kind
    set x2 [expr {[dict get $::core_x [lindex $names end]] + [item_width $kind right]}]
    expr {($x1 + $x2) / 2.0}
}
set n_groups [list \
    [list {P Q} {{A pair n right} {B pair n right}}] \
    [list {R S} {{C pair n left} {D pair n left}}]]
foreach group $n_groups {
    lassign $group above items
    set middle [centre $above]
    set laid [lay_out $items [expr {$middle - [span_of $items] / 2.0}]]
    set core_x [dict merge $core_x [lindex $laid 0]]
}

# The latch sits under the crosses. LN's drain strip lies exactly under X2's, so both rise on
# one midn riser, and the other latch risers fall between the crosses' own.
lappend n_groups [list {} {{LN latch n left} {LP latch n right}}]
set laid [lay_out [lindex $n_groups end 1] [expr {[dict get $core_x X2] - 0.45}]]
set core_x [dict merge $core_x [lindex $laid 0]]
dict set core_x end_nl [expr {[dict get $core_x A] - $gap - 0.73}]
dict set core_x end_nr [expr {[dict get $core_x D] + [item_width pair right] + $gap - 0.45}]

# Spines of the core's nets run left of the core, clear of the ring's tracks.
set x_spine [expr {floor($core_left) - 1.0}]
foreach net {tail1 latch tail2} {
    set spine($net) [list $x_spine 0.5]
    set spine_rows($net) {0 0}
    set x_spine [expr {$x_spine - 1.0}]
}
lassign [geometry keep] - - - - - keep_width
set spine(band) [list [expr {[dict get $core_x keep] + $keep_width / 2.0}] 0.5]
set x_vbp [expr {[dict get $core_x P] + 0.145 + 3 * 0.48}]
set spine(vbp) [list $x_vbp 0.5]

# VERTICAL PLAN
# Each row above the core stacks a gate channel (metal2 tracks, gates dropped on metal1), a
# tap strip, the devices and a drain channel (metal3 tracks, strips raised on metal2).
# Tracks sit 0.9 um apart.
set pin_pitch 0.9
proc plan_heights {counts} {
    global y_tap y_diff y_drain y_gate wmax pin_pitch
    set y $::core_top
    foreach {r ng ns} $counts {
        set y_gate($r) $y
        set y_tap($r) [expr {$y + $ng * $pin_pitch + 0.15}]
        set y_diff($r) [expr {$y_tap($r) + 0.41 + 0.65}]
        set y_drain($r) [expr {$y_diff($r) + $wmax($r) + 0.6}]
        set y [expr {$y_drain($r) + $ns * $pin_pitch + 0.3}]
    }
    return $y
}
proc gate_y {r slot} { expr {$::y_tap($r) - 0.6 - $slot * $::pin_pitch} }
proc drain_y {r slot} { expr {$::y_drain($r) + 0.2 + $slot * $::pin_pitch} }

# TRACKS
# Left-edge packing of each channel; a track reaches its pins and its net's spine. Supply
# tracks take two tracks' room.
proc interval {net pins} {
    set xs {}
    foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
    if {[info exists ::spine($net)]} { lappend xs [lindex $::spine($net) 0] }
    list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
}
proc clash {slots s x1 x2} {
    foreach other [lindex $slots $s] {
        if {$x1 < [lindex $other 2] + 0.5 && [lindex $other 1] < $x2 + 0.5} { return 1 }
    }
    return 0
}
proc pack {items} {
    set slots {}
    set result {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x1 x2
        set wide [expr {$net in {VDD VSS}}]
        for {set s 0} {[clash $slots $s $x1 $x2] || ($wide && [clash $slots [expr {$s + 1}] $x1 $x2])} {incr s} {}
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
proc plan_channel {pins} {
    set items {}
    foreach net [nets_of $pins] { lappend items [interval $net $pins] }
    pack $items
}

# SPINES
# A net met in more than one channel, or a port, gets a metal4 spine; ports run theirs to
# the top edge. Spines sit near the mean of their pins, 1 um apart where their rows overlap.
set ports {VDD VSS vbp vtail vfine vcas band band_n code0 code1 code2 code3 code4 code5
    code0_b code1_b code2_b code3_b code4_b code5_b}
for {set r 0} {$r < $nrow} {incr r} {
    set row_of(g$r) $r
    set row_of(d$r) $r
    foreach net [nets_of $gates($r)] { lappend span($net) g$r }
    foreach net [nets_of $strips($r)] { lappend span($net) d$r }
}
proc mean_x {net} {
    set sum 0.0
    set n 0
    foreach r [array names ::strips] {
        foreach pin [concat $::strips($r) $::gates($r)] {
            if {[lindex $pin 0] eq $net} { set sum [expr {$sum + [lindex $pin 1]}]; incr n }
        }
    }
    expr {$sum / $n}
}
array set spine {VSS {1.0 2.0} VDD {3.8 2.0}}
# The fine line's spine keeps 4 um from every other spine. Beside code0's at 1.5 um, the four
# cells' spines coupled 28.7 fF into the fine line, whose diode recovers slowly from a falling
# kick, so each code step to an even code read the ring 1 to 2 MHz slow 10 ns later (the note on
# the fine line's kick).
set fine_room 4.0
set top_row [expr {$nrow - 1}]
foreach net {VSS VDD vbp band} { set spine_rows($net) [list 0 $top_row] }
foreach net [lsort [array names span]] {
    if {[info exists spine($net)] || ([llength $span($net)] < 2 && $net ni $ports)} continue
    set rs {}
    foreach c $span($net) { lappend rs $row_of($c) }
    set lo [tcl::mathfunc::min {*}$rs]
    set hi [expr {$net in $ports ? $top_row : [tcl::mathfunc::max {*}$rs]}]
    set start [expr {round([mean_x $net] * 2) / 2.0}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.5}]
        if {$x < 6.0 || $x > $W - 1.5} continue
        set free 1
        foreach other [array names spine] {
            lassign $spine($other) xo wo
            lassign $spine_rows($other) lo2 hi2
            set room [expr {"vfine" in [list $net $other] ? $::fine_room : 0.5}]
            if {$lo <= $hi2 && $lo2 <= $hi && abs($x - $xo) < ($wo + 0.5) / 2 + $room} { set free 0; break }
        }
        if {$free} break
    }
    set spine($net) [list $x 0.5]
    set spine_rows($net) [list $lo $hi]
}

# CHANNEL PLANS
set counts {}
for {set r 0} {$r < $nrow} {incr r} {
    set gate_plan($r) [plan_channel $gates($r)]
    set drain_plan($r) [plan_channel $strips($r)]
    lappend counts $r [lindex $gate_plan($r) 1] [lindex $drain_plan($r) 1]
}
set H [expr {ceil([plan_heights $counts] + 0.5)}]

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
    lassign [lindex $placed_units($r) end] x_last unit_last
    set row_end [expr {$x_last + [unit_span $unit_last] + 0.2}]
    set drain_slots [lindex $drain_plan($r) 0]
    set gate_slots [lindex $gate_plan($r) 0]

    # tap strip and its supply
    set ty $y_tap($r)
    rect psubdiff 0.3 $ty $row_end [expr {$ty + 0.41}]
    rect locali 0.4 [expr {$ty + 0.12}] [expr {$row_end - 0.1}] [expr {$ty + 0.29}]
    rect psubdiffcont 0.5 [expr {$ty + 0.12}] [expr {$row_end - 0.2}] [expr {$ty + 0.29}]
    stack 1.0 [expr {$ty + 0.205}] li m4

    # tracks
    draw_tracks $gate_plan($r) metal2 [list gate_y $r]
    draw_tracks $drain_plan($r) metal3 [list drain_y $r]

    # devices
    foreach entry $placed_units($r) {
        lassign $entry x unit
        lassign $unit kind source drain gate
        lassign [geometry $kind] device w l nf pitch width alternate link
        set yd $y_diff($r)
        box values [grid $x] [grid [expr {$yd - 0.44}]] [grid $x] [grid [expr {$yd - 0.44}]]
        magic::gencell sky130::sky130_fd_pr__$device d$n w $w l $l nf $nf m 1 guard 0 topc 0
        incr n

        # source and drain strips taken to their tracks
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + 0.145 + $i * $pitch}]
            set yt [drain_y $r [dict get $drain_slots [lindex $nets $i]]]
            set yv [expr {max($yd + $w / 2.0, $yd + $w - 0.2)}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$yv + 0.2}]
            rect metal2 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$yt + 0.2}]
            rect metal2 [expr {$xs - 0.14}] [expr {$yt - 0.2}] [expr {$xs + 0.14}] [expr {$yt + 0.2}]
            cut via1 $xs $yv 0.26
            cut via2 $xs $yt 0.28
        }

        # gate contacts joined, then dropped to the gate channel
        set yp [expr {$yd - 0.275}]
        set yq [expr {$yd + $w + 0.275}]
        set xr [expr {$x + $width}]
        set f0 [expr {$x + 0.145 + $pitch / 2.0}]
        if {$alternate} {
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yp + 0.115}]
            rect metal1 [expr {$f0 + $pitch - 0.145}] [expr {$yq - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
            rect metal1 [expr {$xr + 0.15}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
        } elseif {$nf == 2} {
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$f0 + $pitch + 0.145}] [expr {$yp + 0.115}]
        }
        set xd [lindex [lsearch -inline -index 1 -real $gates($r) [expr {$alternate ? $f0 : $x + $width / 2.0}]] 1]
        set yt [gate_y $r [dict get $gate_slots $gate]]
        rect metal1 [expr {$xd - 0.13}] [expr {$yt - 0.19}] [expr {$xd + 0.13}] $yp
        cut via1 $xd $yt 0.26
    }
}

# CORE DRAWING
foreach item $p_items { dict set core_kind [lindex $item 0] [lindex $item 1] }
foreach group $n_groups { foreach item [lindex $group 1] { dict set core_kind [lindex $item 0] [lindex $item 1] } }
dict set core_kind end_nl end_n
dict set core_kind end_nr end_n
proc device_of {name} {
    set kind [dict get $::core_kind $name]
    concat [list [dict get $::core_x $name]] [geometry $kind]
}
proc strip_x {name i} {
    lassign [device_of $name] x device w l nf pitch
    expr {$x + 0.145 + $i * $pitch}
}
# A device with its gate contact on top only is generated lower by the missing bottom
# contact's room, so it is placed higher by the same amount.
proc place {name yd topc botc {cover {}}} {
    lassign [device_of $name] x device w l nf
    set pfet [string match pfet* $device]
    set lift [expr {$topc && !$botc ? ($pfet ? 0.19 : 0.31) : 0.0}]
    set x0 [grid [expr {$x - ($pfet ? 0.18 : 0)}]]
    set y0 [grid [expr {$yd - ($pfet ? 0.5 : 0.44) + $lift}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$device c$name w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc {*}$cover
}
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    cut via1 $x $y 0.26
}
proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.2}]
}
proc hstrap {layer y height x1 x2} {
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x1 - 0.13}] [expr {$y - $h}] [expr {$x2 + 0.13}] [expr {$y + $h}]
}

# Gate contacts of a multi-finger device alternate between bottom (even fingers) and top
# (odd fingers); both bars meet in a link on one side.
proc gate_loop {name yd side} {
    lassign [device_of $name] x device w l nf pitch width
    set offset [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    set yp [expr {$yd - $offset}]
    set yq [expr {$yd + $w + $offset}]
    set f0 [expr {$x + 0.145 + $pitch / 2.0}]
    set xr [expr {$x + $width}]
    if {$side eq "right"} {
        rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yp + 0.115}]
        rect metal1 [expr {$f0 + $pitch - 0.145}] [expr {$yq - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
        rect metal1 [expr {$xr + 0.15}] [expr {$yp - 0.115}] [expr {$xr + 0.45}] [expr {$yq + 0.115}]
        set xl [expr {$xr + 0.3}]
    } else {
        set last [expr {$f0 + ($nf - 1) * $pitch}]
        rect metal1 [expr {$x - 0.45}] [expr {$yp - 0.115}] [expr {$last - $pitch + 0.145}] [expr {$yp + 0.115}]
        rect metal1 [expr {$x - 0.45}] [expr {$yq - 0.115}] [expr {$last + 0.145}] [expr {$yq + 0.115}]
        rect metal1 [expr {$x - 0.45}] [expr {$yp - 0.115}] [expr {$x - 0.15}] [expr {$yq + 0.115}]
        set xl [expr {$x - 0.3}]
    }
    list $xl $yp $yq
}

# Single-finger gate taken sideways to a via on one side
proc gate_side {name yd contact side} {
    lassign [device_of $name] x device w l nf pitch width
    set offset [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    set yg [expr {$contact eq "top" ? $yd + $w + $offset : $yd - $offset}]
    set xc [expr {$x + $width / 2.0}]
    set xl [expr {$side eq "right" ? $x + $width + 0.3 : $x - 0.3}]
    rect metal1 [expr {min($xc, $xl) - 0.145}] [expr {$yg - 0.115}] [expr {max($xc, $xl) + 0.145}] [expr {$yg + 0.115}]
    rect metal1 [expr {$xl - 0.15}] [expr {$yg - 0.2}] [expr {$xl + 0.15}] [expr {$yg + 0.2}]
    cut via1 $xl $yg 0.26
    list $xl $yg
}

# RING TRACKS
# An nfet riser climbs to its net's track and a pfet riser drops to its own, so two risers of
# different nets closer than 0.6 um must not overlap in height.
set risers {}
proc free {side x net} {
    set t [lsearch $::tracks $net]
    foreach other $::risers {
        lassign $other side2 x2 net2
        set t2 [lsearch $::tracks $net2]
        if {abs($x - $x2) >= 0.6 || abs($x - $x2) < 0.01 && $net eq $net2} continue
        if {$net eq $net2} { if {abs($x - $x2) < 0.42} { return 0 } else continue }
        if {$side eq $side2} { if {abs($x - $x2) < 0.42} { return 0 } else continue }
        set reach_n [expr {$side eq "n" ? $t : $t2}]
        set reach_p [expr {$side eq "n" ? $t2 : $t}]
        if {$reach_p <= $reach_n} { return 0 }
    }
    return 1
}
proc riser {side x y net} {
    if {![free $side $x $net]} { error "the $net riser at [format %.3f $x] meets another: [lsort -real -index 1 $::risers]" }
    lappend ::risers [list $side $x $net]
    set yt $::level($net)
    wire2 $x $y $yt
    rect metal2 [expr {$x - 0.14}] [expr {$yt - 0.2}] [expr {$x + 0.14}] [expr {$yt + 0.2}]
    cut via2 $x $yt 0.28
    lappend ::reach($net) $x
}
proc strap_riser {side name strips y net} {
    foreach i $strips {
        set x [strip_x $name $i]
        if {[free $side $x $net]} { riser $side $x $y $net; return }
    }
    error "no free riser for $name among [lmap i $strips {format %.3f [strip_x $name $i]}], risers [lsort -real -index 1 $::risers]"
}

# TAPS
set right_end [expr {[strip_x end_pr 1] + 0.5}]
set ty $level(ptap)
rect psubdiff 0.3 $ty $right_end [expr {$ty + 0.41}]
rect locali 0.4 [expr {$ty + 0.12}] [expr {$right_end - 0.1}] [expr {$ty + 0.29}]
rect psubdiffcont 0.5 [expr {$ty + 0.12}] [expr {$right_end - 0.2}] [expr {$ty + 0.29}]
stack 1.0 [expr {$ty + 0.205}] li m4
set ty $level(ntap)
rect nwell 3.0 [expr {$level(pdiff) - 0.55}] [expr {$right_end + 0.3}] [expr {$ty + 0.66}]
rect nsubdiff 3.3 $ty $right_end [expr {$ty + 0.41}]
rect locali 3.4 [expr {$ty + 0.12}] [expr {$right_end - 0.1}] [expr {$ty + 0.29}]
rect nsubdiffcont 3.5 [expr {$ty + 0.12}] [expr {$right_end - 0.2}] [expr {$ty + 0.29}]

# NFET ROW
set yd $level(ndiff)
foreach name {end_nl end_nr} {
    place $name $yd 1 0
    lassign [device_of $name] x
    rect metal1 [expr {$x + 0.015}] [expr {$yd + 1.0}] [expr {$x + 0.715}] [expr {$yd + 2.39}]
    foreach i {0 1} {
        set xs [strip_x $name $i]
        rect metal1 [expr {$xs - 0.13}] [expr {$level(ptap) + 0.05}] [expr {$xs + 0.13}] [expr {$yd + 0.4}]
        cut mcon $xs [expr {$level(ptap) + 0.205}] 0.17
    }
}
set inputs {}
foreach {name tail drain gate side} {
    A tail1 midn inp right  B tail1 midp inn right  C tail2 outn midp left  D tail2 outp midn left
} {
    place $name $yd 1 1 {viasrc -30 viadrn 30}
    lassign [gate_loop $name $yd $side] xl yp yq
    foreach i {0 2 4 6} {
        set xs [strip_x $name $i]
        pad1 $xs [expr {$yd + 1.0}]
        wire2 $xs [expr {$yd + 1.0}] $level($tail)
        lappend strap_x($tail) $xs
    }
    foreach i {1 3 5} {
        set xs [strip_x $name $i]
        pad1 $xs [expr {$yd + 1.8}]
        wire2 $xs [expr {$yd + 1.8}] $n_strap
    }
    hstrap metal2 $n_strap 0.4 [strip_x $name 1] [strip_x $name 5]
    if {$gate in {inp inn}} {
        rect metal1 [expr {$xl - 0.15}] [expr {$level($gate) - 0.2}] [expr {$xl + 0.15}] $yp
        cut via1 $xl $level($gate) 0.26
        lappend inputs $gate $xl
    } else {
        rect metal1 [expr {$xl - 0.15}] [expr {$yq - 0.2}] [expr {$xl + 0.15}] [expr {$yq + 0.2}]
        cut via1 $xl $yq 0.26
        riser n $xl $yq $gate
    }
}
foreach {name drain gate side inner} {LN midn outp left 0 LP midp outn right 1} {
    place $name $yd 1 0
    set xs [strip_x $name $inner]
    pad1 $xs [expr {$yd + 2.7}]
    riser n $xs [expr {$yd + 2.7}] $drain
    set xs [strip_x $name [expr {1 - $inner}]]
    pad1 $xs [expr {$yd + 0.2}]
    wire2 $xs [expr {$yd + 0.2}] $level(latch)
    lappend strap_x(latch) $xs
    lassign [gate_side $name $yd top $side] xg yg
    riser n $xg $yg $gate
}

# PFET ROW
set yd $level(pdiff)
set vdd_x {}
foreach name {end_pl end_pr} {
    place $name $yd 1 0
    lassign [device_of $name] x
    rect metal1 [expr {$x + 0.015}] [expr {$yd + 1.0}] [expr {$x + 0.715}] [expr {$yd + 2.435}]
    foreach i {0 1} {
        set xs [strip_x $name $i]
        pad1 $xs [expr {$yd + 1.8}]
        lappend vdd_x $xs [expr {$yd + 1.8}]
    }
}
foreach {name drain gate} {X1 midp midn X2 midn midp X3 outp outn X4 outn outp} {
    place $name $yd 0 1
    set xs [strip_x $name 1]
    pad1 $xs [expr {$yd + 0.8}]
    lappend vdd_x $xs [expr {$yd + 0.8}]
    lassign [gate_side $name $yd bottom right] xg yg
    riser p $xg $yg $gate
    set xs [strip_x $name 0]
    pad1 $xs [expr {$yd + 0.2}]
    riser p $xs [expr {$yd + 0.2}] $drain
}
foreach {name drain} {P midn Q midp R outn S outp} {
    place $name $yd 1 1 {viasrc 30 viadrn -30}
    lassign [gate_loop $name $yd right] xl yp yq
    foreach i {0 2 4 6 8} {
        set xs [strip_x $name $i]
        pad1 $xs [expr {$yd + 1.8}]
        lappend vdd_x $xs [expr {$yd + 1.8}]
    }
    foreach i {1 3 5 7} {
        set xs [strip_x $name $i]
        pad1 $xs [expr {$yd + 1.0}]
        wire2 $xs [expr {$yd + 1.0}] $p_strap
    }
    hstrap metal2 $p_strap 0.4 [strip_x $name 1] [strip_x $name 7]
}
set y_vbp [expr {$yd + 2.32}]
rect metal1 [expr {[strip_x P 1] + 0.095}] [expr {$y_vbp - 0.115}] [expr {[strip_x S 8] + 0.6}] [expr {$y_vbp + 0.115}]
rect metal1 [expr {$x_vbp - 0.13}] [expr {$y_vbp - 0.115}] [expr {$x_vbp + 0.13}] [expr {$y_vbp + 0.3}]
stack $x_vbp [expr {$y_vbp + 0.1}] m1 m4
lappend spine_y(vbp) [expr {$y_vbp + 0.1}]

# The pfet risers go first, then every pair and load picks the first drain strip in its list
# that is clear of them. The first inverter's devices rise from their right-hand strips, which
# keeps midp and midn short.
foreach {name side y net order} [list \
    P p $p_strap midn {7 5 3 1}  Q p $p_strap midp {7 5 3 1}  R p $p_strap outn {3 5 1 7}  S p $p_strap outp {3 5 1 7} \
    A n $n_strap midn {5 3 1}  B n $n_strap midp {5 3 1}  C n $n_strap outn {3 1 5}  D n $n_strap outp {3 1 5}] {
    strap_riser $side $name $order $y $net
}

# keeper: VDD, latch, band
place keep $yd 1 0
foreach i {0 1} { pad1 [strip_x keep $i] [expr {$yd + 0.21}] }
lappend vdd_x [strip_x keep 0] [expr {$yd + 0.21}]
set xs [strip_x keep 1]
wire2 $xs [expr {$yd + 0.21}] $p_strap
set x_latch [lindex $spine(latch) 0]
hstrap metal2 $p_strap 0.4 [expr {$x_latch - 0.07}] $xs
stack $x_latch $p_strap m2 m4
lappend spine_y(latch) $p_strap
set xg [lindex $spine(band) 0]
set yg [expr {$yd + 0.42 + 0.32}]
rect metal1 [expr {$xg - 0.13}] [expr {$yg - 0.2}] [expr {$xg + 0.13}] [expr {$yg + 0.2}]
stack $xg $yg m1 m4
lappend spine_y(band) $yg

# VDD strap over the load sources, joined to the n-tap along its length
set y1 [expr {$level(vdd) - 0.5}]
set x2 [tcl::mathfunc::max {*}[dict keys $vdd_x]]
rect metal2 2.8 $y1 [expr {$x2 + 0.13}] [expr {$level(ntap) + 0.4}]
dict for {xs ys} $vdd_x { wire2 $xs $ys $y1 }
for {set x [expr {$core_left + 2.0}]} {$x < $right_end - 0.5} {set x [expr {$x + 3.0}]} {
    cut mcon $x [expr {$level(ntap) + 0.205}] 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$level(ntap) + 0.005}] [expr {$x + 0.13}] [expr {$level(ntap) + 0.405}]
    cut via1 $x [expr {$level(ntap) + 0.205}] 0.26
}
# the strap carries the core's whole current into the spine, so the vias are arrays
set ym $level(vdd)
foreach pad {metal2 metal3} { rect $pad 3.15 [expr {$ym - 0.65}] 4.45 [expr {$ym + 0.65}] }
rect via2 3.25 [expr {$ym - 0.55}] 4.35 [expr {$ym + 0.55}]
rect via3 3.25 [expr {$ym - 0.55}] 4.35 [expr {$ym + 0.55}]
lappend spine_y(VDD) $ym

# TAIL AND INPUT STRAPS
foreach net {tail1 latch tail2} {
    set xs [lindex $spine($net) 0]
    hstrap metal2 $level($net) 0.6 $xs [tcl::mathfunc::max {*}$strap_x($net)]
    foreach pad {metal2 metal3} { rect $pad [expr {$xs - 0.3}] [expr {$level($net) - 0.3}] [expr {$xs + 0.3}] [expr {$level($net) + 0.3}] }
    cut via2 $xs $level($net) 0.28
    cut via3 $xs $level($net) 0.32
    lappend spine_y($net) $level($net)
}
set x_pin(outp) [expr {$W - $level(outp)}]
set x_pin(outn) [expr {$W - $level(outn)}]
foreach {net xl} $inputs {
    set xp $x_pin([expr {$net eq "inp" ? "outp" : "outn"}])
    hstrap metal2 $level($net) 0.4 [expr {min($xl, $xp)}] [expr {max($xl, $xp)}]
    rect metal3 [expr {$xp - 0.2}] 0 [expr {$xp + 0.2}] [expr {$level($net) + 0.2}]
    cut metal2 $xp $level($net) 0.4
    stack $xp $level($net) m2 m3
    set x_input($net) $xp
}
foreach net $tracks {
    set x2 [expr {$net in {outp outn} ? $W : [tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] [expr {$level($net) - 0.17}] $x2 [expr {$level($net) + 0.17}]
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

# Pin list of the 78 x 179 um cell, as this script prints it (offsets of pin centres in um):
#   outp     right edge    metal3  10.91 from the bottom edge
#   outn     right edge    metal3   9.11 from the bottom edge
#   inp      bottom edge   metal3  10.91 from the right edge
#   inn      bottom edge   metal3   9.11 from the right edge
#   VSS      top edge      metal4   1.0 from the left edge, 2 um wide
#   VDD      top edge      metal4   3.8, 2 um wide
#   vfine 7.0, code0 9.0, code0_b 10.5, code1 11.5, code1_b 13.0, code2 14.0, code2_b 15.5,
#   code3 16.5, code3_b 18.0, code4 20.5, code4_b 22.0, code5 28.0, code5_b 29.5, vtail 41.5,
#   band 44.71, vbp 50.415, band_n 51.5, vcas 65.0: top edge, metal4, 0.5 um wide
# Ring pins sit at equal offsets from the bottom-right corner, so that the four mirrored
# copies take equal stage-to-stage wires.
foreach net {outp outn} {
    set y $level($net)
    pin $net metal3 [expr {$W - 0.4}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]
    puts "pin $net right metal3 [format %.3f $y] from the bottom"
}
foreach net {inp inn} {
    set x $x_input($net)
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
