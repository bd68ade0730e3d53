set out [file normalize build/layout]
cd $out
file delete -force ring_core.mag
drc off
snap internal
units microns

# cell outline and pins, in the cell's own um
# The cell is read from its GDS, which holds its devices exactly.
gds read delay_cell.gds
load delay_cell
select top cell
set cell_box [box values]
foreach port {inp inn outp outn VDD VSS vbp vtail vfine vcas band band_n code0 code1 code2 code3 code4 code5
        code0_b code1_b code2_b code3_b code4_b code5_b} {
    findlabel $port
    lassign [box values] x0 y0 x1 y1
    set cell_pin($port) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [expr {$x1 - $x0}]]
}
findlabel outp
set corner [lindex [box values] 2]
load ring_core

# DRAWING PRIMITIVES
proc q {v} { expr {round($v * 200.0) / 200.0} }
proc r {layer x0 y0 x1 y1} {
    set a [q [expr {min($x0, $x1)}]]; set b [q [expr {min($y0, $y1)}]]
    set c [q [expr {max($x0, $x1)}]]; set d [q [expr {max($y0, $y1)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
proc sq {layer x y size} {
    set h [expr {$size / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc h {layer y x0 x1 {w 0.3}} {
    r $layer [expr {min($x0, $x1) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x0, $x1) + $w / 2}] [expr {$y + $w / 2}]
}
proc v {layer x y0 y1 {w 0.3}} {
    r $layer [expr {$x - $w / 2}] [expr {min($y0, $y1) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y0, $y1) + $w / 2}]
}

# via stack between two metals, with landing pads wide enough for every enclosure rule
proc via {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    set pads {0.32 0.38 0.5 1.6}
    set i0 [lsearch $layers $from]; set i1 [lsearch $layers $to]
    if {$i0 > $i1} { lassign [list $i0 $i1] i1 i0 }
    for {set i $i0} {$i < $i1} {incr i} {
        set pad [lindex $pads $i]
        sq [lindex $layers $i] $x $y $pad
        sq [lindex $layers [expr {$i + 1}]] $x $y $pad
        sq [lindex $cuts [expr {2 * $i}]] $x $y [lindex $cuts [expr {2 * $i + 1}]]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# MOS DEVICES
# Each size is generated once and placed by its centre. nfets take their gate contacts on top
# and their ring's metal at the bottom, pfets the other way round, so that supply stripes run
# straight out through the ring to the rail. Fingers under 0.3 um interleave their gate
# contacts top and bottom, so those take their supply through a bar instead.
proc mos {name type x y w l nf} {
    global made G
    set n [string match nfet* $type]
    set inter [expr {$l < 0.3 && $nf > 1}]
    if {$inter} {
        set opts [expr {$n ? {viagb 100} : {viagt 100}}]
    } else {
        set opts [expr {$n ? {topc 1 botc 0 viagb 100} : {topc 0 botc 1 viagt 100}}]
    }
    set key "$type $w $l $nf"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type scratch w $w l $l nf $nf {*}$opts
        set made($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $made($key) child 0 0 parent ${x}um ${y}um
    identify $name

    set pitch [expr {$inter ? $l + 0.33 : $l + 0.29}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}] }
    set ph [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set off [expr {$n ? 0.16 : 0.205}]
    if {$inter} {
        set sy0 [expr {$y - $w / 2.0}]; set sy1 [expr {$y + $w / 2.0}]
        set top [list [expr {$sy1 + $off}] [expr {$sy1 + $off + 0.23}]]
        set bot [list [expr {$sy0 - $off - 0.23}] [expr {$sy0 - $off}]]
        set ry0 [expr {$sy0 - $off - 0.23 - 0.48}]; set ry1 [expr {$sy1 + $off + 0.23 + 0.48}]
    } elseif {$n} {
        set sy0 [expr {$y - $w / 2.0 - 0.155}]; set sy1 [expr {$sy0 + $w}]
        set top [list [expr {$sy1 + 0.16}] [expr {$sy1 + 0.39}]]
        set bot {}
        set ry0 [expr {$sy0 - 0.56}]; set ry1 [expr {$sy1 + 0.87}]
    } else {
        set sy0 [expr {$y - $w / 2.0 + 0.18}]; set sy1 [expr {$sy0 + $w}]
        set top {}
        set bot [list [expr {$sy0 - 0.435}] [expr {$sy0 - 0.205}]]
        set ry0 [expr {$sy0 - 0.92}]; set ry1 [expr {$sy1 + 0.56}]
    }
    set G($name) [dict create n $n inter $inter xs $xs sy0 $sy0 sy1 $sy1 top $top bot $bot ph $ph \
        rx0 [expr {[lindex $xs 0] - 0.655}] rx1 [expr {[lindex $xs end] + 0.655}] ry0 $ry0 ry1 $ry1]
}
proc g {name key} { dict get $::G($name) $key }

proc stripes {name kind} {
    set out {}
    set i 0
    foreach x [g $name xs] { if {$i % 2 == $kind} { lappend out $x }; incr i }
    return $out
}

# ROWS AND CHANNELS
# A row holds devices of one type between its rail and its channel: nfets have the VSS rail
# below and the channel above, pfets the VDD rail above and the channel below. Each device is
# {name type w l nf even odd gate}, even and odd naming the nets of its even and odd stripes.
# Every signal terminal drops on metal3 to a metal2 track of its net in the channel; a net met
# in more than one channel, or leaving the block of rows, also gets a metal4 spine.
set drops {}
proc drop {net x y from} {
    if {$from ne "m3"} { via $x $y $from m3 }
    lappend ::drops [list $net $x $y]
}

# drop positions a row would have, to keep the two rows of a shared channel apart
# A device's slot in its row: whether its fingers alternate, its half width and its centre. x
# moves past the extra space that alternating fingers take.
proc slot {d xname x0 devices column} {
    upvar $xname x
    lassign $d name type w l nf
    set inter [expr {$l < 0.3 && $nf > 1}]
    set pitch [expr {$inter ? $l + 0.33 : $l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.655}]
    if {$inter} { set x [expr {$x + 1.0}] }
    set xc [expr {$column ? $x0 + ([lsearch -exact $devices $d] + 0.5) * $column : $x + $half}]
    list $inter $half $xc
}

proc plan {n x0 devices {column 0}} {
    set gap 2.6
    set supply [expr {$n ? "VSS" : "VDD"}]
    set x $x0
    set out {}
    foreach d $devices {
        lassign $d name type w l nf even odd gate
        lassign [slot $d x $x0 $devices $column] inter half xc
        set rx0 [expr {$xc - $half}]; set rx1 [expr {$xc + $half}]
        if {$even ne $supply || $inter} { lappend out [list $even [expr {$rx0 - ($inter ? 1.3 : 0.5)}]] }
        if {$odd ne $supply || $inter} { lappend out [list $odd [expr {$rx1 + 0.5}]] }
        if {$gate ne $supply} { lappend out [list $gate [expr {$inter ? $rx0 - 0.45 : $xc}]] }
        set x [expr {$xc + $half + $gap}]
    }
    return $out
}

proc row {n y0 x0 devices {column 0}} {
    set gap 2.6
    set x $x0
    set supply [expr {$n ? "VSS" : "VDD"}]
    set rail [expr {$n ? $y0 - 1.2 : $y0 + 1.2}]
    set top -1e9; set bottom 1e9
    foreach d $devices {
        lassign $d name type w l nf even odd gate
        lassign [slot $d x $x0 $devices $column] inter half xc
        if {$n} {
            set yc [expr {$y0 + $w / 2.0 + ($inter ? 0.0 : 0.155)}]
        } else {
            set yc [expr {$y0 - $w / 2.0 - ($inter ? 0.0 : 0.18)}]
        }
        if {$inter} { set yc [expr {$n ? $y0 + $w / 2.0 + 0.5 : $y0 - $w / 2.0 - 0.5}] }
        mos $name $type $xc $yc $w $l $nf
        set x [expr {$xc + $half + $gap}]
        set top [expr {max($top, [g $name ry1])}]
        set bottom [expr {min($bottom, [g $name ry0])}]

        # ring to rail
        if {$n} {
            r m1 [expr {[g $name rx0] + 0.11}] [expr {[g $name ry0] + 0.2}] [expr {[g $name rx1] - 0.11}] $rail
        } else {
            r m1 [expr {[g $name rx0] + 0.11}] [expr {[g $name ry1] - 0.2}] [expr {[g $name rx1] - 0.11}] $rail
        }

        # stripes
        foreach kind {0 1} net [list $even $odd] {
            set xs [stripes $name $kind]
            if {$net eq $supply && !$inter} {
                foreach s $xs {
                    if {$n} { r m1 [expr {$s - 0.115}] $rail [expr {$s + 0.115}] [g $name sy0] } \
                    else { r m1 [expr {$s - 0.115}] [g $name sy1] [expr {$s + 0.115}] $rail }
                }
                continue
            }
            set sy0 [g $name sy0]; set sy1 [g $name sy1]
            if {$sy1 - $sy0 < 0.66} {
                set yb [expr {($sy0 + $sy1) / 2.0}]
            } elseif {$kind == 0} {
                set yb [expr {$sy0 + 0.2}]
            } else {
                set yb [expr {$sy1 - 0.2}]
            }
            set xd [expr {$kind == 0 ? [g $name rx0] - ($inter ? 1.3 : 0.5) : [g $name rx1] + 0.5}]
            h m2 $yb [lindex $xs 0] [lindex $xs end] 0.32
            h m2 $yb $xd [expr {$kind == 0 ? [lindex $xs 0] : [lindex $xs end]}] 0.32
            foreach s $xs { via $s $yb m1 m2 }
            if {$net eq $supply} {
                # full-scale current: metal3 straps from the bar to the rail every few fingers
                via $xd $yb m1 m2
                v m1 $xd $yb $rail 0.4
                for {set i 0} {$i < [llength $xs]} {incr i 4} {
                    set xt [expr {[lindex $xs $i] + 0.2}]
                    via $xt $yb m2 m3
                    v m3 $xt $yb [expr {$n ? $rail - 1.0 : $rail + 1.0}] 0.6
                    via $xt [expr {$n ? $rail - 1.0 : $rail + 1.0}] m1 m3
                }
            } else {
                drop $net $xd $yb m2
            }
        }

        # gate
        set xs [g $name xs]; set ph [g $name ph]
        set f0 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0 - $ph}]
        set f1 [expr {([lindex $xs end] + [lindex $xs end-1]) / 2.0 + $ph}]
        if {$inter} {
            set xj [expr {[g $name rx0] - 0.45}]
            foreach p [list [g $name top] [g $name bot]] { r m1 [expr {$xj - 0.1}] [lindex $p 0] $f1 [lindex $p 1] }
            r m1 [expr {$xj - 0.1}] [lindex [g $name bot] 0] [expr {$xj + 0.1}] [lindex [g $name top] 1]
            set pad [expr {$n ? [g $name top] : [g $name bot]}]
            set xg $xj
        } else {
            set pad [expr {$n ? [g $name top] : [g $name bot]}]
            r m1 $f0 [lindex $pad 0] $f1 [lindex $pad 1]
            set xg [expr {($f0 + $f1) / 2.0}]
        }
        # the via's landing pad is taller than the contact row, so it sits off the stripes
        set yg [expr {([lindex $pad 0] + [lindex $pad 1]) / 2.0 + ($n ? 0.05 : -0.05)}]
        if {$gate eq $supply} {
            # a dummy's gate joins its first stripe, which is on the rail
            set s [lindex $xs 0]
            r m1 [expr {$s - 0.115}] [lindex $pad 0] [expr {$f0 + 0.1}] [lindex $pad 1]
            if {$n} { r m1 [expr {$s - 0.115}] [g $name sy1] [expr {$s + 0.115}] [lindex $pad 1] } \
            else { r m1 [expr {$s - 0.115}] [lindex $pad 0] [expr {$s + 0.115}] [g $name sy0] }
        } else {
            drop $gate $xg $yg m1
        }
    }

    # rail
    set x1 [expr {$x - $gap}]
    if {$n} { r m1 [expr {$x0 - 1.5}] [expr {$rail - 2.0}] [expr {$x1 + 1.5}] $rail } \
    else { r m1 [expr {$x0 - 1.5}] $rail [expr {$x1 + 1.5}] [expr {$rail + 2.0}] }
    lappend ::rails [list $supply [expr {$n ? $rail - 1.0 : $rail + 1.0}] [expr {$x1 + 1.5}] 2.0]
    return [list $bottom $top]
}

# CHANNELS AND SPINES
# Drops are collected per channel and packed onto metal2 tracks, left to right. Nets in more
# than one channel, and nets that leave the rows, run on metal4 spines right of the rows.
set channels {}
proc close_channel {y0 dir room} {
    lappend ::channels [list $y0 $dir $::drops $room]
    set ::drops {}
}

proc route_channels {} {
    global channels spine spine_y
    set count [dict create]
    foreach c $channels {
        set seen {}
        foreach d [lindex $c 2] { set net [lindex $d 0]; if {$net ni $seen} { lappend seen $net; dict incr count $net } }
    }
    foreach c $channels {
        lassign $c y0 dir ds room
        set xs [dict create]
        foreach d $ds { dict lappend xs [lindex $d 0] [lindex $d 1] }
        set spans {}
        dict for {net list} $xs {
            set lo [tcl::mathfunc::min {*}$list]; set hi [tcl::mathfunc::max {*}$list]
            if {[info exists spine($net)]} { set hi [expr {max($hi, $spine($net))}]; set lo [expr {min($lo, $spine($net))}] }
            lappend spans [list $net $lo $hi]
        }
        set ends {}
        foreach s [lsort -real -index 1 $spans] {
            lassign $s net lo hi
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $lo - 1.0} { incr k }
            if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
            set yt [expr {$y0 + $dir * (0.7 + 0.8 * $k)}]
            h m2 $yt $lo $hi 0.3
            set px {}
            foreach d [lsort -real -index 1 $ds] {
                lassign $d n x y
                if {$n ne $net} continue
                v m3 $x $y $yt 0.3
                via $x $yt m2 m3
                if {$px ne {} && $x - $px < 1.0} { h m3 $yt $px $x 0.5; h m2 $yt $px $x 0.38 }
                set px $x
            }
            if {[info exists spine($net)]} {
                via $spine($net) $yt m2 m4
                lappend spine_y($net) $yt
            }
        }
        puts "channel at [format %.2f $y0]: [llength $ends] tracks"
        if {[llength $ends] > $room} { error "channel at $y0 needs [llength $ends] tracks, has room for $room" }
    }
}

# REPLICA TAIL ARRAY
# 1125 units of W=0.6 L=3.73 under vtail, in rows of up to 34 fingers that share their
# sources. Each drain stripe serves two fingers of one group. Groups are dealt to the stripes
# in largest-deficit order along a serpentine, so every group spreads evenly over the array.
# The two outer fingers at each end of a row are dummies with gate, drain and source on VSS.
# Rows come in pairs, the upper one flipped and shifted half a pitch, around a channel of
# metal3 tracks that both fill. The fifteenth unit of replica_0 is drawn apart (XM54B).
set tail_groups {replica_5 240 replica_4 120 replica_sum 90 replica_3 60 replica_2 30 replica_1 15 replica_0 7}
proc tail_array {x0 y0 nrows} {
    global tail_groups
    set total 0
    foreach {g c} $tail_groups { set placed($g) 0; incr total $c }
    set deal {}
    for {set s 1} {$s <= $total} {incr s} {
        set best ""
        foreach {g c} $tail_groups {
            set deficit [expr {$c * $s / double($total) - $placed($g)}]
            if {$best eq "" || $deficit > $most + 1e-9} { set best $g; set most $deficit }
        }
        lappend deal $best
        incr placed($best)
    }

    set pitch 4.02
    set full 15
    set nets {replica_sum replica_0 replica_1 replica_2 replica_3 replica_4 replica_5 vtail}
    set tracks {}
    set start 0
    for {set r 0} {$r < $nrows} {incr r} {
        set active [expr {min($full, $total - $start)}]
        set slots [lrange $deal $start [expr {$start + $active - 1}]]
        incr start $active
        if {$r % 2} { set slots [lreverse $slots] }
        set slots [concat VSS $slots VSS]
        set nf [expr {2 * ($active + 2)}]
        set width [expr {$nf * $pitch}]
        set pair [expr {$r / 2}]
        set upper [expr {$r % 2}]
        set base [expr {$y0 + $pair * 12.0}]
        set xs0 [expr {$x0 + ($upper ? $pitch / 2.0 : 0.0)}]
        set xc [expr {$xs0 + $width / 2.0}]
        if {$upper} {
            set sy0 [expr {$base + 9.3}]; set sy1 [expr {$sy0 + 0.6}]
            set yc [expr {$sy0 + 0.145}]
            set rail [expr {$base + 11.5}]
            set pad [list [expr {$sy0 - 0.39}] [expr {$sy0 - 0.16}]]
        } else {
            set sy0 [expr {$base + 1.2}]; set sy1 [expr {$sy0 + 0.6}]
            set yc [expr {$sy0 + 0.455}]
            set rail [expr {$base + 0.5}]
            set pad [list [expr {$sy1 + 0.16}] [expr {$sy1 + 0.39}]]
        }
        set key "$upper $nf"
        if {![info exists ::made($key)]} {
            box 0 0 0 0
            set opts [expr {$upper ? {topc 0 botc 1} : {topc 1 botc 0}}]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 scratch w 0.6 l 3.73 nf $nf guard 0 {*}$opts
            set ::made($key) [instance list celldef scratch]
            select cell scratch
            delete
        }
        box ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $::made($key) child 0 0 parent ${xc}um ${yc}um
        identify tail$r

        # shared tap strip and rail
        set ty [expr {$upper ? $base + 12.0 : $base}]
        set xe [expr {$x0 + $full * 2 * $pitch + 5 * $pitch}]
        if {$r == 0 || $upper} {
            r psubdiff [expr {$x0 - 1.0}] [expr {$ty - 0.205}] $xe [expr {$ty + 0.205}]
            r psubdiffcont [expr {$x0 - 0.8}] [expr {$ty - 0.085}] [expr {$xe - 0.2}] [expr {$ty + 0.085}]
            r locali [expr {$x0 - 0.9}] [expr {$ty - 0.165}] [expr {$xe - 0.1}] [expr {$ty + 0.165}]
            r mcon [expr {$x0 - 0.8}] [expr {$ty - 0.085}] [expr {$xe - 0.2}] [expr {$ty + 0.085}]
            r m1 [expr {$x0 - 1.0}] [expr {$ty - 0.5}] $xe [expr {$ty + 0.5}]
            lappend ::rails [list VSS $ty $xe 1.0]
        }

        # gate bar over the active fingers, raised on metal2 over the dummies to the joint
        set xs2 [expr {$xs0 + 2 * $pitch}]
        set xsn [expr {$xs0 + ($nf - 2) * $pitch}]
        r m1 [expr {$xs2 + 0.165}] [lindex $pad 0] [expr {$xsn - 0.165}] [lindex $pad 1]
        set yg [expr {([lindex $pad 0] + [lindex $pad 1]) / 2.0}]
        via [expr {$xs2 + 0.4}] $yg m1 m2
        h m2 $yg [expr {$x0 - 1.5}] [expr {$xs2 + 0.4}] 0.32
        via [expr {$x0 - 1.5}] $yg m1 m2
        if {$upper} { r m1 [expr {$x0 - 2.0}] [expr {$base + 1.9}] [expr {$x0 - 1.0}] [lindex $pad 1] }
        set xse [expr {$xs0 + $nf * $pitch}]
        foreach {xa xb xt} [list [expr {$xs0 - 0.115}] [expr {$xs2 - 0.165}] $xs0 \
                [expr {$xsn + 0.165}] [expr {$xse + 0.115}] $xse] {
            r m1 $xa [lindex $pad 0] $xb [lindex $pad 1]
            if {$upper} { r m1 [expr {$xt - 0.115}] [lindex $pad 0] [expr {$xt + 0.115}] $sy0 } \
            else { r m1 [expr {$xt - 0.115}] $sy1 [expr {$xt + 0.115}] [lindex $pad 1] }
        }

        # stripes: sources and dummies to the rail, drains dropped to the channel
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$xs0 + $i * $pitch}]
            set net [expr {$i % 2 ? [lindex $slots [expr {$i / 2}]] : "VSS"}]
            if {$net eq "VSS"} {
                if {$upper} { r m1 [expr {$x - 0.115}] $sy1 [expr {$x + 0.115}] $rail } \
                else { r m1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $sy0 }
                continue
            }
            set yv [expr {($sy0 + $sy1) / 2.0}]
            set yt [expr {$base + 2.8 + 0.8 * [lsearch $nets $net]}]
            via $x $yv m1 m2
            v m2 $x $yv $yt 0.26
            via $x $yt m2 m3
        }
        if {!$upper} {
            set yt [expr {$base + 2.8 + 0.8 * [lsearch $nets vtail]}]
            via [expr {$x0 - 1.5}] $yt m1 m3
            foreach net $nets {
                set yt [expr {$base + 2.8 + 0.8 * [lsearch $nets $net]}]
                lappend tracks [list $net $yt [expr {$x0 - 1.8}] $xe]
            }
        }
    }
    return $tracks
}

# RESISTORS AND CAPACITOR
# Terminals leave on metal2 across the ring, whose metal sits at the bottom and drops to VSS.
proc resistor {name type x y l nx snake bottom top} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch l $l nx $nx snake $snake viagb 100
    set def [instance list celldef scratch]
    lappend ::made(resistors) $def
    select cell scratch
    delete
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    set ring [expr {$y - $l / 2.0 - ($snake ? 1.905 : 2.645)}]
    if {$snake} {
        # both ends of an even snake sit at the bottom, on local interconnect alone
        set yh [expr {$y - $l / 2.0 - 0.26}]
        set dx [expr {($nx - 1) / 2.0 * 0.83}]
        foreach xh [list [expr {$x - $dx}] [expr {$x + $dx}]] net [list $bottom $top] {
            r mcon [expr {$xh - 0.085}] [expr {$yh - 0.9}] [expr {$xh + 0.085}] [expr {$yh + 0.9}]
            r m1 [expr {$xh - 0.16}] [expr {$yh - 1.0}] [expr {$xh + 0.16}] [expr {$yh + 1.0}]
            via $xh [expr {$yh + 0.5}] m1 m2
            v m2 $xh [expr {$yh + 0.5}] [expr {$ring - 1.0}] 0.32
            drop $net $xh [expr {$ring - 1.0}] m2
        }
        set half [expr {$dx + 0.825}]
    } else {
        set yh [expr {$l / 2.0 + 0.9975}]
        set half [expr {[string match *0p35 $type] ? 0.825 : 1.355}]
        via $x [expr {$y - $yh}] m1 m2
        v m2 $x [expr {$y - $yh}] [expr {$ring - 1.0}] 0.32
        drop $bottom $x [expr {$ring - 1.0}] m2
        set xo [expr {$x - $half - 0.8}]
        via $x [expr {$y + $yh}] m1 m2
        h m2 [expr {$y + $yh}] $x $xo 0.32
        v m2 $xo [expr {$y + $yh}] [expr {$ring - 1.0}] 0.32
        drop $top $xo [expr {$ring - 1.0}] m2
    }
    h m1 $ring [expr {$x + $half - 0.3}] [expr {$x + $half + 0.8}] 0.23
    drop VSS [expr {$x + $half + 0.8}] $ring m1
}

