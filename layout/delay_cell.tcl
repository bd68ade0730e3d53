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
# repeated kinds and merged by LVS (nf 4 and 8 as two-finger units, W=4 and W=8 switches as
# W=2 units).
array set kinds {
    in    {nfet_01v8_lvt 2 0.15 2}
    latch {nfet_01v8_lvt 3 0.15 1}
    load  {pfet_01v8 2 0.15 2}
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
# Each row is {well units}; a unit is {kind source drain gate}. Two-finger units put the
# source on both sides. Rows are listed from the bottom edge up.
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
        lappend rows [list p $units]
    }
    return $rows
}

set A {in tail1 midn inp}
set B {in tail1 midp inn}
set C {in tail2 outn midp}
set D {in tail2 outp midn}
set P {load VDD midn vbp}
set Q {load VDD midp vbp}
set R {load VDD outn vbp}
set S {load VDD outp vbp}
set rows [list \
    [list p [concat [list $dummy_in] [pair ABBAAB $A $B] [list $dummy_in {latch latch midn outp} \
        {latch latch midp outn} $dummy_in] [pair ABBAAB $C $D] [list $dummy_in]]] \
    [list n [concat [list $dummy_load] [pair ABBAABBA $P $Q] [list $dummy_load {cross VDD midp midn} \
        {cross VDD midn midp} {cross VDD outp outn} {cross VDD outn outp} $dummy_load] \
        [pair ABBAABBA $R $S] [list $dummy_load {keep VDD latch band}]]] \
    [list p [list $dummy_cas {cas sum1 tail1 vcas} {cas sum1 tail1 vcas} {cas sum1 share vcas} \
        {cas sum1 tail1 vcas} $dummy_cas {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} \
        {cas sum2 tail2 vcas} {cas sum2 tail2 vcas} $dummy_cas]] \
    [list p [concat [list {fine VSS sum2 vfine}] [switches 2]]]]
set rows [concat $rows [tail_rows 2]]
lappend rows [list p [concat [list {fine VSS sum1 vfine} {sw2 share tail1 band_n} {sw2 share latch band}] \
    [switches 1]]]
set rows [concat $rows [tail_rows 1]]

# PLACEMENT IN X
# The supply spines hold the left edge (VSS 0 to 2 um, VDD 2.8 to 4.8 um) and every row
# starts at 6 um. Strips and gate drops are recorded as pins for the channels.
set gap 0.55
set right 0
set nrow [llength $rows]
for {set r 0} {$r < $nrow} {incr r} {
    set x 6.0
    set units {}
    set strips($r) {}
    set gates($r) {}
    set wmax($r) 0
    foreach unit [lindex $rows $r 1] {
        lassign $unit kind source drain gate
        lassign [geometry $kind] device w l nf pitch width alternate link
        lappend units [list $x $unit]
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips($r) [list [lindex $nets $i] [expr {$x + 0.145 + $i * $pitch}]]
        }
        set drop [expr {$alternate ? $x + 0.145 + $pitch / 2.0 : $x + $width / 2.0}]
        lappend gates($r) [list $gate $drop]
        set wmax($r) [expr {max($wmax($r), $w)}]
        set x [expr {$x + $width + $link + $gap}]
    }
    set placed_units($r) $units
    set right [expr {max($right, $x)}]
}
set W [expr {ceil($right + 1.0)}]

# VERTICAL PLAN
# Every row stacks a gate channel (metal2 tracks, gates dropped on metal1), a tap strip, the
# devices and a drain channel (metal3 tracks, strips raised on metal2). Tracks sit 0.9 um
# apart. The bottom row's gate channel has one track a net so that the pins below can be
# placed before the spines; inp and inn take its lowest tracks, outn and outp the two
# lowest of its drain channel, and these four run to the right edge.
proc nets_of {pins} {
    set nets {}
    foreach pin $pins { if {[lsearch $nets [lindex $pin 0]] < 0} { lappend nets [lindex $pin 0] } }
    return $nets
}
set ports {VDD VSS vbp vtail vfine vcas band band_n code0 code1 code2 code3 code4 code5
    code0_b code1_b code2_b code3_b code4_b code5_b}
