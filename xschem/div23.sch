v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=rst}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=modin}
C {ipin.sym} -200 -260 0 0 {name=p6 lab=p}
C {opin.sym} -200 -240 0 0 {name=p7 lab=out}
C {opin.sym} -200 -220 0 0 {name=p8 lab=modout}
C {sky130_stdcells/dlxtn_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=pnext}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 90 -10 0 1 {name=l3 lab=pmid}
T {prescaler latch, open while clk is low} -60 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dlrtp_1.sym} 420 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 330 -20 0 0 {name=l4 lab=pmid}
C {lab_pin.sym} 330 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 330 20 0 0 {name=l6 lab=rstb}
C {lab_pin.sym} 510 -20 0 1 {name=l7 lab=out}
T {prescaler latch, out low in reset} 360 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 840 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 750 -10 0 0 {name=l8 lab=enext}
C {lab_pin.sym} 750 10 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 930 -10 0 1 {name=l10 lab=emid}
T {end-of-cycle latch} 780 70 0 0 0.2 0.2 {}
C {sky130_stdcells/dlrbp_1.sym} 1260 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1170 -20 0 0 {name=l11 lab=emid}
C {lab_pin.sym} 1170 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 1170 20 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 1350 -20 0 1 {name=l14 lab=modoutb}
C {lab_pin.sym} 1350 0 0 1 {name=l15 lab=modout}
T {end-of-cycle latch, modout high in reset} 1200 70 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 0 240 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 200 0 0 {name=l16 lab=modout}
C {lab_pin.sym} -80 240 0 0 {name=l17 lab=p}
C {lab_pin.sym} -80 280 0 0 {name=l18 lab=out}
C {lab_pin.sym} 80 240 0 1 {name=l19 lab=pnext}
T {swallow when modout and p} -60 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 420 240 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 220 0 0 {name=l20 lab=modin}
C {lab_pin.sym} 360 260 0 0 {name=l21 lab=out}
C {lab_pin.sym} 480 240 0 1 {name=l22 lab=enext}
T {min size, one gate in the modulus path} 360 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 840 240 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 800 240 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 880 240 0 1 {name=l24 lab=rstb}
T {min size, reset is slow} 780 310 0 0 0.2 0.2 {}
C {capa.sym} 1260 240 0 0 {name=Cwire1 m=1 value=2f}
C {lab_pin.sym} 1260 210 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1260 270 0 0 {name=l26 lab=VSS}
T {wire load: 20 um of met1 to the next cell at 0.1 fF/um, estimate} 1200 310 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=Cwire2 m=1 value=2f}
C {lab_pin.sym} 0 450 0 0 {name=l27 lab=modout}
C {lab_pin.sym} 0 510 0 0 {name=l28 lab=VSS}
T {wire load: 20 um of met1 to the previous cell at 0.1 fF/um, estimate} -60 550 0 0 0.2 0.2 {}
