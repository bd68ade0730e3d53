v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -640 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -500 -610 0 0 {name=p4 lab=vlo}
C {ipin.sym} -500 -580 0 0 {name=p5 lab=vmid}
C {ipin.sym} -500 -550 0 0 {name=p6 lab=vhi}
C {ipin.sym} -500 -520 0 0 {name=p7 lab=hold}
C {ipin.sym} -500 -490 0 0 {name=p8 lab=hold_sel0}
C {ipin.sym} -500 -460 0 0 {name=p9 lab=hold_sel1}
T {LOOP FILTER} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -260 0 0 {name=R1 L=68.27 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -290 0 1 {name=l10 lab=vctrl}
C {lab_pin.sym} 0 -230 0 1 {name=l11 lab=vc1}
C {lab_pin.sym} -20 -260 0 0 {name=l12 lab=VSS}
T {16 kohm, res_high_po 1.41 um wide} 70 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -260 0 0 {name=C2 model=cap_mim_m3_1 W=23.8 L=23.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 1 {name=l13 lab=vctrl}
C {lab_pin.sym} 300 -230 0 1 {name=l14 lab=VSS}
T {1.15 pF, 1.2 pF with wiring and switches} 370 -270 0 0 0.2 0.2 {}
T {C1 is 17 units of 29.55 um square, 1.76 pF each, 30 pF in all} -20 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l15 lab=vc1}
C {lab_pin.sym} 0 50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 20 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -10 0 1 {name=l17 lab=vc1}
C {lab_pin.sym} 160 50 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 20 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l19 lab=vc1}
C {lab_pin.sym} 320 50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 20 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -10 0 1 {name=l21 lab=vc1}
C {lab_pin.sym} 480 50 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 20 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -10 0 1 {name=l23 lab=vc1}
C {lab_pin.sym} 640 50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 20 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -10 0 1 {name=l25 lab=vc1}
C {lab_pin.sym} 800 50 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 20 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -10 0 1 {name=l27 lab=vc1}
C {lab_pin.sym} 960 50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 20 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 1 {name=l29 lab=vc1}
C {lab_pin.sym} 1120 50 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 20 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -10 0 1 {name=l31 lab=vc1}
C {lab_pin.sym} 1280 50 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l33 lab=vc1}
C {lab_pin.sym} 0 230 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 1 {name=l35 lab=vc1}
C {lab_pin.sym} 160 230 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=vc1}
C {lab_pin.sym} 320 230 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l39 lab=vc1}
C {lab_pin.sym} 480 230 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l41 lab=vc1}
C {lab_pin.sym} 640 230 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l43 lab=vc1}
C {lab_pin.sym} 800 230 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l45 lab=vc1}
C {lab_pin.sym} 960 230 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.55 L=29.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l47 lab=vc1}
C {lab_pin.sym} 1120 230 0 1 {name=l48 lab=VSS}
T {HOLD DECODE} 1580 -400 0 0 0.3 0.3 {}
C {sky130_stdcells/nor3b_1.sym} 1700 -280 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 -320 0 0 {name=l49 lab=hold_sel0}
C {lab_pin.sym} 1640 -280 0 0 {name=l50 lab=hold_sel1}
C {lab_pin.sym} 1640 -240 0 0 {name=l51 lab=hold}
C {lab_pin.sym} 1760 -280 0 1 {name=l52 lab=hold_mid}
T {00 selects vmid, unit cells} 1640 -220 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1700 -80 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 -120 0 0 {name=l53 lab=hold_sel1}
C {lab_pin.sym} 1640 -80 0 0 {name=l54 lab=hold_sel0}
C {lab_pin.sym} 1640 -40 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 1760 -80 0 1 {name=l56 lab=hold_lo}
T {01 selects vlo} 1640 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1700 120 0 0 {name=XD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1640 80 0 0 {name=l57 lab=hold_sel0}
C {lab_pin.sym} 1640 120 0 0 {name=l58 lab=hold_sel1}
C {lab_pin.sym} 1640 160 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 1760 120 0 1 {name=l60 lab=hold_hi}
T {10 selects vhi, 11 selects none} 1640 180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 -280 0 0 {name=XD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 -280 0 0 {name=l61 lab=hold_mid}
C {lab_pin.sym} 2040 -280 0 1 {name=l62 lab=hold_mid_b}
T {drives 20 um of gate} 1940 -220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 -80 0 0 {name=XD5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 -80 0 0 {name=l63 lab=hold_lo}
C {lab_pin.sym} 2040 -80 0 1 {name=l64 lab=hold_lo_b}
T {drives 20 um of gate} 1940 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 120 0 0 {name=XD6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 120 0 0 {name=l65 lab=hold_hi}
C {lab_pin.sym} 2040 120 0 1 {name=l66 lab=hold_hi_b}
T {drives 20 um of gate} 1940 180 0 0 0.2 0.2 {}
T {HOLD SWITCHES} -20 440 0 0 0.3 0.3 {}
T {Each tap closes two gates: a small one on vctrl and a wide one on vc1, because R1 C1 is 480 ns.} -20 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=vmid}
C {lab_pin.sym} 20 630 0 1 {name=l68 lab=vctrl}
C {lab_pin.sym} 20 600 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=hold_mid}
T {small, C2 settles in ns} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MS2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l71 lab=vmid}
C {lab_pin.sym} 320 630 0 1 {name=l72 lab=vctrl}
C {lab_pin.sym} 320 600 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l74 lab=hold_mid_b}
T {lvt for mid-rail taps} 370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MS3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l75 lab=vmid}
C {lab_pin.sym} 720 630 0 1 {name=l76 lab=vc1}
C {lab_pin.sym} 720 600 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l78 lab=hold_mid}
T {lvt, Ron well below the tap} 770 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MS4 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l79 lab=vmid}
C {lab_pin.sym} 1020 630 0 1 {name=l80 lab=vc1}
C {lab_pin.sym} 1020 600 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=hold_mid_b}
T {2x the nfet, min lvt L} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l83 lab=vlo}
C {lab_pin.sym} 20 830 0 1 {name=l84 lab=vctrl}
C {lab_pin.sym} 20 800 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=hold_lo}
T {small, C2 settles in ns} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MS6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l87 lab=vlo}
C {lab_pin.sym} 320 830 0 1 {name=l88 lab=vctrl}
C {lab_pin.sym} 320 800 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l90 lab=hold_lo_b}
T {lvt for mid-rail taps} 370 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MS7 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l91 lab=vlo}
C {lab_pin.sym} 720 830 0 1 {name=l92 lab=vc1}
C {lab_pin.sym} 720 800 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l94 lab=hold_lo}
T {lvt, Ron well below the tap} 770 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MS8 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l95 lab=vlo}
C {lab_pin.sym} 1020 830 0 1 {name=l96 lab=vc1}
C {lab_pin.sym} 1020 800 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l98 lab=hold_lo_b}
T {2x the nfet, min lvt L} 1070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l99 lab=vhi}
C {lab_pin.sym} 20 1030 0 1 {name=l100 lab=vctrl}
C {lab_pin.sym} 20 1000 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=hold_hi}
T {small, C2 settles in ns} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MS10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l103 lab=vhi}
C {lab_pin.sym} 320 1030 0 1 {name=l104 lab=vctrl}
C {lab_pin.sym} 320 1000 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l106 lab=hold_hi_b}
T {lvt for mid-rail taps} 370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=MS11 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l107 lab=vhi}
C {lab_pin.sym} 720 1030 0 1 {name=l108 lab=vc1}
C {lab_pin.sym} 720 1000 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 680 1000 0 0 {name=l110 lab=hold_hi}
T {lvt, Ron well below the tap} 770 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MS12 L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l111 lab=vhi}
C {lab_pin.sym} 1020 1030 0 1 {name=l112 lab=vc1}
C {lab_pin.sym} 1020 1000 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l114 lab=hold_hi_b}
T {2x the nfet, min lvt L} 1070 990 0 0 0.2 0.2 {}
T {WIRE LOADS} 1580 440 0 0 0.3 0.3 {}
C {capa.sym} 1700 600 0 0 {name=Cwire1 m=1 value=30f}
C {lab_pin.sym} 1700 570 0 1 {name=l115 lab=vctrl}
C {lab_pin.sym} 1700 630 0 1 {name=l116 lab=VSS}
T {wire load: 300 um of met2 at 0.1 fF/um from cp, v2i and wincomp, floorplan sketch} 1770 590 0 0 0.2 0.2 {}
