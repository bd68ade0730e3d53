#!/usr/bin/env tclsh
# Writes xschem/ring_core.sch. The cell repeats four times with the same sizes, so the schematic
# is generated from the table below and committed with this script; edit here, not in xschem.
#
#   tclsh scripts/ring_core_schematic.tcl > xschem/ring_core.sch

# SIZES
# Tail fingers are 0.5 um at L = 0.3 um throughout, so every unit shares one geometry.
array set size {
    unit_fingers    2
    fixed_units     12
    fine_fingers    3
    ifine_copies    7
    segment_fingers 8
    sum_w           16
    sum_nf          8
    load_w          16
    load_nf         8
    cross_w         1
    input_w         12
    input_nf        6
    latch_w         3
    amp_fingers     32
    swing_l         0.82
    swing_high_l    16.4
}
foreach {key value} $argv {
    set size([string trimleft $key -]) $value
}

set finger 0.5
set tail_l 0.3

# WRITER
set devices {}
set texts {}
set label 0
set row_x 0
set row_y 0

proc place {} {
    global row_x row_y
    set position [list $row_x $row_y]
    incr row_x 400
    return $position
}

proc row {y} {
    global row_x row_y
    set row_x 0
    set row_y $y
}

proc heading {text} {
    global texts row_x row_y
    lappend texts [format {T {%s} %d %d 0 0 0.3 0.3 {}} $text $row_x [expr {$row_y - 100}]]
}

proc pin {x y net} {
    global devices label
    incr label
    lappend devices [format {C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}} $x $y $label $net]
}

proc note {x y text} {
    global texts
    if {$text ne ""} {
        lappend texts [format {T {%s} %d %d 0 0 0.2 0.2 {}} $text [expr {$x + 60}] [expr {$y - 20}]]
    }
}

set mos_count 0
proc mos {model drain gate source w l nf text} {
    global devices mos_count
    incr mos_count
    lassign [place] x y
    set body [expr {[string match nfet* $model] ? "VSS" : "VDD"}]
    set geometry {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
    lappend devices [format {C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=M%d L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X}} \
                         $model $x $y $mos_count $l $w $nf $geometry $model]
    if {$body eq "VSS"} {
        pin [expr {$x + 20}] [expr {$y - 30}] $drain
        pin [expr {$x + 20}] [expr {$y + 30}] $source
    } else {
        pin [expr {$x + 20}] [expr {$y - 30}] $source
        pin [expr {$x + 20}] [expr {$y + 30}] $drain
    }
    pin [expr {$x - 20}] $y $gate
    pin [expr {$x + 20}] $y $body
    note $x $y $text
}

# NMOS tail of a number of 0.5 um fingers
proc tail {drain gate fingers text} {
    global finger tail_l
    mos nfet_01v8 $drain $gate VSS [expr {$fingers * $finger}] $tail_l $fingers $text
}

# Tail segments on tail_line, each 8 fingers. Every tail in the ring is built from this one
# device, so the kit's width-dependent threshold shift is the same in each.
proc segments {drain count text} {
    global size
    for {set segment 0} {$segment < $count} {incr segment} {
        tail $drain tail_line $size(segment_fingers) [expr {$segment == 0 ? $text : "tail segment, 2x min L for flicker"}]
    }
}

set cap_count 0
proc wire {net other value text} {
    global devices cap_count
    incr cap_count
    lassign [place] x y
    lappend devices [format {C {capa.sym} %d %d 0 0 {name=Cwire%d m=1 value=%s}} $x $y $cap_count $value]
    pin $x [expr {$y - 30}] $net
    pin $x [expr {$y + 30}] $other
    note $x $y $text
}

set resistor_count 0
proc resistor {model top bottom l text} {
    global devices resistor_count
    incr resistor_count
    lassign [place] x y
    lappend devices [format {C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=R%d L=%s model=%s spiceprefix=X mult=1}} $model $x $y $resistor_count $l $model]
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
    pin [expr {$x - 20}] $y VSS
    note $x $y $text
}

proc mim {top bottom side text} {
    global devices
    lassign [place] x y
    lappend devices [format {C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C1 model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}} $x $y $side $side]
    pin $x [expr {$y - 30}] $top
    pin $x [expr {$y + 30}] $bottom
    note $x $y $text
}

# BIAS LINES
row -2800
heading "BIAS LINES"
mos nfet_01v8 ib_ring ib_ring VSS 2 0.3 2 "ib_ring diode, 2x min L for flicker"
mos nfet_01v8 bias_mirror ib_ring VSS 2 0.3 2 "copy of the diode, 20 uA"
mos pfet_01v8 bias_mirror bias_mirror VDD 2 0.3 1 "PMOS diode, 20 uA"
for {set copy 0} {$copy < 3} {incr copy} {
    mos pfet_01v8 tail_bias bias_mirror VDD 2 0.3 1 [expr {$copy == 0 ? "three copies of the PMOS diode into the unit diode, 60 uA" : "copy of the PMOS diode, 20 uA"}]
}
row -2600
for {set unit 0} {$unit < 20} {incr unit} {
    tail tail_bias tail_bias $size(unit_fingers) [expr {$unit == 0 ? "unit diode, 20 unit devices, 3 uA each" : "unit device of the diode"}]
}
row -2400
for {set copy 0} {$copy < $size(ifine_copies)} {incr copy} {
    tail ifine ifine $size(fine_fingers) [expr {$copy == 0 ? "ifine diode, $size(ifine_copies) fine devices" : "fine device of the diode"}]
}