# DEVICE ROWS
# Rows stack upwards from the bottom edge, below the ring's quad. Track counts per channel are
# printed; each channel is given room for them.
set rails {}
set X0 4.0
proc dummy {name type w l} { list $name $type $w $l 1 [expr {[string match n* $type] ? "VSS" : "VDD"}] \
    [expr {[string match n* $type] ? "VSS" : "VDD"}] [expr {[string match n* $type] ? "VSS" : "VDD"}] }

# code buffers, band and filt_fast inverters
# Each bit: code_c and code_y lead to the dummy gate's strong stage, code_x to the on gate's.
# Bits 0 to 2 take the first pair of rows and bits 3 to 5 the second.
foreach i {0 1 2 3 4 5} {
    set half [expr {$i / 3}]
    set m [expr {6 * $i}]
    set k [expr {80 + 4 * $i}]
    lappend ndev($half) [list XM[expr {$k + 1}] nfet_01v8 0.5 0.15 1 VSS code${i}_c code$i] \
        [list XM[expr {$k + 3}] nfet_01v8 1 0.15 1 VSS code${i}_y code${i}_c] \
        [list XM[expr {$m + 2}] nfet_01v8 2 0.15 2 VSS code${i}_b code${i}_y] \
        [list XM[expr {$m + 4}] nfet_01v8 1 0.15 1 VSS code${i}_x code$i] \
        [list XM[expr {$m + 6}] nfet_01v8 2 0.15 2 VSS code${i}_on code${i}_x]
    lappend pdev($half) [list XM$k pfet_01v8 1 0.15 1 VDD code${i}_c code$i] \
        [list XM[expr {$k + 2}] pfet_01v8 0.42 0.15 1 VDD code${i}_y code${i}_c] \
        [list XM[expr {$m + 1}] pfet_01v8 2 0.15 4 VDD code${i}_b code${i}_y] \
        [list XM[expr {$m + 3}] pfet_01v8 0.42 0.15 1 VDD code${i}_x code$i] \
        [list XM[expr {$m + 5}] pfet_01v8 2 0.15 4 VDD code${i}_on code${i}_x]
}
lappend ndev(1) {XM38 nfet_01v8 0.5 0.15 1 VSS band_n band} {XM40 nfet_01v8 0.5 0.15 1 VSS filt_fast_b filt_fast}
lappend pdev(1) {XM37 pfet_01v8 1 0.15 1 VDD band_n band} {XM39 pfet_01v8 1 0.15 1 VDD filt_fast_b filt_fast}
# an nfet row, its channel of the given number of tracks, and optionally a pfet row above it
proc stack {y ndev tracks {pdev {}} {column 0}} {
    lassign [row 1 $y $::X0 $ndev $column] bottom top
    set y0 [expr {$top + 0.3}]
    set yc [expr {$y0 + 0.9 + 0.8 * $tracks}]
    if {$pdev eq {}} {
        close_channel $y0 1 $tracks
        return [expr {$yc + 3.6}]
    }
    set wmax 0; set inter 0
    foreach d $pdev {
        set wmax [expr {max($wmax, [lindex $d 2])}]
        if {[lindex $d 3] < 0.3 && [lindex $d 4] > 1} { set inter 1 }
    }
    set yp [expr {$yc + $wmax + 1.5 + ($inter ? 0.7 : 0.0)}]
    set below [plan 1 $::X0 $ndev $column]
    for {set shift 0.0} {$shift < 80} {set shift [expr {$shift + 0.1}]} {
        set clash 0
        foreach a [plan 0 [expr {$::X0 + $shift}] $pdev $column] {
            foreach b $below {
                set dx [expr {abs([lindex $a 1] - [lindex $b 1])}]
                if {$dx < 0.85 && [lindex $a 0] ne [lindex $b 0]} { set clash 1 }
            }
        }
        if {!$clash} break
    }
    row 0 $yp [expr {$::X0 + $shift}] $pdev $column
    close_channel $y0 1 $tracks
    return [expr {$yp + 7.0}]
}

