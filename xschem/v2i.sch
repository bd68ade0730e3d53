v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAILS} -650 -500 0 0 0.2 0.2 {}
T {The tails sit on the ring core's filtered line, so the reference current reaches ifine only through the filter, and they are the ring's unit device so the fine span in code steps holds over process.} -650 -460 0 0 0.2 0.2 {}
T {6 units, 20 uA, 0.45 V overdrive for low flicker} -120 180 0 0 0.2 0.2 {}
T {6 units, 20 uA} 480 180 0 0 0.2 0.2 {}
T {DEGENERATED PAIR} -250 -500 0 0 0.2 0.2 {}
T {The pair is lvt so that its source and tail keep 0.2 V of headroom at vctrl = 0.6 V.} -250 -460 0 0 0.2 0.2 {}
T {lvt input, about 12 fF} -120 -120 0 0 0.2 0.2 {}
T {lvt, matches M4} 480 -120 0 0 0.2 0.2 {}
T {with 2/gm sets 44 uA/V} 180 30 0 0 0.2 0.2 {}
T {res_xhigh_po has almost no temperature coefficient in the models. A res_high_po here let the slope fall 13% from -40 to 125 C.} -250 330 0 0 0.2 0.2 {}
T {LOADS AND OUTPUT} -250 -800 0 0 0.2 0.2 {}
T {diode, 2x min L and more} -120 -370 0 0 0.2 0.2 {}
T {dummy, keeps M5 drain like M4} 480 -370 0 0 0.2 0.2 {}
T {10:4 of M6, 50 uA at 0.95 V, fine span at ss_hot} -120 -670 0 0 0.2 0.2 {}
T {REFERENCE} 850 -800 0 0 0.2 0.2 {}
T {top of divider, 5 uA} 960 -620 0 0 0.2 0.2 {}
T {vref = 0.52 VDD} 960 -420 0 0 0.2 0.2 {}
T {filters the divider, 0.8 pF} 1260 -420 0 0 0.2 0.2 {}
T {WIRE LOADS} 850 -100 0 0 0.2 0.2 {}
T {wire load: 200 um of met2 at 0.1 fF/um, from the filter} 960 -20 0 0 0.2 0.2 {}
T {wire load: 200 um of met2 at 0.1 fF/um, to the ring core} 960 180 0 0 0.2 0.2 {}
C {iopin.sym} -650 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -650 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -650 -960 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -650 -940 0 0 {name=p4 lab=vtail}
C {opin.sym} -650 -920 0 0 {name=p5 lab=ifine}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M2 L=3 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=l5 lab=vtail}
C {lab_pin.sym} -180 170 0 1 {name=l6 lab=s1}
C {lab_pin.sym} -180 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=3 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l9 lab=vtail}
C {lab_pin.sym} 420 170 0 1 {name=l10 lab=s2}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -100 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} -180 -130 0 1 {name=l14 lab=d1}
C {lab_pin.sym} -180 -70 0 1 {name=l15 lab=s1}
C {lab_pin.sym} -180 -100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=d2}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 120 50 0 0 {name=R1 L=5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 120 20 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 120 80 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 100 50 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -350 0 0 {name=M6 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -350 0 0 {name=l24 lab=d1}
C {lab_pin.sym} -180 -320 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -180 -380 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -180 -350 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -350 0 0 {name=M7 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l28 lab=d2}
C {lab_pin.sym} 420 -320 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 420 -380 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 420 -350 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -650 0 0 {name=M8 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -650 0 0 {name=l32 lab=d1}
C {lab_pin.sym} -180 -620 0 1 {name=l33 lab=ifine}
C {lab_pin.sym} -180 -680 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -180 -650 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -600 0 0 {name=R2 L=24.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -630 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 900 -570 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 880 -600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -400 0 0 {name=R3 L=26.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -430 0 1 {name=l39 lab=vref}
C {lab_pin.sym} 900 -370 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l42 lab=vref}
C {lab_pin.sym} 1200 -370 0 1 {name=l43 lab=VSS}
C {capa.sym} 900 0 0 0 {name=Cwire1 m=1 value=20f}
C {lab_pin.sym} 900 -30 0 1 {name=l44 lab=vctrl}
C {lab_pin.sym} 900 30 0 1 {name=l45 lab=VSS}
C {capa.sym} 900 200 0 0 {name=Cwire2 m=1 value=20f}
C {lab_pin.sym} 900 170 0 1 {name=l46 lab=ifine}
C {lab_pin.sym} 900 230 0 1 {name=l47 lab=VSS}