# SWING REFERENCE
# The swing is a copy of ib_ring through a resistor and the units are copies of ib_ring too, so
# frequency, which goes as tail current over swing, follows the resistor and the load
# capacitance and not the bias current. It hangs on the ib_ring diode, which no code step kicks.
row -2200
heading "SWING REFERENCE"
resistor res_high_po_0p35 VDD swing_top $size(swing_high_l) "res_high_po, +9% from -40 to 125 C"
resistor res_xhigh_po_0p35 swing_top swing_ref $size(swing_l) "res_xhigh_po, no temperature coefficient in the models"
mos nfet_01v8 swing_ref ib_ring VSS 2 0.3 2 "the same device as the ib_ring diode, 20 uA"

# CODE DAC
# Every coded unit is its own device of one geometry. The kit's corner models shift the
# threshold with a device's total width, so binary tails drawn as single devices of 1 to 32
# units mismatch by up to 25% at ss_hot. The sum of fixed, coded and fine units then feeds one
# tail line, and every tail in the ring is the same device on that line.
row -2000
heading "CODE DAC"
tail code_sum ifine $size(fine_fingers) "fine part, one of the ifine diode's devices"
row -2200
set row_x 2000
for {set unit 0} {$unit < $size(fixed_units)} {incr unit} {
    tail code_sum tail_bias $size(unit_fingers) [expr {$unit == 0 ? "fixed part, $size(fixed_units) unit devices" : "fixed unit"}]
}
row -2000
set row_x 400
for {set bit 0} {$bit < 6} {incr bit} {
    set units [expr {1 << $bit}]
    set switch_w [expr {max(1.0, $units * 0.5)}]
    mos nfet_01v8 code_sum code$bit code_bit$bit [format %g $switch_w] 0.15 [expr {max(1, $units / 2)}] \
        "code switch, 0.5 um a unit for low drop"
    row [expr {-1800 + $bit * 200}]
    for {set unit 0} {$unit < $units} {incr unit} {
        tail code_bit$bit tail_bias $size(unit_fingers) [expr {$unit == 0 ? "bit $bit, $units of the unit device, 2x min L for flicker" : "bit $bit unit"}]
    }
    row -2000
    set row_x [expr {1200 + ($bit + 1) * 400}]
}
row -600
mos pfet_01v8_lvt code_sum code_sum VDD $size(sum_w) 0.5 $size(sum_nf) "PMOS diode of the sum, lvt keeps the units 0.8 V of drain"
mos pfet_01v8_lvt tail_line code_sum VDD $size(sum_w) 0.5 $size(sum_nf) "1:1 into the tail line"
segments tail_line 4 "tail line diode, four tail segments"

# REPLICA HALF-CELL
# Half an inverter at half scale, one input held on. The amplifier sets the load gate, vbp, so
# that the low level sits one swing below VDD at the tail line's current.
row -200
heading "REPLICA HALF-CELL AND AMPLIFIER"
mos pfet_01v8 replica_out vbp VDD [expr {$size(load_w) / 2.0}] 0.15 [expr {max(1, $size(load_nf) / 2)}] "triode load, half of an inverter's"
mos nfet_01v8_lvt replica_out VDD replica_tail [expr {$size(input_w) / 2.0}] 0.15 [expr {max(1, $size(input_nf) / 2)}] "input held on, half of an inverter's"
segments replica_tail 2 "half of an inverter tail"
mos nfet_01v8 amp_mirror replica_out amp_tail 2 0.5 2 "amplifier pair, 0.5 um for matching"
mos nfet_01v8 vbp swing_ref amp_tail 2 0.5 2 "amplifier pair, 0.5 um for matching"
mos pfet_01v8_lvt amp_mirror amp_mirror VDD 4 0.5 2 "mirror load, lvt keeps the pair out of triode"
mos pfet_01v8_lvt vbp amp_mirror VDD 4 0.5 2 "mirror load, lvt, drives vbp"
tail amp_tail tail_bias $size(amp_fingers) "amplifier tail, [expr {$size(amp_fingers) / 2}] units, 48 uA for a fast replica loop"

# BAND
row 200
heading "BAND"
mos pfet_01v8 band_n band VDD 1 0.15 1 "band inverter"
mos nfet_01v8 band_n band VSS 0.5 0.15 1 "band inverter"

