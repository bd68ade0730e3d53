v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -1400 -900 0 0 0.2 0.2 {}
T {unit diode, L = 8 for output resistance} -1360 -170 0 0 0.2 0.2 {}
T {replica of the branch enable} -1360 130 0 0 0.2 0.2 {}
T {unit mirror into PMOS diode} -1060 -170 0 0 0.2 0.2 {}
T {replica of the branch enable} -1060 130 0 0 0.2 0.2 {}
T {unit PMOS diode, L = 4 for output resistance} -1060 -470 0 0 0.2 0.2 {}
T {replica of the branch enable} -1060 -770 0 0 0.2 0.2 {}
T {DUMMY BUFFER} -800 -900 0 0 0.2 0.2 {}
T {2 units of tail} -610 280 0 0 0.2 0.2 {}
T {lvt pair keeps 0.45 V input range} -760 -20 0 0 0.2 0.2 {}
T {pair, weak inversion for gm} -460 -20 0 0 0.2 0.2 {}
T {lvt load for headroom at 1.35 V} -760 -320 0 0 0.2 0.2 {}
T {2x L for gain} -460 -320 0 0 0.2 0.2 {}
T {holds vdum during the steering edges, 800 fF} -280 280 0 0 0.2 0.2 {}
T {BRANCH 0} 100 -900 0 0 0.2 0.2 {}
T {kit inverter, static} 60 -880 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 140 -770 0 0 0.2 0.2 {}
T {1 unit of UP source, L = 4} 140 -620 0 0 0.2 0.2 {}
T {UP steering, 3 um a unit for headroom} 140 -420 0 0 0.2 0.2 {}
T {dummy side, as UP steering} 440 -420 0 0 0.2 0.2 {}
T {DN steering, lvt to close the gap at the edges} 140 -20 0 0 0.2 0.2 {}
T {dummy side, as DN steering} 440 -20 0 0 0.2 0.2 {}
T {1 unit of DN source, L = 8} 140 180 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 140 380 0 0 0.2 0.2 {}
T {BRANCH 1} 1000 -900 0 0 0.2 0.2 {}
T {kit inverter, static} 960 -880 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 1040 -770 0 0 0.2 0.2 {}
T {2 units of UP source} 1040 -620 0 0 0.2 0.2 {}
T {UP steering, 3 um a unit for headroom} 1040 -420 0 0 0.2 0.2 {}
T {dummy side, as UP steering} 1340 -420 0 0 0.2 0.2 {}
T {DN steering, lvt to close the gap at the edges} 1040 -20 0 0 0.2 0.2 {}
T {dummy side, as DN steering} 1340 -20 0 0 0.2 0.2 {}
T {2 units of DN source} 1040 180 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 1040 380 0 0 0.2 0.2 {}
T {BRANCH 2} 1900 -900 0 0 0.2 0.2 {}
T {kit inverter, static} 1860 -880 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 1940 -770 0 0 0.2 0.2 {}
T {4 units of UP source} 1940 -620 0 0 0.2 0.2 {}
T {UP steering, 3 um a unit for headroom} 1940 -420 0 0 0.2 0.2 {}
T {dummy side, as UP steering} 2240 -420 0 0 0.2 0.2 {}
T {DN steering, lvt to close the gap at the edges} 1940 -20 0 0 0.2 0.2 {}
T {dummy side, as DN steering} 2240 -20 0 0 0.2 0.2 {}
T {4 units of DN source} 1940 180 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 1940 380 0 0 0.2 0.2 {}
T {BRANCH 3} 2800 -900 0 0 0.2 0.2 {}
T {kit inverter, static} 2760 -880 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 2840 -770 0 0 0.2 0.2 {}
T {8 units of UP source} 2840 -620 0 0 0.2 0.2 {}
T {UP steering, 3 um a unit for headroom} 2840 -420 0 0 0.2 0.2 {}
T {dummy side, as UP steering} 3140 -420 0 0 0.2 0.2 {}
T {DN steering, lvt to close the gap at the edges} 2840 -20 0 0 0.2 0.2 {}
T {dummy side, as DN steering} 3140 -20 0 0 0.2 0.2 {}
T {8 units of DN source} 2840 180 0 0 0.2 0.2 {}
T {enable, wide for a small drop} 2840 380 0 0 0.2 0.2 {}
T {wire load: 150 um of met2 at 0.1 fF/um, branch row to filter} 3820 -620 0 0 0.2 0.2 {}
T {wire load: 100 um of met2 at 0.1 fF/um, branch row} 3820 -320 0 0 0.2 0.2 {}
T {wire load: 100 um of met1 at 0.1 fF/um, gate bus} 3820 -20 0 0 0.2 0.2 {}
T {wire load: 100 um of met1 at 0.1 fF/um, gate bus} 4120 -620 0 0 0.2 0.2 {}
T {wire load: 100 um of met1 at 0.1 fF/um, gate bus} 4120 -320 0 0 0.2 0.2 {}
T {wire load: 100 um of met1 at 0.1 fF/um, gate bus} 4120 -20 0 0 0.2 0.2 {}
T {wire load: 200 um of met1 at 0.1 fF/um, source gates} 4420 -620 0 0 0.2 0.2 {}
T {wire load: 200 um of met1 at 0.1 fF/um, source gates} 4420 -320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -920 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -900 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -880 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -860 0 0 {name=p7 lab=icp0}
C {ipin.sym} -400 -840 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 -820 0 0 {name=p9 lab=icp2}
C {ipin.sym} -400 -800 0 0 {name=p10 lab=icp3}
C {ipin.sym} -400 -780 0 0 {name=p11 lab=ib_cp}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -150 0 0 {name=M1 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -150 0 0 {name=l1 lab=ib_cp}
C {lab_pin.sym} -1380 -180 0 0 {name=l2 lab=ib_cp}
C {lab_pin.sym} -1380 -120 0 0 {name=l3 lab=nrep1}
C {lab_pin.sym} -1380 -150 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1400 150 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 150 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -1380 120 0 0 {name=l6 lab=nrep1}
C {lab_pin.sym} -1380 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -1380 150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -150 0 0 {name=M3 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -150 0 0 {name=l9 lab=ib_cp}
C {lab_pin.sym} -1080 -180 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -1080 -120 0 0 {name=l11 lab=nrep2}
C {lab_pin.sym} -1080 -150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 150 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 150 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -1080 120 0 0 {name=l14 lab=nrep2}
C {lab_pin.sym} -1080 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -1080 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -450 0 0 {name=M5 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -450 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} -1080 -480 0 0 {name=l18 lab=prep}
C {lab_pin.sym} -1080 -420 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} -1080 -450 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -750 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -750 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -1080 -780 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -1080 -720 0 0 {name=l23 lab=prep}
C {lab_pin.sym} -1080 -750 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 300 0 0 {name=M7 L=8 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -670 300 0 0 {name=l25 lab=ib_cp}
C {lab_pin.sym} -630 270 0 0 {name=l26 lab=otail}
C {lab_pin.sym} -630 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -630 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 0 0 0 {name=M8 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 0 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} -780 -30 0 0 {name=l30 lab=omir}
C {lab_pin.sym} -780 30 0 0 {name=l31 lab=otail}
C {lab_pin.sym} -780 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 0 0 0 {name=M9 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l33 lab=vdum}
C {lab_pin.sym} -480 -30 0 0 {name=l34 lab=vdum}
C {lab_pin.sym} -480 30 0 0 {name=l35 lab=otail}
C {lab_pin.sym} -480 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -300 0 0 {name=M10 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 -300 0 0 {name=l37 lab=omir}
C {lab_pin.sym} -780 -330 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -780 -270 0 0 {name=l39 lab=omir}
C {lab_pin.sym} -780 -300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -300 0 0 {name=M11 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -300 0 0 {name=l41 lab=omir}
C {lab_pin.sym} -480 -330 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -480 -270 0 0 {name=l43 lab=vdum}
C {lab_pin.sym} -480 -300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l45 lab=vdum}
C {lab_pin.sym} -300 330 0 0 {name=l46 lab=VSS}
C {sky130_stdcells/inv_1.sym} 100 -840 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -840 0 0 {name=l47 lab=icp0}
C {lab_pin.sym} 140 -840 0 0 {name=l48 lab=icpb0}
C {sky130_fd_pr/pfet_01v8.sym} 100 -750 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -750 0 0 {name=l49 lab=icpb0}
C {lab_pin.sym} 120 -780 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 120 -720 0 0 {name=l51 lab=pen0}
C {lab_pin.sym} 120 -750 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M21 L=4 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 120 -630 0 0 {name=l54 lab=pen0}
C {lab_pin.sym} 120 -570 0 0 {name=l55 lab=pcur0}
C {lab_pin.sym} 120 -600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 120 -430 0 0 {name=l58 lab=pcur0}
C {lab_pin.sym} 120 -370 0 0 {name=l59 lab=vctrl}
C {lab_pin.sym} 120 -400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l61 lab=up}
C {lab_pin.sym} 420 -430 0 0 {name=l62 lab=pcur0}
C {lab_pin.sym} 420 -370 0 0 {name=l63 lab=vdum}
C {lab_pin.sym} 420 -400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 120 -30 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 120 30 0 0 {name=l67 lab=ncur0}
C {lab_pin.sym} 120 0 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l69 lab=dnb}
C {lab_pin.sym} 420 -30 0 0 {name=l70 lab=vdum}
C {lab_pin.sym} 420 30 0 0 {name=l71 lab=ncur0}
C {lab_pin.sym} 420 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M26 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l73 lab=ib_cp}
C {lab_pin.sym} 120 170 0 0 {name=l74 lab=ncur0}
C {lab_pin.sym} 120 230 0 0 {name=l75 lab=nen0}
C {lab_pin.sym} 120 200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l77 lab=icp0}
C {lab_pin.sym} 120 370 0 0 {name=l78 lab=nen0}
C {lab_pin.sym} 120 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l80 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1000 -840 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -840 0 0 {name=l81 lab=icp1}
C {lab_pin.sym} 1040 -840 0 0 {name=l82 lab=icpb1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -750 0 0 {name=M30 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -750 0 0 {name=l83 lab=icpb1}
C {lab_pin.sym} 1020 -780 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1020 -720 0 0 {name=l85 lab=pen1}
C {lab_pin.sym} 1020 -750 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M31 L=4 W=96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l87 lab=vbp}
C {lab_pin.sym} 1020 -630 0 0 {name=l88 lab=pen1}
C {lab_pin.sym} 1020 -570 0 0 {name=l89 lab=pcur1}
C {lab_pin.sym} 1020 -600 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M32 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l91 lab=upb}
C {lab_pin.sym} 1020 -430 0 0 {name=l92 lab=pcur1}
C {lab_pin.sym} 1020 -370 0 0 {name=l93 lab=vctrl}
C {lab_pin.sym} 1020 -400 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M33 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l95 lab=up}
C {lab_pin.sym} 1320 -430 0 0 {name=l96 lab=pcur1}
C {lab_pin.sym} 1320 -370 0 0 {name=l97 lab=vdum}
C {lab_pin.sym} 1320 -400 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M34 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1020 -30 0 0 {name=l100 lab=vctrl}
C {lab_pin.sym} 1020 30 0 0 {name=l101 lab=ncur1}
C {lab_pin.sym} 1020 0 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M35 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l103 lab=dnb}
C {lab_pin.sym} 1320 -30 0 0 {name=l104 lab=vdum}
C {lab_pin.sym} 1320 30 0 0 {name=l105 lab=ncur1}
C {lab_pin.sym} 1320 0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M36 L=8 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l107 lab=ib_cp}
C {lab_pin.sym} 1020 170 0 0 {name=l108 lab=ncur1}
C {lab_pin.sym} 1020 230 0 0 {name=l109 lab=nen1}
C {lab_pin.sym} 1020 200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M37 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l111 lab=icp1}
C {lab_pin.sym} 1020 370 0 0 {name=l112 lab=nen1}
C {lab_pin.sym} 1020 430 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l114 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1900 -840 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 -840 0 0 {name=l115 lab=icp2}
C {lab_pin.sym} 1940 -840 0 0 {name=l116 lab=icpb2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -750 0 0 {name=M40 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -750 0 0 {name=l117 lab=icpb2}
C {lab_pin.sym} 1920 -780 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1920 -720 0 0 {name=l119 lab=pen2}
C {lab_pin.sym} 1920 -750 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=M41 L=4 W=192 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -600 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 1920 -630 0 0 {name=l122 lab=pen2}
C {lab_pin.sym} 1920 -570 0 0 {name=l123 lab=pcur2}
C {lab_pin.sym} 1920 -600 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M42 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l125 lab=upb}
C {lab_pin.sym} 1920 -430 0 0 {name=l126 lab=pcur2}
C {lab_pin.sym} 1920 -370 0 0 {name=l127 lab=vctrl}
C {lab_pin.sym} 1920 -400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M43 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l129 lab=up}
C {lab_pin.sym} 2220 -430 0 0 {name=l130 lab=pcur2}
C {lab_pin.sym} 2220 -370 0 0 {name=l131 lab=vdum}
C {lab_pin.sym} 2220 -400 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=M44 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 1920 -30 0 0 {name=l134 lab=vctrl}
C {lab_pin.sym} 1920 30 0 0 {name=l135 lab=ncur2}
C {lab_pin.sym} 1920 0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M45 L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l137 lab=dnb}
C {lab_pin.sym} 2220 -30 0 0 {name=l138 lab=vdum}
C {lab_pin.sym} 2220 30 0 0 {name=l139 lab=ncur2}
C {lab_pin.sym} 2220 0 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M46 L=8 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l141 lab=ib_cp}
C {lab_pin.sym} 1920 170 0 0 {name=l142 lab=ncur2}
C {lab_pin.sym} 1920 230 0 0 {name=l143 lab=nen2}
C {lab_pin.sym} 1920 200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M47 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 400 0 0 {name=l145 lab=icp2}
C {lab_pin.sym} 1920 370 0 0 {name=l146 lab=nen2}
C {lab_pin.sym} 1920 430 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1920 400 0 0 {name=l148 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2800 -840 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2760 -840 0 0 {name=l149 lab=icp3}
C {lab_pin.sym} 2840 -840 0 0 {name=l150 lab=icpb3}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -750 0 0 {name=M50 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -750 0 0 {name=l151 lab=icpb3}
C {lab_pin.sym} 2820 -780 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 2820 -720 0 0 {name=l153 lab=pen3}
C {lab_pin.sym} 2820 -750 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=M51 L=4 W=384 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -600 0 0 {name=l155 lab=vbp}
C {lab_pin.sym} 2820 -630 0 0 {name=l156 lab=pen3}
C {lab_pin.sym} 2820 -570 0 0 {name=l157 lab=pcur3}
C {lab_pin.sym} 2820 -600 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M52 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=l159 lab=upb}
C {lab_pin.sym} 2820 -430 0 0 {name=l160 lab=pcur3}
C {lab_pin.sym} 2820 -370 0 0 {name=l161 lab=vctrl}
C {lab_pin.sym} 2820 -400 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=M53 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -400 0 0 {name=l163 lab=up}
C {lab_pin.sym} 3120 -430 0 0 {name=l164 lab=pcur3}
C {lab_pin.sym} 3120 -370 0 0 {name=l165 lab=vdum}
C {lab_pin.sym} 3120 -400 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M54 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l167 lab=dn}
C {lab_pin.sym} 2820 -30 0 0 {name=l168 lab=vctrl}
C {lab_pin.sym} 2820 30 0 0 {name=l169 lab=ncur3}
C {lab_pin.sym} 2820 0 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 0 0 0 {name=M55 L=0.15 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 0 0 0 {name=l171 lab=dnb}
C {lab_pin.sym} 3120 -30 0 0 {name=l172 lab=vdum}
C {lab_pin.sym} 3120 30 0 0 {name=l173 lab=ncur3}
C {lab_pin.sym} 3120 0 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M56 L=8 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=l175 lab=ib_cp}
C {lab_pin.sym} 2820 170 0 0 {name=l176 lab=ncur3}
C {lab_pin.sym} 2820 230 0 0 {name=l177 lab=nen3}
C {lab_pin.sym} 2820 200 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M57 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l179 lab=icp3}
C {lab_pin.sym} 2820 370 0 0 {name=l180 lab=nen3}
C {lab_pin.sym} 2820 430 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l182 lab=VSS}
C {capa.sym} 3800 -600 0 0 {name=Cwire1 m=1 value=15f}
C {lab_pin.sym} 3800 -630 0 0 {name=l183 lab=vctrl}
C {lab_pin.sym} 3800 -570 0 0 {name=l184 lab=VSS}
C {capa.sym} 3800 -300 0 0 {name=Cwire2 m=1 value=10f}
C {lab_pin.sym} 3800 -330 0 0 {name=l185 lab=vdum}
C {lab_pin.sym} 3800 -270 0 0 {name=l186 lab=VSS}
C {capa.sym} 3800 0 0 0 {name=Cwire3 m=1 value=10f}
C {lab_pin.sym} 3800 -30 0 0 {name=l187 lab=up}
C {lab_pin.sym} 3800 30 0 0 {name=l188 lab=VSS}
C {capa.sym} 4100 -600 0 0 {name=Cwire4 m=1 value=10f}
C {lab_pin.sym} 4100 -630 0 0 {name=l189 lab=upb}
C {lab_pin.sym} 4100 -570 0 0 {name=l190 lab=VSS}
C {capa.sym} 4100 -300 0 0 {name=Cwire5 m=1 value=10f}
C {lab_pin.sym} 4100 -330 0 0 {name=l191 lab=dn}
C {lab_pin.sym} 4100 -270 0 0 {name=l192 lab=VSS}
C {capa.sym} 4100 0 0 0 {name=Cwire6 m=1 value=10f}
C {lab_pin.sym} 4100 -30 0 0 {name=l193 lab=dnb}
C {lab_pin.sym} 4100 30 0 0 {name=l194 lab=VSS}
C {capa.sym} 4400 -600 0 0 {name=Cwire7 m=1 value=20f}
C {lab_pin.sym} 4400 -630 0 0 {name=l195 lab=vbp}
C {lab_pin.sym} 4400 -570 0 0 {name=l196 lab=VSS}
C {capa.sym} 4400 -300 0 0 {name=Cwire8 m=1 value=20f}
C {lab_pin.sym} 4400 -330 0 0 {name=l197 lab=ib_cp}
C {lab_pin.sym} 4400 -270 0 0 {name=l198 lab=VSS}
