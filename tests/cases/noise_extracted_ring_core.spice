* ring_core, extracted by the project
* ring_core
.subckt ring_core VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail
X0 VSS ib_ring ib_ring VSS sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=3 mult=4 m=4
X1 ib_v2i ib_v2i VSS VSS sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=3 mult=4 m=4
X2 VSS ifine ifine VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2 mult=4 m=4
X3 ib_ring filt_fast vtail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X4 vtail filt_fast_b ib_v2i VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X5 swing_ref filt_fast_b swing_top VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X6 VDD vbp replica_out VDD sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15 mult=96 m=96
X7 VSS vtail replica_5 VSS sky130_fd_pr__nfet_01v8 ad=0.087 pd=0.89 as=0.087 ps=0.89 w=0.6 l=3.73 mult=480 m=480
X8 amp_mirror replica_out amp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 mult=4 m=4
X9 VDD amp_mirror vbp VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 mult=4 m=4
X10 VDD vbp_zero VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=5 l=5 mult=8 m=8
X11 VSS vtail swing_top VSS sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=3 mult=12 m=12
X12 x1_sum1 swing_mid x1_tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.044 pd=7.78 as=0.522 ps=3.89 w=3.6 l=0.3 mult=6 m=6
X13 VSS vtail x2_tail1_4 VSS sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=3 mult=16 m=16
X14 VDD code3_b x0_tail2_3 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
X15 x3_share band_n x3_tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3.5 l=0.15 mult=2 m=2
X16 VDD ph2p ph2n VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X17 x0_midn ph3p x0_tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=6 m=6
X18 x2_latch band x2_share VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=3.5 l=0.15 mult=2 m=2
X19 VSS code4 code4_b VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1 mult=1 m=1
X20 VDD band band_n VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1 mult=1 m=1
X21 VSS filt_fast filt_fast_b VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1 mult=1 m=1
X1021 swing_top swing_ref VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.80341k
X1301 swing_ref VDD sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1577 swing_mid swing_top VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X2059 ib_v2i vtail VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.00367k
X2376 VDD swing_mid VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.9
X2593 vbp vbp_zero VSS sky130_fd_pr__res_high_po_1p41 l=1.41
X364 VSS swing_top VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.95
C0 ph0p VSS 4.1f
Cw12 x1_midp x1_midn 0.8f
.ends ring_core