# CELLS
# Each cell is two SCL inverters with triode loads on vbp and a cross-coupled pair, and a latch
# from the outputs back onto the mid nodes whose tail, on the same line, is switched by band.
set previous ph3
for {set cell 0} {$cell < 4} {incr cell} {
    set base [expr {400 + $cell * 1200}]
    set mid cell${cell}_mid
    set out ph$cell
    # The crossing that closes the ring sits at the first cell's input.
    if {$cell == 0} {
        set first [list ${previous}n ${previous}p]
    } else {
        set first [list ${previous}p ${previous}n]
    }
    foreach stage {1 2} inputs [list $first [list ${mid}p ${mid}n]] \
        drains [list [list ${mid}n ${mid}p] [list ${out}n ${out}p]] {
        set node cell${cell}_tail$stage
        lassign $drains drain_n drain_p
        row [expr {$base + ($stage - 1) * 400}]
        heading "CELL $cell, INVERTER $stage"
        mos pfet_01v8 $drain_p vbp VDD $size(load_w) 0.15 $size(load_nf) "triode load on vbp"
        mos pfet_01v8 $drain_n vbp VDD $size(load_w) 0.15 $size(load_nf) "triode load on vbp"
        mos pfet_01v8 $drain_p $drain_n VDD $size(cross_w) 0.15 1 "cross-coupled, small beside the load"
        mos pfet_01v8 $drain_n $drain_p VDD $size(cross_w) 0.15 1 "cross-coupled, small beside the load"
        mos nfet_01v8_lvt $drain_n [lindex $inputs 0] $node $size(input_w) 0.15 $size(input_nf) "lvt input, full switch at the swing"
        mos nfet_01v8_lvt $drain_p [lindex $inputs 1] $node $size(input_w) 0.15 $size(input_nf) "lvt input, full switch at the swing"
        if {$stage == 1} {
            # In the slow band the latch takes its share of the first tail, so the mid nodes
            # carry one tail current in either band and keep the replica's swing.
            segments $node 3 "tail less the latch share, three segments"
            mos nfet_01v8 $node band_n cell${cell}_share 4 0.15 2 "share switch, off in the slow band"
            segments cell${cell}_share 1 "latch share of the tail, one segment"
        } else {
            segments $node 4 "tail, four segments"
        }
    }
    row [expr {$base + 800}]
    heading "CELL $cell, LATCH"
    mos nfet_01v8_lvt ${mid}n ${out}p cell${cell}_latch_source $size(latch_w) 0.15 1 "latch pair"
    mos nfet_01v8_lvt ${mid}p ${out}n cell${cell}_latch_source $size(latch_w) 0.15 1 "latch pair"
    mos nfet_01v8 cell${cell}_latch_source band cell${cell}_latch 4 0.15 2 "band switch, low drop"
    segments cell${cell}_latch 1 "latch tail, one segment, a quarter of the tail"
    mos pfet_01v8 cell${cell}_latch_source band VDD 0.42 4 1 "weak pull-up holds the latch source when band = 0"
    set previous $out
}

# WIRE LOADS
# From a floorplan sketch of the four cells in a row. Ground is 0.1 fF/um. The p and n lines of
# each pair run side by side, with 0.05 fF/um between them, which counts twice because they
# swing in anti-phase.
row 10000
heading "WIRE LOADS"
for {set cell 0} {$cell < 4} {incr cell} {
    foreach polarity {p n} {
        wire cell${cell}_mid$polarity VSS 1.5f "15 um of met1 inside the cell, to ground"
    }
    wire cell${cell}_midp cell${cell}_midn 0.75f "15 um of met1 beside its anti-phase neighbour"
    if {$cell < 3} {
        foreach polarity {p n} {
            wire ph$cell$polarity VSS 4f "40 um of met2 to the next cell, to ground"
        }
        wire ph${cell}p ph${cell}n 2f "40 um of met2 beside its anti-phase neighbour"
    } else {
        foreach polarity {p n} {
            wire ph$cell$polarity VSS 7f "70 um of met2 back to the first cell, to ground"
        }
        wire ph${cell}p ph${cell}n 3.5f "70 um of met2 beside its anti-phase neighbour"
    }
}
foreach net {ib_ring ifine band code0 code1 code2 code3 code4 code5 tail_line vbp} {
    wire $net VSS 8f "80 um of met2 across four cells, to ground"
}

# PORTS
set ports {
    iopin VDD iopin VSS ipin ib_ring ipin ifine ipin band
    ipin code0 ipin code1 ipin code2 ipin code3 ipin code4 ipin code5
    opin ph0p opin ph0n opin ph1p opin ph1n opin ph2p opin ph2n opin ph3p opin ph3n
}

puts "v {xschem version=3.4.5 file_version=1.2}"
foreach line {G K V S E} {
    puts "$line {}"
}
set y -3000
set count 0
foreach {kind net} $ports {
    incr count
    puts [format {C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}} $kind $y $count $net]
    incr y 20
}
puts {T {Delay cell after "A 3.48ps Jitter @ 1.45GHz Fully Differential Dual band DCO with a new Reconfigurable Delay Cell", Section II.B, with the loads held at a constant swing by a replica bias. Here the latch on (band = 1) gives the slow band. Generated by scripts/ring_core_schematic.tcl.} 0 -3300 0 0 0.3 0.3 {}}
foreach line $devices {
    puts $line
}
foreach line $texts {
    puts $line
}
