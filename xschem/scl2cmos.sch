v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=ib}
C {opin.sym} -200 -220 0 0 {name=p6 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ib_buf diode, 2x min L} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.3 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {8x ib for the tail} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {pair, full switch at 0.15 V} 580 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=up}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {pair, full switch at 0.15 V} 900 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=dn}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {diode load, low Vsg} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=M6 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l21 lab=up}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=up}
C {lab_pin.sym} 340 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=VDD}
T {diode load, low Vsg} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=M7 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l25 lab=mir}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 660 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=VDD}
T {mirror gain 2} 580 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=M8 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=up}
C {lab_pin.sym} 980 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=VDD}
T {mirror gain 2} 900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M9 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=mir}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=mir}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {sink diode} -60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=M10 L=0.15 W=8.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=mir}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=VSS}
T {5% over M9, centres the duty cycle} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 550 0 1 {name=l41 lab=o2}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 660 490 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=VDD}
T {light load on o1} 580 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=o2}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=VSS}
T {light load on o1} 900 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M13 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=clk}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VDD}
T {drives div2 and outbuf} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=M14 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 300 780 0 0 {name=l54 lab=o2}
C {lab_pin.sym} 340 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 780 0 1 {name=l56 lab=VSS}
T {drives div2 and outbuf} 260 850 0 0 0.2 0.2 {}
C {capa.sym} 640 780 0 0 {name=Cwire1 m=1 value=8f}
C {lab_pin.sym} 640 750 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 640 810 0 0 {name=l58 lab=VSS}
T {wire load: 80 um of met2 to div2 and outbuf at 0.1 fF/um, estimate} 580 850 0 0 0.2 0.2 {}