set y [stack 6.0 $ndev(0) 16 $pdev(0) 7.0]
set y [stack $y $ndev(1) 18 $pdev(1) 7.0]

# replica switches, dummies at the ends
set sw [list [dummy DUMSW0 nfet_01v8 2 0.15]]
foreach k {0 1 2 3 4 5} {
    set nf [expr {1 << $k}]
    lappend sw [list XM[expr {60 + $k}] nfet_01v8 2 0.15 $nf replica_$k replica_sum code${k}_on] \
        [list XM[expr {66 + $k}] nfet_01v8 2 0.15 $nf replica_$k VDD code${k}_b]
}
lappend sw [dummy DUMSW1 nfet_01v8 2 0.15]
set y [stack $y $sw 21]

# replica cascode, 48 units of W=7.2 nf=2 as two rows of fingers
set cas [list [dummy DUMCAS0 nfet_01v8_lvt 3.6 0.3] \
    {XM78A nfet_01v8_lvt 3.6 0.3 48 replica_sum replica_tail swing_mid} \
    {XM78B nfet_01v8_lvt 3.6 0.3 48 replica_sum replica_tail swing_mid} \
    [dummy DUMCAS1 nfet_01v8_lvt 3.6 0.3]]
set y [stack $y $cas 4]

# replica pair: input device under its load
set y [stack $y {{XM51 nfet_01v8_lvt 2 0.15 72 replica_tail replica_out VDD}} 6 \
    {{XM50 pfet_01v8 2 0.15 96 VDD replica_out vbp}}]

