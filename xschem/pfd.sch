v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FLOP REF} 0 -300 0 0 0.2 0.2 {}
T {input inverter, near minimum} 40 -80 0 0 0.2 0.2 {}
T {2:1 for equal edges} 40 40 0 0 0.2 0.2 {}
T {set gate} 340 -120 0 0 0.2 0.2 {}
T {same as first} 480 -120 0 0 0.2 0.2 {}
T {2x for a stack of 2} 340 40 0 0 0.2 0.2 {}
T {latch} 740 -120 0 0 0.2 0.2 {}
T {same as first} 880 -120 0 0 0.2 0.2 {}
T {2x for a stack of 2} 740 40 0 0 0.2 0.2 {}
T {latch, cleared by rstb} 1140 -120 0 0 0.2 0.2 {}
T {same as first} 1280 -120 0 0 0.2 0.2 {}
T {2x for a stack of 2} 1140 40 0 0 0.2 0.2 {}
T {output gate, 2.1x for the pump load} 1540 -120 0 0 0.2 0.2 {}
T {same as first} 1680 -120 0 0 0.2 0.2 {}
T {same as first} 1820 -120 0 0 0.2 0.2 {}
T {3x for a stack of 3} 1540 40 0 0 0.2 0.2 {}
T {OUTPUT PAIR UP} 2100 -300 0 0 0.2 0.2 {}
T {delay equal to the pass gate} 2140 -80 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2140 40 0 0 0.2 0.2 {}
T {drives PMOS switch gates} 2440 -80 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2440 40 0 0 0.2 0.2 {}
T {always-on pass gate, one inverter delay} 2140 330 0 0 0.2 0.2 {}
T {as the inverter PMOS} 2340 330 0 0 0.2 0.2 {}
T {same as the upb driver} 2740 270 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2740 390 0 0 0.2 0.2 {}
T {FLOP FB} 0 1100 0 0 0.2 0.2 {}
T {input inverter, near minimum} 40 1320 0 0 0.2 0.2 {}
T {2:1 for equal edges} 40 1440 0 0 0.2 0.2 {}
T {set gate} 340 1280 0 0 0.2 0.2 {}
T {same as first} 480 1280 0 0 0.2 0.2 {}
T {2x for a stack of 2} 340 1440 0 0 0.2 0.2 {}
T {latch} 740 1280 0 0 0.2 0.2 {}
T {same as first} 880 1280 0 0 0.2 0.2 {}
T {2x for a stack of 2} 740 1440 0 0 0.2 0.2 {}
T {latch, cleared by rstb} 1140 1280 0 0 0.2 0.2 {}
T {same as first} 1280 1280 0 0 0.2 0.2 {}
T {2x for a stack of 2} 1140 1440 0 0 0.2 0.2 {}
T {output gate, 1x for the pump load} 1540 1280 0 0 0.2 0.2 {}
T {same as first} 1680 1280 0 0 0.2 0.2 {}
T {same as first} 1820 1280 0 0 0.2 0.2 {}
T {3x for a stack of 3} 1540 1440 0 0 0.2 0.2 {}
T {OUTPUT PAIR DN} 2100 1100 0 0 0.2 0.2 {}
T {delay equal to the pass gate} 2140 1320 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2140 1440 0 0 0.2 0.2 {}
T {drives NMOS switch gates} 2440 1320 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2440 1440 0 0 0.2 0.2 {}
T {always-on pass gate, one inverter delay} 2140 1730 0 0 0.2 0.2 {}
T {as the inverter PMOS} 2340 1730 0 0 0.2 0.2 {}
T {same as the dnb driver} 2740 1670 0 0 0.2 0.2 {}
T {2:1 for equal edges} 2740 1790 0 0 0.2 0.2 {}
T {RESET} 0 2600 0 0 0.2 0.2 {}
T {both flops set} 40 2780 0 0 0.2 0.2 {}
T {same as first} 180 2780 0 0 0.2 0.2 {}
T {same as first} 320 2780 0 0 0.2 0.2 {}
T {same as first} 460 2780 0 0 0.2 0.2 {}
T {4x for a stack of 4} 40 2940 0 0 0.2 0.2 {}
T {en low holds reset} 740 2780 0 0 0.2 0.2 {}
T {same as first} 880 2780 0 0 0.2 0.2 {}
T {2x for a stack of 2} 740 2940 0 0 0.2 0.2 {}
T {drives rstb into four gates} 1140 2820 0 0 0.2 0.2 {}
T {2:1 for equal edges} 1140 2940 0 0 0.2 0.2 {}
T {wire load: 60 um of met1 at 0.1 fF/um, to both flops} 3220 -20 0 0 0.2 0.2 {}
T {wire load: 40 um of met1 at 0.1 fF/um, from both flops} 3220 280 0 0 0.2 0.2 {}
T {wire load: 20 um of met1 at 0.1 fF/um} 3220 580 0 0 0.2 0.2 {}
T {wire load: 20 um of met1 at 0.1 fF/um} 3220 880 0 0 0.2 0.2 {}
C {iopin.sym} -400 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -940 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -920 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -900 0 0 {name=p5 lab=en}
C {opin.sym} -400 -880 0 0 {name=p6 lab=up}
C {opin.sym} -400 -860 0 0 {name=p7 lab=upb}
C {opin.sym} -400 -840 0 0 {name=p8 lab=dn}
C {opin.sym} -400 -820 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ref_b}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=ref_b}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=ref_b}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=setu}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -100 0 0 {name=l13 lab=qub}
C {lab_pin.sym} 460 -130 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 460 -70 0 0 {name=l15 lab=setu}
C {lab_pin.sym} 460 -100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l17 lab=ref_b}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=setu}
C {lab_pin.sym} 320 90 0 0 {name=l19 lab=setu_s1}
C {lab_pin.sym} 320 60 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 180 0 0 {name=l21 lab=qub}
C {lab_pin.sym} 320 150 0 0 {name=l22 lab=setu_s1}
C {lab_pin.sym} 320 210 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 180 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l25 lab=setu}
C {lab_pin.sym} 720 -130 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -70 0 0 {name=l27 lab=latu}
C {lab_pin.sym} 720 -100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -100 0 0 {name=l29 lab=holdu}
C {lab_pin.sym} 860 -130 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 860 -70 0 0 {name=l31 lab=latu}
C {lab_pin.sym} 860 -100 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l33 lab=setu}
C {lab_pin.sym} 720 30 0 0 {name=l34 lab=latu}
C {lab_pin.sym} 720 90 0 0 {name=l35 lab=latu_s1}
C {lab_pin.sym} 720 60 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 180 0 0 {name=l37 lab=holdu}
C {lab_pin.sym} 720 150 0 0 {name=l38 lab=latu_s1}
C {lab_pin.sym} 720 210 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 180 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l41 lab=latu}
C {lab_pin.sym} 1120 -130 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1120 -70 0 0 {name=l43 lab=holdu}
C {lab_pin.sym} 1120 -100 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l45 lab=rstb}
C {lab_pin.sym} 1260 -130 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1260 -70 0 0 {name=l47 lab=holdu}
C {lab_pin.sym} 1260 -100 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l49 lab=latu}
C {lab_pin.sym} 1120 30 0 0 {name=l50 lab=holdu}
C {lab_pin.sym} 1120 90 0 0 {name=l51 lab=holdu_s1}
C {lab_pin.sym} 1120 60 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 180 0 0 {name=l53 lab=rstb}
C {lab_pin.sym} 1120 150 0 0 {name=l54 lab=holdu_s1}
C {lab_pin.sym} 1120 210 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 180 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M15 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l57 lab=setu}
C {lab_pin.sym} 1520 -130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1520 -70 0 0 {name=l59 lab=qub}
C {lab_pin.sym} 1520 -100 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 0 {name=M16 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -100 0 0 {name=l61 lab=latu}
C {lab_pin.sym} 1660 -130 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1660 -70 0 0 {name=l63 lab=qub}
C {lab_pin.sym} 1660 -100 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -100 0 0 {name=M17 L=0.15 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -100 0 0 {name=l65 lab=rstb}
C {lab_pin.sym} 1800 -130 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1800 -70 0 0 {name=l67 lab=qub}
C {lab_pin.sym} 1800 -100 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M18 L=0.15 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 0 {name=l69 lab=setu}
C {lab_pin.sym} 1520 30 0 0 {name=l70 lab=qub}
C {lab_pin.sym} 1520 90 0 0 {name=l71 lab=qub_s1}
C {lab_pin.sym} 1520 60 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=M19 L=0.15 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 180 0 0 {name=l73 lab=latu}
C {lab_pin.sym} 1520 150 0 0 {name=l74 lab=qub_s1}
C {lab_pin.sym} 1520 210 0 0 {name=l75 lab=qub_s2}
C {lab_pin.sym} 1520 180 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M20 L=0.15 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l77 lab=rstb}
C {lab_pin.sym} 1520 270 0 0 {name=l78 lab=qub_s2}
C {lab_pin.sym} 1520 330 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=M21 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -60 0 0 {name=l81 lab=qub}
C {lab_pin.sym} 2120 -90 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2120 -30 0 0 {name=l83 lab=up_x}
C {lab_pin.sym} 2120 -60 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=M22 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 60 0 0 {name=l85 lab=qub}
C {lab_pin.sym} 2120 30 0 0 {name=l86 lab=up_x}
C {lab_pin.sym} 2120 90 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 60 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -60 0 0 {name=M23 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -60 0 0 {name=l89 lab=up_x}
C {lab_pin.sym} 2420 -90 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l91 lab=upb}
C {lab_pin.sym} 2420 -60 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=M24 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 60 0 0 {name=l93 lab=up_x}
C {lab_pin.sym} 2420 30 0 0 {name=l94 lab=upb}
C {lab_pin.sym} 2420 90 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 60 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 350 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2120 320 0 0 {name=l98 lab=up_t}
C {lab_pin.sym} 2120 380 0 0 {name=l99 lab=qub}
C {lab_pin.sym} 2120 350 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 350 0 0 {name=M26 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 350 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2320 320 0 0 {name=l102 lab=up_t}
C {lab_pin.sym} 2320 380 0 0 {name=l103 lab=qub}
C {lab_pin.sym} 2320 350 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 290 0 0 {name=M27 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 290 0 0 {name=l105 lab=up_t}
C {lab_pin.sym} 2720 260 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2720 320 0 0 {name=l107 lab=up}
C {lab_pin.sym} 2720 290 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 410 0 0 {name=M28 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 410 0 0 {name=l109 lab=up_t}
C {lab_pin.sym} 2720 380 0 0 {name=l110 lab=up}
C {lab_pin.sym} 2720 440 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2720 410 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1340 0 0 {name=l113 lab=fb}
C {lab_pin.sym} 20 1310 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 20 1370 0 0 {name=l115 lab=fb_b}
C {lab_pin.sym} 20 1340 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=l117 lab=fb}
C {lab_pin.sym} 20 1430 0 0 {name=l118 lab=fb_b}
C {lab_pin.sym} 20 1490 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1460 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l121 lab=fb_b}
C {lab_pin.sym} 320 1270 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 320 1330 0 0 {name=l123 lab=setd}
C {lab_pin.sym} 320 1300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1300 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1300 0 0 {name=l125 lab=qdb}
C {lab_pin.sym} 460 1270 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 460 1330 0 0 {name=l127 lab=setd}
C {lab_pin.sym} 460 1300 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1460 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1460 0 0 {name=l129 lab=fb_b}
C {lab_pin.sym} 320 1430 0 0 {name=l130 lab=setd}
C {lab_pin.sym} 320 1490 0 0 {name=l131 lab=setd_s1}
C {lab_pin.sym} 320 1460 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1580 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1580 0 0 {name=l133 lab=qdb}
C {lab_pin.sym} 320 1550 0 0 {name=l134 lab=setd_s1}
C {lab_pin.sym} 320 1610 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 1580 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1300 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1300 0 0 {name=l137 lab=setd}
C {lab_pin.sym} 720 1270 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 720 1330 0 0 {name=l139 lab=latd}
C {lab_pin.sym} 720 1300 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1300 0 0 {name=l141 lab=holdd}
C {lab_pin.sym} 860 1270 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 860 1330 0 0 {name=l143 lab=latd}
C {lab_pin.sym} 860 1300 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1460 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1460 0 0 {name=l145 lab=setd}
C {lab_pin.sym} 720 1430 0 0 {name=l146 lab=latd}
C {lab_pin.sym} 720 1490 0 0 {name=l147 lab=latd_s1}
C {lab_pin.sym} 720 1460 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1580 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1580 0 0 {name=l149 lab=holdd}
C {lab_pin.sym} 720 1550 0 0 {name=l150 lab=latd_s1}
C {lab_pin.sym} 720 1610 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 720 1580 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1300 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1300 0 0 {name=l153 lab=latd}
C {lab_pin.sym} 1120 1270 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1120 1330 0 0 {name=l155 lab=holdd}
C {lab_pin.sym} 1120 1300 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1300 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1300 0 0 {name=l157 lab=rstb}
C {lab_pin.sym} 1260 1270 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1260 1330 0 0 {name=l159 lab=holdd}
C {lab_pin.sym} 1260 1300 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1460 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1460 0 0 {name=l161 lab=latd}
C {lab_pin.sym} 1120 1430 0 0 {name=l162 lab=holdd}
C {lab_pin.sym} 1120 1490 0 0 {name=l163 lab=holdd_s1}
C {lab_pin.sym} 1120 1460 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1580 0 0 {name=l165 lab=rstb}
C {lab_pin.sym} 1120 1550 0 0 {name=l166 lab=holdd_s1}
C {lab_pin.sym} 1120 1610 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1120 1580 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l169 lab=setd}
C {lab_pin.sym} 1520 1270 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1520 1330 0 0 {name=l171 lab=qdb}
C {lab_pin.sym} 1520 1300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1300 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1300 0 0 {name=l173 lab=latd}
C {lab_pin.sym} 1660 1270 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1660 1330 0 0 {name=l175 lab=qdb}
C {lab_pin.sym} 1660 1300 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1300 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1300 0 0 {name=l177 lab=rstb}
C {lab_pin.sym} 1800 1270 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 1800 1330 0 0 {name=l179 lab=qdb}
C {lab_pin.sym} 1800 1300 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1460 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1460 0 0 {name=l181 lab=setd}
C {lab_pin.sym} 1520 1430 0 0 {name=l182 lab=qdb}
C {lab_pin.sym} 1520 1490 0 0 {name=l183 lab=qdb_s1}
C {lab_pin.sym} 1520 1460 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1580 0 0 {name=M47 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1580 0 0 {name=l185 lab=latd}
C {lab_pin.sym} 1520 1550 0 0 {name=l186 lab=qdb_s1}
C {lab_pin.sym} 1520 1610 0 0 {name=l187 lab=qdb_s2}
C {lab_pin.sym} 1520 1580 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=M48 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1700 0 0 {name=l189 lab=rstb}
C {lab_pin.sym} 1520 1670 0 0 {name=l190 lab=qdb_s2}
C {lab_pin.sym} 1520 1730 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1520 1700 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1340 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1340 0 0 {name=l193 lab=qdb}
C {lab_pin.sym} 2120 1310 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 2120 1370 0 0 {name=l195 lab=dn_x}
C {lab_pin.sym} 2120 1340 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1460 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1460 0 0 {name=l197 lab=qdb}
C {lab_pin.sym} 2120 1430 0 0 {name=l198 lab=dn_x}
C {lab_pin.sym} 2120 1490 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2120 1460 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1340 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1340 0 0 {name=l201 lab=dn_x}
C {lab_pin.sym} 2420 1310 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 2420 1370 0 0 {name=l203 lab=dnb}
C {lab_pin.sym} 2420 1340 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1460 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1460 0 0 {name=l205 lab=dn_x}
C {lab_pin.sym} 2420 1430 0 0 {name=l206 lab=dnb}
C {lab_pin.sym} 2420 1490 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2420 1460 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=M53 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1750 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 2120 1720 0 0 {name=l210 lab=dn_t}
C {lab_pin.sym} 2120 1780 0 0 {name=l211 lab=qdb}
C {lab_pin.sym} 2120 1750 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1750 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1750 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 2320 1720 0 0 {name=l214 lab=dn_t}
C {lab_pin.sym} 2320 1780 0 0 {name=l215 lab=qdb}
C {lab_pin.sym} 2320 1750 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1690 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 1690 0 0 {name=l217 lab=dn_t}
C {lab_pin.sym} 2720 1660 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2720 1720 0 0 {name=l219 lab=dn}
C {lab_pin.sym} 2720 1690 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1810 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 1810 0 0 {name=l221 lab=dn_t}
C {lab_pin.sym} 2720 1780 0 0 {name=l222 lab=dn}
C {lab_pin.sym} 2720 1840 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2720 1810 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l225 lab=setu}
C {lab_pin.sym} 20 2770 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 20 2830 0 0 {name=l227 lab=rstb_early}
C {lab_pin.sym} 20 2800 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 2800 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2800 0 0 {name=l229 lab=latu}
C {lab_pin.sym} 160 2770 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 160 2830 0 0 {name=l231 lab=rstb_early}
C {lab_pin.sym} 160 2800 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 2800 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2800 0 0 {name=l233 lab=setd}
C {lab_pin.sym} 300 2770 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 300 2830 0 0 {name=l235 lab=rstb_early}
C {lab_pin.sym} 300 2800 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2800 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2800 0 0 {name=l237 lab=latd}
C {lab_pin.sym} 440 2770 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 440 2830 0 0 {name=l239 lab=rstb_early}
C {lab_pin.sym} 440 2800 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2960 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2960 0 0 {name=l241 lab=setu}
C {lab_pin.sym} 20 2930 0 0 {name=l242 lab=rstb_early}
C {lab_pin.sym} 20 2990 0 0 {name=l243 lab=rstb_early_s1}
C {lab_pin.sym} 20 2960 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3080 0 0 {name=l245 lab=latu}
C {lab_pin.sym} 20 3050 0 0 {name=l246 lab=rstb_early_s1}
C {lab_pin.sym} 20 3110 0 0 {name=l247 lab=rstb_early_s2}
C {lab_pin.sym} 20 3080 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l249 lab=setd}
C {lab_pin.sym} 20 3170 0 0 {name=l250 lab=rstb_early_s2}
C {lab_pin.sym} 20 3230 0 0 {name=l251 lab=rstb_early_s3}
C {lab_pin.sym} 20 3200 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3320 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3320 0 0 {name=l253 lab=latd}
C {lab_pin.sym} 20 3290 0 0 {name=l254 lab=rstb_early_s3}
C {lab_pin.sym} 20 3350 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 20 3320 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2800 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2800 0 0 {name=l257 lab=rstb_early}
C {lab_pin.sym} 720 2770 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 720 2830 0 0 {name=l259 lab=rst}
C {lab_pin.sym} 720 2800 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2800 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2800 0 0 {name=l261 lab=en}
C {lab_pin.sym} 860 2770 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 860 2830 0 0 {name=l263 lab=rst}
C {lab_pin.sym} 860 2800 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2960 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2960 0 0 {name=l265 lab=rstb_early}
C {lab_pin.sym} 720 2930 0 0 {name=l266 lab=rst}
C {lab_pin.sym} 720 2990 0 0 {name=l267 lab=rst_s1}
C {lab_pin.sym} 720 2960 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 3080 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3080 0 0 {name=l269 lab=en}
C {lab_pin.sym} 720 3050 0 0 {name=l270 lab=rst_s1}
C {lab_pin.sym} 720 3110 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 720 3080 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2840 0 0 {name=M69 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2840 0 0 {name=l273 lab=rst}
C {lab_pin.sym} 1120 2810 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 1120 2870 0 0 {name=l275 lab=rstb}
C {lab_pin.sym} 1120 2840 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2960 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2960 0 0 {name=l277 lab=rst}
C {lab_pin.sym} 1120 2930 0 0 {name=l278 lab=rstb}
C {lab_pin.sym} 1120 2990 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1120 2960 0 0 {name=l280 lab=VSS}
C {capa.sym} 3200 0 0 0 {name=Cwire1 m=1 value=6f}
C {lab_pin.sym} 3200 -30 0 0 {name=l281 lab=rstb}
C {lab_pin.sym} 3200 30 0 0 {name=l282 lab=VSS}
C {capa.sym} 3200 300 0 0 {name=Cwire2 m=1 value=4f}
C {lab_pin.sym} 3200 270 0 0 {name=l283 lab=rstb_early}
C {lab_pin.sym} 3200 330 0 0 {name=l284 lab=VSS}
C {capa.sym} 3200 600 0 0 {name=Cwire3 m=1 value=2f}
C {lab_pin.sym} 3200 570 0 0 {name=l285 lab=setu}
C {lab_pin.sym} 3200 630 0 0 {name=l286 lab=VSS}
C {capa.sym} 3200 900 0 0 {name=Cwire4 m=1 value=2f}
C {lab_pin.sym} 3200 870 0 0 {name=l287 lab=setd}
C {lab_pin.sym} 3200 930 0 0 {name=l288 lab=VSS}
