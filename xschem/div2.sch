v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=rst}
C {opin.sym} -200 -220 0 0 {name=p5 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {3-high stack, charges a in half a cycle} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {reset blocks the pull-up} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {clock nearest the output} 580 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=s}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {min width, light load on s} 900 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=a}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {holds a low in reset} 1220 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VDD}
T {precharge} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l25 lab=b}
C {lab_pin.sym} 300 260 0 0 {name=l26 lab=a}
C {lab_pin.sym} 340 290 0 1 {name=l27 lab=n3}
C {lab_pin.sym} 340 260 0 1 {name=l28 lab=VSS}
T {evaluate} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l29 lab=n3}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 660 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l32 lab=VSS}
T {evaluate} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l33 lab=s}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=b}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 260 0 1 {name=l36 lab=VDD}
T {output stage pull-up} 900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l37 lab=s}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1300 290 0 1 {name=l39 lab=n4}
C {lab_pin.sym} 1300 260 0 1 {name=l40 lab=VSS}
T {output stage pull-down} 1220 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=n4}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=b}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {output stage pull-down} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l45 lab=s}
C {lab_pin.sym} 300 520 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 340 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 520 0 1 {name=l48 lab=VSS}
T {static reset of s} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l49 lab=sb}
C {lab_pin.sym} 620 520 0 0 {name=l50 lab=s}
C {lab_pin.sym} 660 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 660 520 0 1 {name=l52 lab=VDD}
T {small, s is dynamic} 580 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l53 lab=sb}
C {lab_pin.sym} 940 520 0 0 {name=l54 lab=s}
C {lab_pin.sym} 980 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l56 lab=VSS}
T {small, s is dynamic} 900 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1260 520 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1300 490 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1300 520 0 1 {name=l60 lab=VDD}
T {drives the first div23 clock} 1220 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=q}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 20 810 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l64 lab=VSS}
T {drives the first div23 clock} -60 850 0 0 0.2 0.2 {}
C {capa.sym} 320 780 0 0 {name=Cwire1 m=1 value=3f}
C {lab_pin.sym} 320 750 0 0 {name=l65 lab=q}
C {lab_pin.sym} 320 810 0 0 {name=l66 lab=VSS}
T {wire load: 30 um of met1 to the divider at 0.1 fF/um, estimate} 260 850 0 0 0.2 0.2 {}