# replica tails
set y [expr {$y + 1.5}]
set tail_tracks [tail_array [expr {$X0 + 1.0}] $y 38]
set y [expr {$y + 19 * 12.0 + 4.5}]

# amplifier, line switches, fine mirror and the replica's fine tail
set y [stack $y {
    {XM72 nfet_01v8 4 1.5 4 amp_tail amp_mirror replica_out}
    {XM73 nfet_01v8 4 1.5 4 amp_tail vbp swing_ref}
    {XM42 nfet_01v8_lvt 2 0.15 2 ib_ring vtail filt_fast}
    {XM45 nfet_01v8_lvt 2 0.15 2 ib_v2i vtail filt_fast}
    {XM53 nfet_01v8 1 2 12 VSS replica_sum ifine}
    {XM47 nfet_01v8 1 2 5 VSS ifine ifine}
} 14 {
    {XM74 pfet_01v8_lvt 4 1 2 VDD amp_mirror amp_mirror}
    {XM75 pfet_01v8_lvt 4 1 2 VDD vbp amp_mirror}
    {XM43 pfet_01v8_lvt 2 0.35 2 ib_ring vtail filt_fast_b}
    {XM46 pfet_01v8_lvt 2 0.35 2 ib_v2i vtail filt_fast_b}
    {XM49 pfet_01v8 2 0.15 1 swing_top swing_ref filt_fast_b}
    {XM77 pfet_01v8 18 14 2 VDD VDD vbp_zero}
}]

