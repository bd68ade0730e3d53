ring_core held block bench: the ring held in one switched state, swings, currents and headroom

* The ring's operating point with cell 3's outputs forced, so that cells 0 to 2 sit switched and
* cell 1, driven by cell 0, is read as a cell of the running ring at the end of a half period. Its
* two inverters' swings are read against the replica's, which the amplifier sets through vbp, and
* each tail's and cascode's headroom is its Vds less its Vdsat (review X1 and X2). Points: the fast
* band's code 63 at 70 uA of ifine (the top), code 0 at 20 uA, and the slow band's code 0 at 20
* and 70 uA (review X5) and code 63 at 70 uA. Device parameters need --schematic:
*   signoff sim signoff/pll.toml ring_core_held --corner ss_hot --schematic

* SUPPLIES, BIAS AND FINE CURRENT
vsup VDD 0 {vdd}
vss VSS 0 0
iref VDD ib_ring 40u
iref_v2i VDD ib_v2i 40u
ifn VDD ifine {ifn}
vfilt filt_fast 0 {vdd}

* CODE AND BAND, SET BY EACH POINT BELOW
.param c0=1 c1=1 c2=1 c3=1 c4=1 c5=1 bnd=0 ifn=70u
vc0 code0 0 {vdd*c0}
vc1 code1 0 {vdd*c1}
vc2 code2 0 {vdd*c2}
vc3 code3 0 {vdd*c3}
vc4 code4 0 {vdd*c4}
vc5 code5 0 {vdd*c5}
vband band 0 {vdd*bnd}

* RING HELD SWITCHED
vh ph3n 0 {vdd}
vl ph3p 0 {vdd-0.45}
xdut VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core

.control

