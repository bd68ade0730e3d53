v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -210 0 0 {name=p4 lab=clk_out}
T {INVERTER CHAIN} -220 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l8 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=stage1}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l12 lab=clk}
T {near min, light load on clk} -40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 L=0.15 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l16 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=stage2}
C {lab_pin.sym} 320 90 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l20 lab=stage1}
T {taper about 3} 260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3 L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 620 -60 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l24 lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN3 L=0.15 W=3.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=stage3}
C {lab_pin.sym} 620 90 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=l28 lab=stage2}
T {Wp/Wn 2.9 for equal edges} 560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP4 L=0.15 W=26.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=clk_out}
C {lab_pin.sym} 920 -60 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l32 lab=stage3}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN4 L=0.15 W=8.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=clk_out}
C {lab_pin.sym} 920 90 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 880 60 0 0 {name=l36 lab=stage3}
T {drives 100 fF, 65 ps edges} 860 120 0 0 0.2 0.2 {}
T {WIRE LOAD} -220 200 0 0 0.3 0.3 {}
C {capa.sym} 0 300 0 0 {name=Cwire1 m=1 value=6f}
C {lab_pin.sym} 0 270 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 0 330 0 1 {name=l38 lab=VSS}
T {wire load: 60 um of met1 at 0.1 fF/um from scl2cmos, floorplan sketch} 70 290 0 0 0.2 0.2 {}