# bias mirrors and vtail loads, dummies at the ends
set y [stack $y [list [dummy DUMB0 nfet_01v8 0.5 3] \
    {XM41 nfet_01v8 0.5 3 12 VSS ib_ring ib_ring} \
    {XM44 nfet_01v8 0.5 3 12 VSS ib_v2i ib_v2i} \
    {XM48 nfet_01v8 0.5 3 6 VSS swing_top vtail} \
    [dummy DUMB1 nfet_01v8 0.5 3] \
    {XM54B nfet_01v8 0.6 3.73 1 VSS replica_0 vtail}] 6]
lassign [row 1 $y $X0 [list [dummy DUMA0 nfet_01v8 0.5 3] \
    {XM76 nfet_01v8 0.5 3 40 VSS amp_tail vtail} [dummy DUMA1 nfet_01v8 0.5 3]]] bottom top

# resistors and the swing reference capacitor over the last channel
set y0 [expr {$top + 0.3}]
set yr [expr {$y0 + 0.9 + 0.8 * 12 + 3.5}]
resistor XR1 res_xhigh_po_0p35 [expr {$X0 + 10}] [expr {$yr + 52}] 100 20 1 vtail ib_ring
resistor XR5 res_xhigh_po_0p35 [expr {$X0 + 30}] [expr {$yr + 52}] 100 20 1 vtail ib_v2i
resistor XR4 res_xhigh_po_0p35 [expr {$X0 + 50}] [expr {$yr + 52}] 100 18 1 swing_ref swing_top
resistor XR2 res_xhigh_po_1p41 [expr {$X0 + 66}] [expr {$yr + 5}] 2.9 1 0 swing_mid VDD
resistor XR3 res_high_po_1p41 [expr {$X0 + 72}] [expr {$yr + 5}] 5.3 1 0 swing_top swing_mid
resistor XR7 res_xhigh_po_0p35 [expr {$X0 + 78}] [expr {$yr + 5}] 2.95 1 0 swing_top VSS
resistor XR6 res_high_po_1p41 [expr {$X0 + 84}] [expr {$yr + 5}] 1.41 1 0 vbp_zero vbp