* fast_c63_i70
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
alterparam bnd=0
alterparam ifn=70u
reset
op
let swing_inv1 = abs(v(xdut.x1.midp)-v(xdut.x1.midn))
let swing_inv2 = abs(v(ph1p)-v(ph1n))
let swing_replica = v(vdd)-v(xdut.replica_out)
let r1 = swing_inv1/swing_replica
let r2 = swing_inv2/swing_replica
echo "held_swing_inv1_fast_c63_i70_v = $&swing_inv1"
echo "held_swing_inv2_fast_c63_i70_v = $&swing_inv2"
echo "held_swing_replica_fast_c63_i70_v = $&swing_replica"
echo "held_swing_inv1_over_replica_fast_c63_i70 = $&r1"
echo "held_swing_inv2_over_replica_fast_c63_i70 = $&r2"
let i1 = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i2 = (@m.xdut.x1.xm35.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let ir = @m.xdut.xm51.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/12
echo "held_pair_inv1_fast_c63_i70_ua = $&i1"
echo "held_pair_inv2_fast_c63_i70_ua = $&i2"
echo "held_replica_per_inverter_fast_c63_i70_ua = $&ir"
let hr = (abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_bit5_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_base_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_cascode_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_share_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_bit5_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_base_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv2_cascode_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_bit5_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_base_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_replica_cascode_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv1_load_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv2_load_fast_c63_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_replica_load_fast_c63_i70_mv = $&hr"
* fast_c0_i20
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam bnd=0
alterparam ifn=20u
reset
op
let swing_inv1 = abs(v(xdut.x1.midp)-v(xdut.x1.midn))
let swing_inv2 = abs(v(ph1p)-v(ph1n))
let swing_replica = v(vdd)-v(xdut.replica_out)
let r1 = swing_inv1/swing_replica
let r2 = swing_inv2/swing_replica
echo "held_swing_inv1_fast_c0_i20_v = $&swing_inv1"
echo "held_swing_inv2_fast_c0_i20_v = $&swing_inv2"
echo "held_swing_replica_fast_c0_i20_v = $&swing_replica"
echo "held_swing_inv1_over_replica_fast_c0_i20 = $&r1"
echo "held_swing_inv2_over_replica_fast_c0_i20 = $&r2"
let i1 = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i2 = (@m.xdut.x1.xm35.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let ir = @m.xdut.xm51.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/12
echo "held_pair_inv1_fast_c0_i20_ua = $&i1"
echo "held_pair_inv2_fast_c0_i20_ua = $&i2"
echo "held_replica_per_inverter_fast_c0_i20_ua = $&ir"
* slow_c0_i20
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam bnd=1
alterparam ifn=20u
reset
op
let swing_inv1 = abs(v(xdut.x1.midp)-v(xdut.x1.midn))
let swing_inv2 = abs(v(ph1p)-v(ph1n))
let swing_replica = v(vdd)-v(xdut.replica_out)
let r1 = swing_inv1/swing_replica
let r2 = swing_inv2/swing_replica
echo "held_swing_inv1_slow_c0_i20_v = $&swing_inv1"
echo "held_swing_inv2_slow_c0_i20_v = $&swing_inv2"
echo "held_swing_replica_slow_c0_i20_v = $&swing_replica"
echo "held_swing_inv1_over_replica_slow_c0_i20 = $&r1"
echo "held_swing_inv2_over_replica_slow_c0_i20 = $&r2"
let i1 = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i2 = (@m.xdut.x1.xm35.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let ir = @m.xdut.xm51.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/12
echo "held_pair_inv1_slow_c0_i20_ua = $&i1"
echo "held_pair_inv2_slow_c0_i20_ua = $&i2"
echo "held_replica_per_inverter_slow_c0_i20_ua = $&ir"
let hr = (abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_bit5_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_base_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_cascode_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_share_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_bit5_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_base_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv2_cascode_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_bit5_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_base_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_replica_cascode_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv1_load_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv2_load_slow_c0_i20_mv = $&hr"
let hr = (abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_replica_load_slow_c0_i20_mv = $&hr"
let sh = @m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id]/(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id])*100
echo "latch_share_slow_c0_i20_pct = $&sh"
* slow_c0_i70
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam bnd=1
alterparam ifn=70u
reset
op
let swing_inv1 = abs(v(xdut.x1.midp)-v(xdut.x1.midn))
let swing_inv2 = abs(v(ph1p)-v(ph1n))
let swing_replica = v(vdd)-v(xdut.replica_out)
let r1 = swing_inv1/swing_replica
let r2 = swing_inv2/swing_replica
echo "held_swing_inv1_slow_c0_i70_v = $&swing_inv1"
echo "held_swing_inv2_slow_c0_i70_v = $&swing_inv2"
echo "held_swing_replica_slow_c0_i70_v = $&swing_replica"
echo "held_swing_inv1_over_replica_slow_c0_i70 = $&r1"
echo "held_swing_inv2_over_replica_slow_c0_i70 = $&r2"
let i1 = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i2 = (@m.xdut.x1.xm35.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let ir = @m.xdut.xm51.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/12
echo "held_pair_inv1_slow_c0_i70_ua = $&i1"
echo "held_pair_inv2_slow_c0_i70_ua = $&i2"
echo "held_replica_per_inverter_slow_c0_i70_ua = $&ir"
let hr = (abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm18.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_bit5_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv1_base_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_cascode_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv1_share_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm44.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_bit5_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x1.xm37.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_inv2_base_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.x1.xm60.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_inv2_cascode_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm59.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_bit5_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm52.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "headroom_replica_base_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm78.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "headroom_replica_cascode_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv1_load_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x1.xm31.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_inv2_load_slow_c0_i70_mv = $&hr"
let hr = (abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm50.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "headroom_replica_load_slow_c0_i70_mv = $&hr"
let sh = @m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id]/(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id])*100
echo "latch_share_slow_c0_i70_pct = $&sh"
* slow_c63_i70
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
alterparam bnd=1
alterparam ifn=70u
reset
op
let swing_inv1 = abs(v(xdut.x1.midp)-v(xdut.x1.midn))
let swing_inv2 = abs(v(ph1p)-v(ph1n))
let swing_replica = v(vdd)-v(xdut.replica_out)
let r1 = swing_inv1/swing_replica
let r2 = swing_inv2/swing_replica
echo "held_swing_inv1_slow_c63_i70_v = $&swing_inv1"
echo "held_swing_inv2_slow_c63_i70_v = $&swing_inv2"
echo "held_swing_replica_slow_c63_i70_v = $&swing_replica"
echo "held_swing_inv1_over_replica_slow_c63_i70 = $&r1"
echo "held_swing_inv2_over_replica_slow_c63_i70 = $&r2"
let i1 = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let i2 = (@m.xdut.x1.xm35.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm36.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let ir = @m.xdut.xm51.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/12
echo "held_pair_inv1_slow_c63_i70_ua = $&i1"
echo "held_pair_inv2_slow_c63_i70_ua = $&i2"
echo "held_replica_per_inverter_slow_c63_i70_ua = $&ir"
let sh = @m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id]/(@m.xdut.x1.xm7.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdut.x1.xm8.msky130_fd_pr__nfet_01v8_lvt[id])*100
echo "latch_share_slow_c63_i70_pct = $&sh"
.endc
.end
