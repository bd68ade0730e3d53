v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -1260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -1240 0 0 {name=p3 lab=inp}
C {ipin.sym} -1400 -1220 0 0 {name=p4 lab=inn}
C {opin.sym} -1400 -1200 0 0 {name=p5 lab=outp}
C {opin.sym} -1400 -1180 0 0 {name=p6 lab=outn}
C {ipin.sym} -1400 -1160 0 0 {name=p7 lab=vbp}
C {ipin.sym} -1400 -1140 0 0 {name=p8 lab=vtail}
C {ipin.sym} -1400 -1120 0 0 {name=p9 lab=vfine}
C {ipin.sym} -1400 -1100 0 0 {name=p10 lab=vcas}
C {ipin.sym} -1400 -1080 0 0 {name=p11 lab=band}
C {ipin.sym} -1400 -1060 0 0 {name=p12 lab=band_n}
C {ipin.sym} -1400 -1040 0 0 {name=p13 lab=code0}
C {ipin.sym} -1400 -1020 0 0 {name=p14 lab=code1}
C {ipin.sym} -1400 -1000 0 0 {name=p15 lab=code2}
C {ipin.sym} -1400 -980 0 0 {name=p16 lab=code3}
C {ipin.sym} -1400 -960 0 0 {name=p17 lab=code4}
C {ipin.sym} -1400 -940 0 0 {name=p18 lab=code5}
C {ipin.sym} -1400 -920 0 0 {name=p19 lab=code0_b}
C {ipin.sym} -1400 -900 0 0 {name=p20 lab=code1_b}
C {ipin.sym} -1400 -880 0 0 {name=p21 lab=code2_b}
C {ipin.sym} -1400 -860 0 0 {name=p22 lab=code3_b}
C {ipin.sym} -1400 -840 0 0 {name=p23 lab=code4_b}
C {ipin.sym} -1400 -820 0 0 {name=p24 lab=code5_b}
T {One delay cell of the ring: two SCL inverters with triode loads on vbp and a small cross-coupled pair, and a latch from the outputs back onto the mid nodes that band switches in for the slow band. Every inverter has its own tails on the filtered line vtail (a base of 12 units and six code tails of 1 to 32 units, all the unit device with mult set to the unit count) and a fine tail on vfine. Each inverter's tails sum into its own node (sum1, sum2) under a cascode of four units on vcas, and the replica's under the same cascode at twelve times, so every tail sits at the same Vds.} -1000 -1350 0 0 0.2 0.2 {}
T {A code tail that is off is steered into VDD, so it stays in saturation and a code step moves no channel charge through vtail.} -1000 -1310 0 0 0.2 0.2 {}
T {INVERTER 1, INPUTS TO MID NODES} -1000 -1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1000 0 0 {name=M1 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -1030 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -980 -970 0 1 {name=l2 lab=midn}
C {lab_pin.sym} -1020 -1000 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -980 -1000 0 1 {name=l4 lab=VDD}
T {triode load, sized with the replica's} -950 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -1000 0 0 {name=M2 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -1030 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -560 -970 0 1 {name=l6 lab=midp}
C {lab_pin.sym} -600 -1000 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} -560 -1000 0 1 {name=l8 lab=VDD}
T {triode load} -530 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -1000 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -1030 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -140 -970 0 1 {name=l10 lab=midp}
C {lab_pin.sym} -180 -1000 0 0 {name=l11 lab=midn}
C {lab_pin.sym} -140 -1000 0 1 {name=l12 lab=VDD}
T {cross-coupled, small beside the load} -110 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1000 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -1030 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -970 0 1 {name=l14 lab=midn}
C {lab_pin.sym} 240 -1000 0 0 {name=l15 lab=midp}
C {lab_pin.sym} 280 -1000 0 1 {name=l16 lab=VDD}
T {cross-coupled} 310 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -1000 0 0 {name=M5 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -1030 0 1 {name=l17 lab=midn}
C {lab_pin.sym} 700 -970 0 1 {name=l18 lab=tail1}
C {lab_pin.sym} 660 -1000 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 700 -1000 0 1 {name=l20 lab=VSS}
T {lvt input, switches fully at the swing} 730 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -1000 0 0 {name=M6 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=l21 lab=midp}
C {lab_pin.sym} 1120 -970 0 1 {name=l22 lab=tail1}
C {lab_pin.sym} 1080 -1000 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1120 -1000 0 1 {name=l24 lab=VSS}
T {lvt input} 1150 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -750 0 0 {name=M7 L=0.3 W=7.2 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -780 0 1 {name=l25 lab=tail1}
C {lab_pin.sym} -980 -720 0 1 {name=l26 lab=sum1}
C {lab_pin.sym} -1020 -750 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} -980 -750 0 1 {name=l28 lab=VSS}
T {divider, three quarters of the tail to the pair; units 7.2/0.3, 1.2 times the first cut's, for the 1.2 times wider tails} -950 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 -750 0 0 {name=M8 L=0.3 W=7.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -560 -780 0 1 {name=l29 lab=share}
C {lab_pin.sym} -560 -720 0 1 {name=l30 lab=sum1}
C {lab_pin.sym} -600 -750 0 0 {name=l31 lab=vcas}
C {lab_pin.sym} -560 -750 0 1 {name=l32 lab=VSS}
T {divider, the latch share; gates on vcas split the sum exactly 3:1} -530 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 -750 0 0 {name=M9 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -780 0 1 {name=l33 lab=tail1}
C {lab_pin.sym} -140 -720 0 1 {name=l34 lab=share}
C {lab_pin.sym} -180 -750 0 0 {name=l35 lab=band_n}
C {lab_pin.sym} -140 -750 0 1 {name=l36 lab=VSS}
T {share back to the pair in the fast band; lvt 7/0.15 so that M8 keeps 20 mV of Vds over Vdsat at ss_hot, code 63 (4 um left it 5 mV once the tail carried 1.2 times the current, and W=2 plain put M8 in triode, so M7 carried more than its three quarters)} -110 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -750 0 0 {name=M10 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -780 0 1 {name=l37 lab=latch}
C {lab_pin.sym} 280 -720 0 1 {name=l38 lab=share}
C {lab_pin.sym} 240 -750 0 0 {name=l39 lab=band}
C {lab_pin.sym} 280 -750 0 1 {name=l40 lab=VSS}
T {share to the latch in the slow band; lvt 7/0.15 as M9, so the latch takes a quarter of the tail at every code} 310 -705 0 0 0.2 0.2 {}
T {The slow band takes a quarter of this tail into the latch, so the mid nodes carry one tail current in either band and the latch scales with the code. The divider holds that split at every code and fine current.} -1000 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -500 0 0 {name=M11 L=3 W=0.6 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -530 0 1 {name=l41 lab=sum1}
C {lab_pin.sym} -980 -470 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -1020 -500 0 0 {name=l43 lab=vtail}
C {lab_pin.sym} -980 -500 0 1 {name=l44 lab=VSS}
T {base, 12 units: unit 0.6/3, 1.2 times the mirror's 0.5/3, so 4 uA at the mirror's 0.45 V overdrive (review X1)} -950 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -500 0 0 {name=M12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -530 0 1 {name=l45 lab=sum1}
C {lab_pin.sym} -560 -470 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -600 -500 0 0 {name=l47 lab=vfine}
C {lab_pin.sym} -560 -500 0 1 {name=l48 lab=VSS}
T {fine tail, a fifth of ifine} -530 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -500 0 0 {name=M13 L=3 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -530 0 1 {name=l49 lab=tail1_0}
C {lab_pin.sym} -140 -470 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -180 -500 0 0 {name=l51 lab=vtail}
C {lab_pin.sym} -140 -500 0 1 {name=l52 lab=VSS}
T {code tail, 1 unit} -110 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -500 0 0 {name=M14 L=3 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -530 0 1 {name=l53 lab=tail1_1}
C {lab_pin.sym} 280 -470 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 240 -500 0 0 {name=l55 lab=vtail}
C {lab_pin.sym} 280 -500 0 1 {name=l56 lab=VSS}
T {code tail, 2 units} 310 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -500 0 0 {name=M15 L=3 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l57 lab=tail1_2}
C {lab_pin.sym} 700 -470 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 660 -500 0 0 {name=l59 lab=vtail}
C {lab_pin.sym} 700 -500 0 1 {name=l60 lab=VSS}
T {code tail, 4 units} 730 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M16 L=3 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l61 lab=tail1_3}
C {lab_pin.sym} 1120 -470 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1080 -500 0 0 {name=l63 lab=vtail}
C {lab_pin.sym} 1120 -500 0 1 {name=l64 lab=VSS}
T {code tail, 8 units} 1150 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -500 0 0 {name=M17 L=3 W=0.6 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -530 0 1 {name=l65 lab=tail1_4}
C {lab_pin.sym} 1540 -470 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1500 -500 0 0 {name=l67 lab=vtail}
C {lab_pin.sym} 1540 -500 0 1 {name=l68 lab=VSS}
T {code tail, 16 units} 1570 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -500 0 0 {name=M18 L=3 W=0.6 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -530 0 1 {name=l69 lab=tail1_5}
C {lab_pin.sym} 1960 -470 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1920 -500 0 0 {name=l71 lab=vtail}
C {lab_pin.sym} 1960 -500 0 1 {name=l72 lab=VSS}
T {code tail, 32 units} 1990 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -250 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -280 0 1 {name=l73 lab=sum1}
C {lab_pin.sym} -980 -220 0 1 {name=l74 lab=tail1_0}
C {lab_pin.sym} -1020 -250 0 0 {name=l75 lab=code0}
C {lab_pin.sym} -980 -250 0 1 {name=l76 lab=VSS}
T {steering, 0.5 um up to 2 units} -950 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -250 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -280 0 1 {name=l77 lab=sum1}
C {lab_pin.sym} -560 -220 0 1 {name=l78 lab=tail1_1}
C {lab_pin.sym} -600 -250 0 0 {name=l79 lab=code1}
C {lab_pin.sym} -560 -250 0 1 {name=l80 lab=VSS}
T {steering} -530 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -250 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -280 0 1 {name=l81 lab=sum1}
C {lab_pin.sym} -140 -220 0 1 {name=l82 lab=tail1_2}
C {lab_pin.sym} -180 -250 0 0 {name=l83 lab=code2}
C {lab_pin.sym} -140 -250 0 1 {name=l84 lab=VSS}
T {steering, 0.25 um a unit above} -110 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -250 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -280 0 1 {name=l85 lab=sum1}
C {lab_pin.sym} 280 -220 0 1 {name=l86 lab=tail1_3}
C {lab_pin.sym} 240 -250 0 0 {name=l87 lab=code3}
C {lab_pin.sym} 280 -250 0 1 {name=l88 lab=VSS}
T {steering} 310 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -250 0 0 {name=M23 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l89 lab=sum1}
C {lab_pin.sym} 700 -220 0 1 {name=l90 lab=tail1_4}
C {lab_pin.sym} 660 -250 0 0 {name=l91 lab=code4}
C {lab_pin.sym} 700 -250 0 1 {name=l92 lab=VSS}
T {steering} 730 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M24 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l93 lab=sum1}
C {lab_pin.sym} 1120 -220 0 1 {name=l94 lab=tail1_5}
C {lab_pin.sym} 1080 -250 0 0 {name=l95 lab=code5}
C {lab_pin.sym} 1120 -250 0 1 {name=l96 lab=VSS}
T {steering, 15 mV at 92 uA} 1150 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -980 30 0 1 {name=l98 lab=tail1_0}
C {lab_pin.sym} -1020 0 0 0 {name=l99 lab=code0_b}
C {lab_pin.sym} -980 0 0 1 {name=l100 lab=VSS}
T {dummy drain, same as its pair} -950 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 0 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -30 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -560 30 0 1 {name=l102 lab=tail1_1}
C {lab_pin.sym} -600 0 0 0 {name=l103 lab=code1_b}
C {lab_pin.sym} -560 0 0 1 {name=l104 lab=VSS}
T {dummy drain} -530 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -140 30 0 1 {name=l106 lab=tail1_2}
C {lab_pin.sym} -180 0 0 0 {name=l107 lab=code2_b}
C {lab_pin.sym} -140 0 0 1 {name=l108 lab=VSS}
T {dummy drain} -110 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 30 0 1 {name=l110 lab=tail1_3}
C {lab_pin.sym} 240 0 0 0 {name=l111 lab=code3_b}
C {lab_pin.sym} 280 0 0 1 {name=l112 lab=VSS}
T {dummy drain} 310 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M29 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 700 30 0 1 {name=l114 lab=tail1_4}
C {lab_pin.sym} 660 0 0 0 {name=l115 lab=code4_b}
C {lab_pin.sym} 700 0 0 1 {name=l116 lab=VSS}
T {dummy drain} 730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M30 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l118 lab=tail1_5}
C {lab_pin.sym} 1080 0 0 0 {name=l119 lab=code5_b}
C {lab_pin.sym} 1120 0 0 1 {name=l120 lab=VSS}
T {dummy drain} 1150 45 0 0 0.2 0.2 {}
T {INVERTER 2, MID NODES TO OUTPUTS} -1000 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 400 0 0 {name=M31 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 370 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -980 430 0 1 {name=l122 lab=outn}
C {lab_pin.sym} -1020 400 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} -980 400 0 1 {name=l124 lab=VDD}
T {triode load} -950 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 400 0 0 {name=M32 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 370 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} -560 430 0 1 {name=l126 lab=outp}
C {lab_pin.sym} -600 400 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} -560 400 0 1 {name=l128 lab=VDD}
T {triode load} -530 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 400 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 370 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -140 430 0 1 {name=l130 lab=outp}
C {lab_pin.sym} -180 400 0 0 {name=l131 lab=outn}
C {lab_pin.sym} -140 400 0 1 {name=l132 lab=VDD}
T {cross-coupled} -110 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 280 430 0 1 {name=l134 lab=outn}
C {lab_pin.sym} 240 400 0 0 {name=l135 lab=outp}
C {lab_pin.sym} 280 400 0 1 {name=l136 lab=VDD}
T {cross-coupled} 310 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 400 0 0 {name=M35 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 700 430 0 1 {name=l138 lab=tail2}
C {lab_pin.sym} 660 400 0 0 {name=l139 lab=midp}
C {lab_pin.sym} 700 400 0 1 {name=l140 lab=VSS}
T {lvt input} 730 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=M36 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l141 lab=outp}
C {lab_pin.sym} 1120 430 0 1 {name=l142 lab=tail2}
C {lab_pin.sym} 1080 400 0 0 {name=l143 lab=midn}
C {lab_pin.sym} 1120 400 0 1 {name=l144 lab=VSS}
T {lvt input} 1150 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 400 0 0 {name=M60 L=0.3 W=7.2 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 370 0 1 {name=l243 lab=tail2}
C {lab_pin.sym} 1540 430 0 1 {name=l244 lab=sum2}
C {lab_pin.sym} 1500 400 0 0 {name=l245 lab=vcas}
C {lab_pin.sym} 1540 400 0 1 {name=l246 lab=VSS}
T {cascode, the first inverter's four divider units as one, gate on vcas: the tails of both inverters and of the replica sit at the same voltage under the same stack, so they carry the same current for the same code (review X2)} 1570 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 650 0 0 {name=M37 L=3 W=0.6 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 620 0 1 {name=l145 lab=sum2}
C {lab_pin.sym} -980 680 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -1020 650 0 0 {name=l147 lab=vtail}
C {lab_pin.sym} -980 650 0 1 {name=l148 lab=VSS}
T {base, 12 units, into sum2 under the cascode as in the first inverter} -950 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 650 0 0 {name=M38 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 620 0 1 {name=l149 lab=sum2}
C {lab_pin.sym} -560 680 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} -600 650 0 0 {name=l151 lab=vfine}
C {lab_pin.sym} -560 650 0 1 {name=l152 lab=VSS}
T {fine tail} -530 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 650 0 0 {name=M39 L=3 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 620 0 1 {name=l153 lab=tail2_0}
C {lab_pin.sym} -140 680 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} -180 650 0 0 {name=l155 lab=vtail}
C {lab_pin.sym} -140 650 0 1 {name=l156 lab=VSS}
T {code tail, 1 unit} -110 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 650 0 0 {name=M40 L=3 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 620 0 1 {name=l157 lab=tail2_1}
C {lab_pin.sym} 280 680 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 240 650 0 0 {name=l159 lab=vtail}
C {lab_pin.sym} 280 650 0 1 {name=l160 lab=VSS}
T {code tail, 2 units} 310 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 650 0 0 {name=M41 L=3 W=0.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 620 0 1 {name=l161 lab=tail2_2}
C {lab_pin.sym} 700 680 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 660 650 0 0 {name=l163 lab=vtail}
C {lab_pin.sym} 700 650 0 1 {name=l164 lab=VSS}
T {code tail, 4 units} 730 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=M42 L=3 W=0.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 620 0 1 {name=l165 lab=tail2_3}
C {lab_pin.sym} 1120 680 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1080 650 0 0 {name=l167 lab=vtail}
C {lab_pin.sym} 1120 650 0 1 {name=l168 lab=VSS}
T {code tail, 8 units} 1150 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 650 0 0 {name=M43 L=3 W=0.6 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 620 0 1 {name=l169 lab=tail2_4}
C {lab_pin.sym} 1540 680 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1500 650 0 0 {name=l171 lab=vtail}
C {lab_pin.sym} 1540 650 0 1 {name=l172 lab=VSS}
T {code tail, 16 units} 1570 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 650 0 0 {name=M44 L=3 W=0.6 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 620 0 1 {name=l173 lab=tail2_5}
C {lab_pin.sym} 1960 680 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1920 650 0 0 {name=l175 lab=vtail}
C {lab_pin.sym} 1960 650 0 1 {name=l176 lab=VSS}
T {code tail, 32 units} 1990 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 900 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 870 0 1 {name=l177 lab=sum2}
C {lab_pin.sym} -980 930 0 1 {name=l178 lab=tail2_0}
C {lab_pin.sym} -1020 900 0 0 {name=l179 lab=code0}
C {lab_pin.sym} -980 900 0 1 {name=l180 lab=VSS}
T {steering} -950 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 900 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 870 0 1 {name=l181 lab=sum2}
C {lab_pin.sym} -560 930 0 1 {name=l182 lab=tail2_1}
C {lab_pin.sym} -600 900 0 0 {name=l183 lab=code1}
C {lab_pin.sym} -560 900 0 1 {name=l184 lab=VSS}
T {steering} -530 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 900 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 870 0 1 {name=l185 lab=sum2}
C {lab_pin.sym} -140 930 0 1 {name=l186 lab=tail2_2}
C {lab_pin.sym} -180 900 0 0 {name=l187 lab=code2}
C {lab_pin.sym} -140 900 0 1 {name=l188 lab=VSS}
T {steering} -110 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l189 lab=sum2}
C {lab_pin.sym} 280 930 0 1 {name=l190 lab=tail2_3}
C {lab_pin.sym} 240 900 0 0 {name=l191 lab=code3}
C {lab_pin.sym} 280 900 0 1 {name=l192 lab=VSS}
T {steering} 310 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 900 0 0 {name=M49 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l193 lab=sum2}
C {lab_pin.sym} 700 930 0 1 {name=l194 lab=tail2_4}
C {lab_pin.sym} 660 900 0 0 {name=l195 lab=code4}
C {lab_pin.sym} 700 900 0 1 {name=l196 lab=VSS}
T {steering} 730 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M50 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l197 lab=sum2}
C {lab_pin.sym} 1120 930 0 1 {name=l198 lab=tail2_5}
C {lab_pin.sym} 1080 900 0 0 {name=l199 lab=code5}
C {lab_pin.sym} 1120 900 0 1 {name=l200 lab=VSS}
T {steering} 1150 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1150 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1120 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -980 1180 0 1 {name=l202 lab=tail2_0}
C {lab_pin.sym} -1020 1150 0 0 {name=l203 lab=code0_b}
C {lab_pin.sym} -980 1150 0 1 {name=l204 lab=VSS}
T {dummy drain} -950 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 1150 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 1120 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} -560 1180 0 1 {name=l206 lab=tail2_1}
C {lab_pin.sym} -600 1150 0 0 {name=l207 lab=code1_b}
C {lab_pin.sym} -560 1150 0 1 {name=l208 lab=VSS}
T {dummy drain} -530 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 1150 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 1120 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} -140 1180 0 1 {name=l210 lab=tail2_2}
C {lab_pin.sym} -180 1150 0 0 {name=l211 lab=code2_b}
C {lab_pin.sym} -140 1150 0 1 {name=l212 lab=VSS}
T {dummy drain} -110 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1150 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1120 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 280 1180 0 1 {name=l214 lab=tail2_3}
C {lab_pin.sym} 240 1150 0 0 {name=l215 lab=code3_b}
C {lab_pin.sym} 280 1150 0 1 {name=l216 lab=VSS}
T {dummy drain} 310 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1150 0 0 {name=M55 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1120 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 700 1180 0 1 {name=l218 lab=tail2_4}
C {lab_pin.sym} 660 1150 0 0 {name=l219 lab=code4_b}
C {lab_pin.sym} 700 1150 0 1 {name=l220 lab=VSS}
T {dummy drain} 730 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1150 0 0 {name=M56 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1120 1180 0 1 {name=l222 lab=tail2_5}
C {lab_pin.sym} 1080 1150 0 0 {name=l223 lab=code5_b}
C {lab_pin.sym} 1120 1150 0 1 {name=l224 lab=VSS}
T {dummy drain} 1150 1195 0 0 0.2 0.2 {}
T {LATCH} -1000 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 1550 0 0 {name=M57 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 1520 0 1 {name=l225 lab=midn}
C {lab_pin.sym} -980 1580 0 1 {name=l226 lab=latch}
C {lab_pin.sym} -1020 1550 0 0 {name=l227 lab=outp}
C {lab_pin.sym} -980 1550 0 1 {name=l228 lab=VSS}
T {latch pair} -950 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 1550 0 0 {name=M58 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -560 1520 0 1 {name=l229 lab=midp}
C {lab_pin.sym} -560 1580 0 1 {name=l230 lab=latch}
C {lab_pin.sym} -600 1550 0 0 {name=l231 lab=outn}
C {lab_pin.sym} -560 1550 0 1 {name=l232 lab=VSS}
T {latch pair} -530 1595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 1550 0 0 {name=M59 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 1520 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} -140 1580 0 1 {name=l234 lab=latch}
C {lab_pin.sym} -180 1550 0 0 {name=l235 lab=band}
C {lab_pin.sym} -140 1550 0 1 {name=l236 lab=VDD}
T {weak pull-up holds the latch off in the fast band} -110 1595 0 0 0.2 0.2 {}