# swing reference capacitor: top plates (swing_ref) joined under it, bottom plates (VDD) over it
set xm [expr {$X0 + 122.5}]; set ym [expr {$yr + 106.0 - 27.5}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 25 l 25 nx 2 ny 2
set def [instance list celldef scratch]
lappend made(capacitor) $def
select cell scratch
delete
box ${xm}um ${ym}um ${xm}um ${ym}um
getcell $def child 0 0 parent ${xm}um ${ym}um
identify XC1
foreach xs {-14.76 13.3} { r m4 [expr {$xm + $xs - 0.26}] [expr {$ym - 28.75}] [expr {$xm + $xs + 0.26}] [expr {$ym - 26.0}] }
r m4 [expr {$xm - 15.02}] [expr {$ym - 28.75}] [expr {$xm + 13.56}] [expr {$ym - 28.25}]
drop swing_ref [expr {$xm - 8.0}] [expr {$ym - 28.5}] m4
foreach xs {-0.86 27.2} { r m4 [expr {$xm + $xs - 0.26}] [expr {$ym + 26.0}] [expr {$xm + $xs + 0.26}] [expr {$ym + 27.5}] }
r m4 [expr {$xm - 1.12}] [expr {$ym + 27.0}] [expr {$xm + 27.46}] [expr {$ym + 28.0}]
set mim_vdd [list [expr {$xm + 13.0}] [expr {$ym + 28.0}]]
close_channel $y0 1 12
set ydev [expr {$yr + 107.0}]

# SPINES
set ports_in {ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 vtail}
set bus {VSS vbp vtail ifine swing_mid VSS band band_n code0_on code0_b code1_on code1_b code2_on code2_b
    code3_on code3_b code4_on code4_b code5_on code5_b VDD}
set count [dict create]
foreach c $channels {
    set seen {}
    foreach d [lindex $c 2] { set net [lindex $d 0]; if {$net ni $seen} { lappend seen $net; dict incr count $net } }
}
set nets {}
foreach net $bus { if {$net ni $nets} { lappend nets $net } }
set bus_nets $nets
dict for {net k} $count { if {$k > 1 || $net in $ports_in || $net in $bus} { if {$net ni $nets} { lappend nets $net } } }
foreach t $tail_tracks { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
set xs0 0
foreach rail $rails { set xs0 [expr {max($xs0, [lindex $rail 2])}] }
foreach t $tail_tracks { set xs0 [expr {max($xs0, [lindex $t 3])}] }
set x [expr {$xs0 + 3.0}]
foreach net $nets {
    set w [expr {$net in {VSS VDD} ? 4.0 : 0.4}]
    set spine($net) [expr {$x + $w / 2.0}]
    set spine_w($net) $w
    set spine_y($net) {}
    set x [expr {$x + $w + 1.0}]
    if {$net eq [lindex $bus_nets end]} { set bus_x1 $x }
}
set bus_x0 [expr {$xs0 + 3.0}]
set xspines $x
route_channels

foreach t $tail_tracks {
    lassign $t net yt x0 x1
    h m3 $yt $x0 $spine($net) 0.3
    via $spine($net) $yt m3 m4
    lappend spine_y($net) $yt
}
set joined_rails {}
foreach rail $rails {
    lassign $rail net yt x1 height
    # rails that touch share one set of vias
    set near 0
    foreach j $joined_rails {
        lassign $j other y h
        if {$other eq $net && abs($y - $yt) < ($h + $height) / 2.0} { set near 1 }
    }
    if {$near} continue
    lappend joined_rails [list $net $yt $height]
    r m1 [expr {$x1 - 0.5}] [expr {$yt - $height / 2}] [expr {$spine($net) + 1.5}] [expr {$yt + $height / 2}]
    foreach dx {-1.2 0 1.2} {
        foreach dy [expr {$height > 1.0 ? {-0.45 0.45} : {0}}] { via [expr {$spine($net) + $dx}] [expr {$yt + $dy}] m1 m4 }
    }
    lappend spine_y($net) $yt
}
foreach net $ports_in { lappend spine_y($net) 0.3 }

# QUAD
# The four cells sit around a cross-shaped channel, with their bottom-right corners (as drawn)
# facing its centre: x0 as drawn at top left, x1 mirrored left-right at top right, x2 mirrored
# both ways at bottom right and x3 mirrored top-bottom at bottom left. Each cell's outputs on
# its right edge and inputs on its bottom edge then face the channel at equal distances from
# the corner, so the four stage links are images of one another under the quad's mirror and
# rotation and come out of equal length and shape. A cell's other pins are on its top edge,
# which faces out to the bus ring.
lassign $cell_box bx0 by0 bx1 by1
set gap 8.0
set margin [expr {max($bx1 - $corner, -$by0)}]
set height [expr {$by1}]
set width [expr {$corner - $bx0}]
set ring {VSS 4.0 vbp 0.4 vtail 0.4 ifine 0.4 swing_mid 0.4 VSS 0.6 band 0.4 band_n 0.4
    code0_on 0.4 code0_b 0.4 code1_on 0.4 code1_b 0.4 code2_on 0.4 code2_b 0.4 code3_on 0.4 code3_b 0.4
    code4_on 0.4 code4_b 0.4 code5_on 0.4 code5_b 0.4 VDD 4.0}
set depth 3.0
set offsets {}
foreach {net w} $ring {
    lappend offsets [expr {$depth + $w / 2.0}]
    if {![info exists track($net)]} { set track($net) [expr {$depth + $w / 2.0}] }
    set depth [expr {$depth + $w + 0.6}]
}
set cx [expr {($bus_x0 + $bus_x1) / 2.0}]
set cy [expr {$ydev + $depth + 2.0 + $height + $gap}]
set qx0 [expr {$cx - $gap - $width}]; set qx1 [expr {$cx + $gap + $width}]
set qy0 [expr {$cy - $gap - $height}]; set qy1 [expr {$cy + $gap + $height}]

foreach inst {x0 x1 x2 x3} orient {0 h 180 v} sx {-1 1 1 -1} sy {1 1 -1 -1} {
    set px [expr {$cx + $sx * $gap}]; set py [expr {$cy + $sy * $gap}]
    box ${px}um ${py}um ${px}um ${py}um
    getcell delay_cell $orient child ${corner}um 0um parent ${px}um ${py}um
    identify $inst
    set sign($inst) [list $sx $sy]
}
proc at {inst port} {
    lassign $::sign($inst) sx sy
    lassign $::cell_pin($port) px py
    list [expr {$::cx + $sx * ($::gap + $::corner - $px)}] [expr {$::cy + $sy * ($::gap + $py)}]
}

# bus ring on metal2
foreach {net w} $ring d $offsets {
    set a [expr {$qx0 - $d}]; set b [expr {$qy0 - $d}]; set c [expr {$qx1 + $d}]; set e [expr {$qy1 + $d}]
    h m2 $b $a $c $w; h m2 $e $a $c $w
    v m2 $a $b $e $w; v m2 $c $b $e $w
    lappend ring_y($net) $b
}

# cell pins to the ring on metal4
set map {VDD VDD VSS VSS vbp vbp vtail vtail vfine ifine vcas swing_mid band band band_n band_n}
foreach k {0 1 2 3 4 5} { lappend map code$k code${k}_on code${k}_b code${k}_b }
foreach inst {x0 x1 x2 x3} {
    lassign $sign($inst) sx sy
    foreach {port net} $map {
        lassign [at $inst $port] x y
        set w [expr {max(0.4, [lindex $cell_pin($port) 2])}]
        set d $track($net)
        set yt [expr {$sy > 0 ? $qy1 + $d : $qy0 - $d}]
        r m4 [expr {$x - $w / 2}] $y [expr {$x + $w / 2}] $yt
        set n [expr {max(1, int(($w - 0.2) / 0.8))}]
        for {set i 0} {$i < $n} {incr i} { via [expr {$x + ($i - ($n - 1) / 2.0) * 0.8}] $yt m2 m4 }
    }
}

# spines into the bottom of the ring
# The cells' pins cover all but the middle of each bottom cell's edge, where the bus nets'
# spines, placed first and centred under the quad, rise straight to their tracks.
set reach 0
foreach port [array names cell_pin] {
    if {$port in {inp inn outp outn}} continue
    set reach [expr {max($reach, [lindex $cell_pin($port) 0] + [lindex $cell_pin($port) 2] / 2)}]
}
if {$bus_x0 < $qx0 + $reach + 1.0 || $bus_x1 > $qx1 - $reach - 1.0} { error "bus spines do not fit between the pins" }
foreach net $bus_nets {
    set yt [expr {$qy0 - $track($net)}]
    foreach dx [expr {$net in {VSS VDD} ? {-1.2 0 1.2} : {0}}] { via [expr {$spine($net) + $dx}] $yt m2 m4 }
    lappend spine_y($net) $yt
}
# the inner VSS ring shields swing_mid from band and ties to the VSS spine as well
foreach {net w} $ring d $offsets {
    if {$net ne "VSS" || $d == $track(VSS)} continue
    set yt [expr {$qy0 - $d}]
    via $spine(VSS) $yt m2 m4
    lappend spine_y(VSS) $yt
}
lassign $mim_vdd x y
set yt [expr {$qy0 - [lindex $offsets end]}]
r m4 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $yt
foreach dx {-0.6 0.6} { via [expr {$x + $dx}] $yt m2 m4 }

# STAGE LINKS
# The link from x0 to x1 is drawn in coordinates about the quad's centre, and the other three
# are its images: x1 to x2 by the mirror about the rising diagonal, x2 to x3 by rotation
# through 180 degrees and x3 to x0 by the mirror about the falling diagonal. Horizontal runs
# are on metal3 and vertical runs on metal4. The cell puts outp and inp at the same distance
# from its corner, so the pair must cross once in each link that joins p to p. x3 to x0
# joins p to n, the ring's inversion, and takes a dummy crossover of the same metal instead.
# Each wire is {net-kind list-of-pieces}; a piece is {role x0 y0 x1 y1}, where a run follows
# the direction's metal, a jog stays on its run's metal and a bridge takes the other one.
# Runs along an arm keep close to the cells' edges and the descents keep close to the centre,
# which leaves each wire about 7 um longer than the Manhattan distance between its pins.
set ep [lindex $cell_pin(outp) 1]; set en [lindex $cell_pin(outn) 1]
set xover 10.0
set pitch 1.8 ;# the pair's wires, as far apart as the cell's pins
set low [expr {$gap - 1.7 - $pitch}] ;# lower run along the arm, clear of the input stubs
set inner 1.5 ;# the descent nearest the centre
proc link_pieces {real} {
    global gap ep en xover pitch low inner
    set g $gap
    set ay [list p [expr {$low + $pitch}] n $low]
    set ax [list p [expr {-$inner}] n [expr {-$inner - $pitch}]]
    set d 0.9
    set X $xover
    set out {}
    foreach w {p n} e [list $ep $en] {
        set xa [dict get $ax $w]
        set y3 [dict get $ay $w]
        set pieces [list [list run [expr {-$g + 0.8}] [expr {$g + $e}] $xa [expr {$g + $e}]] \
            [list run $xa [expr {$g + $e}] $xa $y3]]
        if {$real} {
            set eend [expr {$w eq "p" ? $ep : $en}]
            set yend [expr {$w eq "p" ? $low : $low + $pitch}]
            if {$w eq "n"} {
                lappend pieces [list run $xa $y3 $X $y3] [list jog $X $y3 $X $yend] [list run $X $yend [expr {$g + $eend}] $yend]
            } else {
                lappend pieces [list run $xa $y3 [expr {$X - $d}] $y3] \
                    [list bridge [expr {$X - $d}] $y3 [expr {$X + $d}] $y3] \
                    [list bridge [expr {$X + $d}] $y3 [expr {$X + $d}] $yend] \
                    [list run [expr {$X + $d}] $yend [expr {$g + $eend}] $yend]
            }
        } else {
            set eend [expr {$w eq "p" ? $en : $ep}]
            set yend $y3
            if {$w eq "n"} {
                lappend pieces [list run $xa $y3 [expr {$g + $eend}] $y3]
            } else {
                lappend pieces [list run $xa $y3 [expr {$X - $d}] $y3] \
                    [list bridge [expr {$X - $d}] $y3 [expr {$X + $d}] $y3] \
                    [list run [expr {$X + $d}] $y3 [expr {$g + $eend}] $y3]
            }
        }
        lappend pieces [list run [expr {$g + $eend}] $yend [expr {$g + $eend}] [expr {$g - 0.8}]]
        lappend out $w $pieces
    }
    return $out
}

# draw one link under the map (x, y) -> (a x + b y, c x + d y) about the centre
proc draw_link {pieces a b c d} {
    global cx cy
    set vias {}
    foreach {w list} $pieces {
        set main [expr {$b == 0 ? "m3" : "m4"}]
        set other [expr {$main eq "m3" ? "m4" : "m3"}]
        set prev {}
        set first 1
        foreach piece $list {
            lassign $piece role x0 y0 x1 y1
            set u0 [expr {$cx + $a * $x0 + $b * $y0}]; set v0 [expr {$cy + $c * $x0 + $d * $y0}]
            set u1 [expr {$cx + $a * $x1 + $b * $y1}]; set v1 [expr {$cy + $c * $x1 + $d * $y1}]
            set horizontal [expr {abs($v1 - $v0) < 1e-6}]
            switch $role {
                run { set layer [expr {$horizontal ? "m3" : "m4"}] }
                jog { set layer $main }
                bridge { set layer $other }
            }
            if {$horizontal} { h $layer $v0 $u0 $u1 0.3 } else { v $layer $u0 $v0 $v1 0.3 }
            if {$prev ne {} && $prev ne $layer} { via $u0 $v0 m3 m4 }
            if {$first && $layer eq "m4"} { via $u0 $v0 m3 m4 }
            set first 0
            set prev $layer
            set last [list $u1 $v1 $layer]
        }
        lassign $last u v layer
        if {$layer eq "m4"} { via $u $v m3 m4 }
    }
}
set straight [link_pieces 1]
set inverting [link_pieces 0]
draw_link $straight 1 0 0 1
draw_link $straight 0 1 1 0
draw_link $straight -1 0 0 -1
draw_link $inverting 0 -1 -1 0

# cell pins reached on metal3 from just outside their edge
foreach inst {x0 x1 x2 x3} {
    lassign $sign($inst) sx sy
    foreach port {inp inn} {
        lassign [at $inst $port] x y
        v m3 $x $y [expr {$y - $sy * 1.0}] 0.3
    }
    foreach port {outp outn} {
        lassign [at $inst $port] x y
        h m3 $y $x [expr {$x - $sx * 1.0}] 0.3
    }
}

# PHASE OUTPUTS
# Each phase rises to a metal5 pin on the run of its link that ends at the next cell's inputs,
# inside the quad's channel, so no run out to the block's edge loads the ring. The pins are
# placed in the link's own coordinates and mapped as the links are, and the two of a pair
# stand 3.3 um apart along the arm, which metal5's spacing needs.
set tap_points {12.4 4.5 15.7 6.3}
foreach map {{1 0 0 1} {0 1 1 0} {-1 0 0 -1} {0 -1 -1 0}} names {{ph0p ph0n} {ph1p ph1n} {ph2p ph2n} {ph3p ph3n}} {
    lassign $map a b c d
    foreach {x y} $tap_points net $names {
        set u [expr {$cx + $a * $x + $b * $y}]; set v [expr {$cy + $c * $x + $d * $y}]
        via $u $v [expr {$b == 0 ? "m3" : "m4"}] m5
        # metal5's minimum area takes a pad 2.5 um long across the arm
        set du [expr {abs($a) * 0.8 + abs($b) * 1.25}]; set dv [expr {abs($c) * 0.8 + abs($d) * 1.25}]
        pin $net m5 [expr {$u - $du}] [expr {$v - $dv}] [expr {$u + $du}] [expr {$v + $dv}]
    }
}

# GUARD RING
# A substrate ring on VSS around the quad, inside the bus, tied to the inner VSS track.
set gx0 [expr {$qx0 - 1.2}]; set gy0 [expr {$qy0 - 1.2}]; set gx1 [expr {$qx1 + 1.2}]; set gy1 [expr {$qy1 + 1.2}]
foreach {a b c d} [list $gx0 $gy0 $gx1 [expr {$gy0 + 0.41}] $gx0 [expr {$gy1 - 0.41}] $gx1 $gy1 \
        $gx0 $gy0 [expr {$gx0 + 0.41}] $gy1 [expr {$gx1 - 0.41}] $gy0 $gx1 $gy1] {
    r psubdiff $a $b $c $d
}
foreach {a b c d} [list [expr {$gx0 + 0.12}] [expr {$gy0 + 0.12}] [expr {$gx1 - 0.12}] [expr {$gy0 + 0.29}] \
        [expr {$gx0 + 0.12}] [expr {$gy1 - 0.29}] [expr {$gx1 - 0.12}] [expr {$gy1 - 0.12}] \
        [expr {$gx0 + 0.12}] [expr {$gy0 + 0.12}] [expr {$gx0 + 0.29}] [expr {$gy1 - 0.12}] \
        [expr {$gx1 - 0.29}] [expr {$gy0 + 0.12}] [expr {$gx1 - 0.12}] [expr {$gy1 - 0.12}]] {
    r psubdiffcont $a $b $c $d
    r locali [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    r mcon $a $b $c $d
    r m1 [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]
}
foreach x [list [expr {$gx0 + 0.205}] [expr {$gx1 - 0.205}]] {
    foreach y [list [expr {$qy0 + 20}] [expr {$cy + 20}] [expr {$qy1 - 20}]] {
        set xt [expr {$x < $cx ? $qx0 - [lindex $offsets 0] : $qx1 + [lindex $offsets 0]}]
        h m1 $y $x $xt 0.6
        via $xt $y m1 m2
    }
}

# PORTS
foreach net $ports_in { pin $net m4 [expr {$spine($net) - 0.2}] 0 [expr {$spine($net) + 0.2}] 0.5 }
foreach net {VSS VDD} d [list [lindex $offsets 0] [lindex $offsets end]] {
    pin $net m2 [expr {$qx0 - $d - 1.0}] [expr {$cy - 0.5}] [expr {$qx0 - $d + 1.0}] [expr {$cy + 0.5}]
}

# SPINE METAL
foreach net $nets {
    if {[llength $spine_y($net)] == 0} continue
    set lo [tcl::mathfunc::min {*}$spine_y($net)]; set hi [tcl::mathfunc::max {*}$spine_y($net)]
    r m4 [expr {$spine($net) - $spine_w($net) / 2}] [expr {$lo - 0.3}] [expr {$spine($net) + $spine_w($net) / 2}] [expr {$hi + 0.3}]
}

# CHECK AND WRITE
select top cell
drc on
drc check
drc catchup
puts "drc [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lindex $boxes 0]" }
# Only this block's own cells are written: a rewrite of the delay cell's generated devices
# from this session stores them on a coarser grid and breaks them for the next reader.
cellname delete (UNNAMED)
set own [list ring_core]
foreach key [array names made] { lappend own {*}$made($key) }
writeall force {*}$own
gds write ring_core.gds
quit -noprompt