set top_rows [expr {$nrow - 1}]
foreach net [concat [nets_of [concat {*}[array get strips]]] [nets_of [concat {*}[array get gates]]]] {
    set span($net) {}
}
for {set r 0} {$r < $nrow} {incr r} {
    foreach net [nets_of $strips($r)] { lappend span($net) "s$r" }
    foreach net [nets_of $gates($r)] { lappend span($net) "g$r" }
}

set pin_pitch 0.9
proc row_heights {r ng ns} {
    global y_gate y_tap y_diff y_drain y_next wmax pin_pitch
    set y_gate($r) $y_next
    set y_tap($r) [expr {$y_next + $ng * $pin_pitch + 0.15}]
    set y_diff($r) [expr {$y_tap($r) + 0.41 + 0.65}]
    set y_drain($r) [expr {$y_diff($r) + $wmax($r) + 0.6}]
    set y_next [expr {$y_drain($r) + $ns * $pin_pitch + 0.3}]
}
proc gate_y {r slot} { expr {$::y_tap($r) - 0.15 - 0.45 - $slot * $::pin_pitch} }
proc drain_y {r slot} { expr {$::y_drain($r) + 0.45 + $slot * $::pin_pitch} }

set bottom_gates [nets_of $gates(0)]
set bottom_gates [concat [lsearch -all -inline -not -regexp $bottom_gates {^inp$|^inn$}] inn inp]
set y_next 0.5
row_heights 0 [llength $bottom_gates] 0
set x_pin(outn) [expr {$W - [drain_y 0 0]}]
set x_pin(outp) [expr {$W - [drain_y 0 1]}]
set x_inn $x_pin(outn)
set x_inp $x_pin(outp)

# SPINES
# A net met in more than one channel, or a port, gets a metal4 spine; ports run theirs to
# the top edge. Spines sit near the mean of their pins, 1 um apart where their rows overlap,
# and clear of the inp and inn pins under the bottom row.
set top_row [expr {$nrow - 1}]
proc row_range {net} {
    set rs {}
    foreach c $::span($net) { lappend rs [string range $c 1 end] }
    set hi [tcl::mathfunc::max {*}$rs]
    if {$net in $::ports} { set hi $::top_row }
    list [tcl::mathfunc::min {*}$rs] $hi
}
proc mean_x {net} {
    set sum 0.0; set n 0
    foreach r [array names ::strips] {
        foreach pin [concat $::strips($r) $::gates($r)] {
            if {[lindex $pin 0] eq $net} { set sum [expr {$sum + [lindex $pin 1]}]; incr n }
        }
    }
    expr {$sum / $n}
}
array set spine {VSS {1.0 2.0} VDD {3.8 2.0}}
set spine_rows(VSS) [list 0 $top_row]
set spine_rows(VDD) [list 0 $top_row]
set order {midp midn outp outn}
foreach net [lsort [array names span]] {
    if {$net ni $order && $net ni {VDD VSS inp inn}} { lappend order $net }
}
foreach net $order {
    if {[llength $span($net)] < 2 && $net ni $ports} continue
    lassign [row_range $net] lo hi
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

# TRACKS
# Left-edge packing of each channel; a track reaches its pins and its net's spine.
proc interval {net pins extra} {
    set xs $extra
    foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
    if {[info exists ::spine($net)]} { lappend xs [lindex $::spine($net) 0] }
    list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
}
proc pack {items reserved} {
    set slots $reserved
    set result {}
    foreach item $reserved { lappend result [lindex $item 0 0] 0 }
    set i 0
    foreach item $reserved { dict set result [lindex $item 0 0] $i; incr i }
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x1 x2
        for {set s 0} {1} {incr s} {
            if {$s >= [llength $slots]} { lappend slots {} }
            set clash 0
            foreach other [lindex $slots $s] {
                if {$x1 < [lindex $other 2] + 0.5 && [lindex $other 1] < $x2 + 0.5} { set clash 1 }
            }
            if {!$clash} break
        }
        lset slots $s [concat [lindex $slots $s] [list $item]]
        dict set result $net $s
    }
    list $result [llength $slots] $slots
}
set y_next 0.5
for {set r 0} {$r < $nrow} {incr r} {
    set items {}
    if {$r == 0} {
        set slots {}
        foreach net $bottom_gates {
            set extra [expr {$net eq "inp" ? $x_inp : ($net eq "inn" ? $x_inn : {})}]
            lappend slots [list [interval $net $gates(0) $extra]]
        }
        set gate_plan(0) [pack {} $slots]
        set reserved [list [list [interval outn $strips(0) $W]] [list [interval outp $strips(0) $W]]]
    } else {
        foreach net [nets_of $gates($r)] { lappend items [interval $net $gates($r) {}] }
        set gate_plan($r) [pack $items {}]
        set reserved {}
    }
    set items {}
    foreach net [nets_of $strips($r)] {
        if {$r == 0 && $net in {outp outn}} continue
        lappend items [interval $net $strips($r) {}]
    }
    set drain_plan($r) [pack $items $reserved]
    row_heights $r [lindex $gate_plan($r) 1] [lindex $drain_plan($r) 1]
}
set H [expr {ceil($y_next + 0.5)}]

# DEVICES, TAPS AND HOOK-UP
set supply_width 0.6
proc track_width {net} { expr {$net in {VDD VSS} ? $::supply_width : 0.4} }
proc stack {x y from to} {
    set sizes {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads {li locali m1 metal1 m2 metal2 m3 metal3}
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
set n 0
for {set r 0} {$r < $nrow} {incr r} {
    set well [lindex $rows $r 0]
        set row_end [expr {[lindex [geometry [lindex $placed_units($r) end 1 0]] 5] + [lindex $placed_units($r) end 0] + 0.7}]

    # tap strip and its supply
    set ty $y_tap($r)
    if {$well eq "p"} {
        rect psubdiff 0.3 $ty $row_end [expr {$ty + 0.41}]
        rect locali 0.4 [expr {$ty + 0.12}] [expr {$row_end - 0.1}] [expr {$ty + 0.29}]
        rect psubdiffcont 0.5 [expr {$ty + 0.12}] [expr {$row_end - 0.2}] [expr {$ty + 0.29}]
        stack 1.0 [expr {$ty + 0.205}] li m4
    } else {
        rect nwell 3.0 [expr {$ty - 0.25}] [expr {$row_end + 0.3}] [expr {$y_diff($r) + $wmax($r) + 0.55}]
        rect nsubdiff 3.3 $ty $row_end [expr {$ty + 0.41}]
        rect locali 3.4 [expr {$ty + 0.12}] [expr {$row_end - 0.1}] [expr {$ty + 0.29}]
        rect nsubdiffcont 3.5 [expr {$ty + 0.12}] [expr {$row_end - 0.2}] [expr {$ty + 0.29}]
        stack 3.8 [expr {$ty + 0.205}] li m4
    }

    # tracks
    set gate_slots [lindex $gate_plan($r) 0]
    set drain_slots [lindex $drain_plan($r) 0]
    foreach slot [lindex $gate_plan($r) 2] s [lsort -integer [dict values $gate_slots]] {
        foreach item $slot {
            lassign $item net x1 x2
            set y [gate_y $r [dict get $gate_slots $net]]
            set h [expr {[track_width $net] / 2}]
            rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
            if {[info exists spine($net)]} {
                set xs [lindex $spine($net) 0]
                stack $xs $y m2 m4
                lappend spine_y($net) $y
            }
        }
    }
    foreach slot [lindex $drain_plan($r) 2] {
        foreach item $slot {
            lassign $item net x1 x2
            set y [drain_y $r [dict get $drain_slots $net]]
            set h [expr {[track_width $net] / 2}]
            rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
            if {[info exists spine($net)]} {
                stack [lindex $spine($net) 0] $y m3 m4
                lappend spine_y($net) $y
            }
            if {$r == 0 && $net in {outp outn}} { set y_pin($net) $y }
        }
    }
    if {$r == 0} {
        foreach net {inp inn} { set y_pin($net) [gate_y 0 [dict get $gate_slots $net]] }
    }

    # devices
    foreach entry $placed_units($r) {
        lassign $entry x unit
        lassign $unit kind source drain gate
        lassign [geometry $kind] device w l nf pitch width alternate link
        set pfet [string match pfet* $device]
        set yd $y_diff($r)
        set x0 [grid [expr {$x - ($pfet ? 0.18 : 0)}]]
        set y0 [grid [expr {$yd - ($pfet ? 0.5 : 0.44)}]]
        box values $x0 $y0 $x0 $y0
        magic::gencell sky130::sky130_fd_pr__$device d$n w $w l $l nf $nf m 1 guard 0 topc 0
        incr n

        # source and drain strips raised to their tracks
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x + 0.145 + $i * $pitch}]
            set net [lindex $nets $i]
            set yt [drain_y $r [dict get $drain_slots $net]]
            set yv [expr {$yd + $w / 2.0}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$yv + 0.2}]
            rect metal2 [expr {$xs - 0.13}] [expr {$yv - 0.2}] [expr {$xs + 0.13}] [expr {$yt + 0.2}]
            rect metal2 [expr {$xs - 0.14}] [expr {$yt - 0.2}] [expr {$xs + 0.14}] [expr {$yt + 0.2}]
            cut via1 $xs $yv 0.26
            cut via2 $xs $yt 0.28
        }

        # gate contacts joined and dropped to the track
        set offset [expr {$pfet ? 0.32 : 0.275}]
        set yp [expr {$yd - $offset}]
        set f0 [expr {$x + 0.145 + $pitch / 2.0}]
        if {$alternate} {
            set xr [expr {$x + $width}]
            set yq [expr {$yd + $w + $offset}]
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$xr + 0.35}] [expr {$yp + 0.115}]
            rect metal1 [expr {$f0 + $pitch - 0.145}] [expr {$yq - 0.115}] [expr {$xr + 0.35}] [expr {$yq + 0.115}]
            rect metal1 [expr {$xr + 0.15}] [expr {$yp - 0.115}] [expr {$xr + 0.35}] [expr {$yq + 0.115}]
            set xd $f0
        } elseif {$nf == 2} {
            rect metal1 [expr {$f0 - 0.145}] [expr {$yp - 0.115}] [expr {$f0 + $pitch + 0.145}] [expr {$yp + 0.115}]
            set xd [expr {$x + $width / 2.0}]
        } else {
            set xd [expr {$x + $width / 2.0}]
        }
        set yt [gate_y $r [dict get $gate_slots $gate]]
        rect metal1 [expr {$xd - 0.13}] [expr {$yt - 0.19}] [expr {$xd + 0.13}] $yp
        cut via1 $xd $yt 0.26
    }
}

# SPINES AND PINS
foreach net [array names spine] {
    lassign $spine($net) x w
    set ys $spine_y($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {$net in $ports ? $H : [tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in {VDD VSS}} { set y1 0.5 }
    rect metal4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Pin list (edge, layer, offset of the pin's centre in um):
#   inp, inn     bottom edge, metal3, from the right edge as printed below
#   outp, outn   right edge, metal3, from the bottom edge, equal to inp and inn
#   every other  top edge, metal4, from the left edge as printed below
foreach net {inp inn} {
    set x [expr {$net eq "inp" ? $x_inp : $x_inn}]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y_pin($net) + 0.2}]
    stack $x $y_pin($net) m2 m3
    pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    puts "pin $net bottom metal3 [format %.3f [expr {$W - $x}]] from the right"
}
foreach net {outp outn} {
    pin $net metal3 [expr {$W - 0.4}] [expr {$y_pin($net) - 0.2}] $W [expr {$y_pin($net) + 0.2}]
    puts "pin $net right metal3 [format %.3f $y_pin($net)] from the bottom"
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
drc listall why
cellname delete (UNNAMED)
writeall force
gds write delay_cell.gds
quit -noprompt
