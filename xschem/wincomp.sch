v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ib_cmp}
C {opin.sym} -400 -480 0 0 {name=p5 lab=win_hi}
C {opin.sym} -400 -450 0 0 {name=p6 lab=win_lo}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vlo}
C {opin.sym} -400 -390 0 0 {name=p8 lab=vmid}
C {opin.sym} -400 -360 0 0 {name=p9 lab=vhi}
T {THRESHOLD LADDER} -20 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=R4 L=18.38 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 0 -470 0 1 {name=l11 lab=vhi}
C {lab_pin.sym} -20 -500 0 0 {name=l12 lab=VSS}
T {7.5 kohm string, sets hold settling} 70 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=R3 L=8.81 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l13 lab=vhi}
C {lab_pin.sym} 0 -270 0 1 {name=l14 lab=vmid}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=VSS}
T {0.25 V at 1.71 V} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=R2 L=8.81 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l16 lab=vmid}
C {lab_pin.sym} 0 -70 0 1 {name=l17 lab=vlo}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=VSS}
T {0.25 V at 1.71 V} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 100 0 0 {name=R1 L=25.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l19 lab=vlo}
C {lab_pin.sym} 0 130 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=VSS}
T {0.70 V at 1.71 V} 70 90 0 0 0.2 0.2 {}
T {R2 and R3 are trimmed for the 25 kohm release dividers across them} -20 180 0 0 0.2 0.2 {}
T {RELEASE TAPS} -20 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 360 0 0 {name=R5 L=7.48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=vhi}
C {lab_pin.sym} 0 390 0 1 {name=l23 lab=vhi_release}
C {lab_pin.sym} -20 360 0 0 {name=l24 lab=VSS}
T {20 mV below vhi} 70 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 520 0 0 {name=R6 L=98.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l25 lab=vhi_release}
C {lab_pin.sym} 0 550 0 1 {name=l26 lab=vmid}
C {lab_pin.sym} -20 520 0 0 {name=l27 lab=VSS}
T {25 kohm, light load on the string} 70 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 680 0 0 {name=R7 L=98.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 650 0 1 {name=l28 lab=vmid}
C {lab_pin.sym} 0 710 0 1 {name=l29 lab=vlo_release}
C {lab_pin.sym} -20 680 0 0 {name=l30 lab=VSS}
T {25 kohm, light load on the string} 70 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 840 0 0 {name=R8 L=7.48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l31 lab=vlo_release}
C {lab_pin.sym} 0 870 0 1 {name=l32 lab=vlo}
C {lab_pin.sym} -20 840 0 0 {name=l33 lab=VSS}
T {20 mV above vlo} 70 830 0 0 0.2 0.2 {}
T {BIAS} 580 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -580 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -610 0 1 {name=l34 lab=ib_cmp}
C {lab_pin.sym} 620 -550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -580 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 580 -580 0 0 {name=l37 lab=ib_cmp}
T {takes ib_cmp, 2x min L and more} 670 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -420 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l38 lab=pbias}
C {lab_pin.sym} 620 -390 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -420 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 580 -420 0 0 {name=l41 lab=ib_cmp}
T {1:1} 670 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=MB3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 620 -260 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l45 lab=pbias}
T {wide, low Vdsat for the low tail} 670 -270 0 0 0.2 0.2 {}
T {HIGH COMPARATOR} 1180 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -580 0 0 {name=MH3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -610 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 -550 0 1 {name=l47 lab=hi_diode}
C {lab_pin.sym} 1220 -580 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1180 -580 0 0 {name=l49 lab=hi_diode}
T {lvt keeps MH1 out of triode at 1.71 V} 1270 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -580 0 0 {name=MH4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -610 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1520 -550 0 1 {name=l51 lab=hi_stage1}
C {lab_pin.sym} 1520 -580 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1480 -580 0 0 {name=l53 lab=hi_diode}
T {matches MH3} 1570 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MH1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l54 lab=hi_diode}
C {lab_pin.sym} 1220 -390 0 1 {name=l55 lab=hi_tail}
C {lab_pin.sym} 1220 -420 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1180 -420 0 0 {name=l57 lab=vctrl}
T {4 um2 for about 2.5 mV offset} 1270 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l58 lab=hi_stage1}
C {lab_pin.sym} 1520 -390 0 1 {name=l59 lab=hi_tail}
C {lab_pin.sym} 1520 -420 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1480 -420 0 0 {name=l61 lab=ref_hi}
T {matches MH1} 1570 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -260 0 0 {name=MH5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -290 0 1 {name=l62 lab=hi_tail}
C {lab_pin.sym} 1370 -230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1370 -260 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1330 -260 0 0 {name=l65 lab=ib_cmp}
T {5 uA tail} 1420 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -580 0 0 {name=MH6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -610 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 -550 0 1 {name=l67 lab=hi_stage2}
C {lab_pin.sym} 1820 -580 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1780 -580 0 0 {name=l69 lab=hi_stage1}
T {2x MH4, no systematic offset} 1870 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=MH7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l70 lab=hi_stage2}
C {lab_pin.sym} 1820 -390 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 -420 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1780 -420 0 0 {name=l73 lab=ib_cmp}
T {5 uA} 1870 -430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2150 -500 0 0 {name=XH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2110 -500 0 0 {name=l74 lab=hi_stage2}
C {lab_pin.sym} 2190 -500 0 1 {name=l75 lab=win_hi}
T {drives one flop input} 2090 -440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2150 -380 0 0 {name=XH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2110 -380 0 0 {name=l76 lab=win_hi}
C {lab_pin.sym} 2190 -380 0 1 {name=l77 lab=win_hi_b}
T {unit cell} 2090 -320 0 0 0.2 0.2 {}
T {high reference: vhi while win_hi is low, vhi_release while it is high} 1180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MH8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l78 lab=vhi}
C {lab_pin.sym} 1220 -10 0 1 {name=l79 lab=ref_hi}
C {lab_pin.sym} 1220 -40 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1180 -40 0 0 {name=l81 lab=win_hi_b}
T {min size} 1270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -40 0 0 {name=MH9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l82 lab=vhi}
C {lab_pin.sym} 1520 -10 0 1 {name=l83 lab=ref_hi}
C {lab_pin.sym} 1520 -40 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1480 -40 0 0 {name=l85 lab=win_hi}
T {min size} 1570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MH10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l86 lab=vhi_release}
C {lab_pin.sym} 1220 150 0 1 {name=l87 lab=ref_hi}
C {lab_pin.sym} 1220 120 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1180 120 0 0 {name=l89 lab=win_hi}
T {min size} 1270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=MH11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l90 lab=vhi_release}
C {lab_pin.sym} 1520 150 0 1 {name=l91 lab=ref_hi}
C {lab_pin.sym} 1520 120 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1480 120 0 0 {name=l93 lab=win_hi_b}
T {min size} 1570 110 0 0 0.2 0.2 {}
T {LOW COMPARATOR} 1180 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 420 0 0 {name=ML5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 390 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1370 450 0 1 {name=l95 lab=lo_tail}
C {lab_pin.sym} 1370 420 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1330 420 0 0 {name=l97 lab=pbias}
T {5 uA tail, 0.27 V headroom at 1.71 V} 1420 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 580 0 0 {name=ML1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l98 lab=lo_tail}
C {lab_pin.sym} 1220 610 0 1 {name=l99 lab=lo_diode}
C {lab_pin.sym} 1220 580 0 1 {name=l100 lab=lo_tail}
C {lab_pin.sym} 1180 580 0 0 {name=l101 lab=ref_lo}
T {lvt, body to source for headroom} 1270 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 580 0 0 {name=ML2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l102 lab=lo_tail}
C {lab_pin.sym} 1520 610 0 1 {name=l103 lab=lo_stage1}
C {lab_pin.sym} 1520 580 0 1 {name=l104 lab=lo_tail}
C {lab_pin.sym} 1480 580 0 0 {name=l105 lab=vctrl}
T {matches ML1} 1570 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=ML3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l106 lab=lo_diode}
C {lab_pin.sym} 1220 770 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 740 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1180 740 0 0 {name=l109 lab=lo_diode}
T {2x min L, 2.5 uA} 1270 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=ML4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l110 lab=lo_stage1}
C {lab_pin.sym} 1520 770 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 740 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1480 740 0 0 {name=l113 lab=lo_diode}
T {matches ML3} 1570 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 580 0 0 {name=ML7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1820 610 0 1 {name=l115 lab=lo_stage2}
C {lab_pin.sym} 1820 580 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1780 580 0 0 {name=l117 lab=pbias}
T {5 uA} 1870 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 740 0 0 {name=ML6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 710 0 1 {name=l118 lab=lo_stage2}
C {lab_pin.sym} 1820 770 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 740 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1780 740 0 0 {name=l121 lab=lo_stage1}
T {2x ML4, no systematic offset} 1870 730 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2150 620 0 0 {name=XL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2110 620 0 0 {name=l122 lab=lo_stage2}
C {lab_pin.sym} 2190 620 0 1 {name=l123 lab=win_lo}
T {drives one flop input} 2090 680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2150 740 0 0 {name=XL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2110 740 0 0 {name=l124 lab=win_lo}
C {lab_pin.sym} 2190 740 0 1 {name=l125 lab=win_lo_b}
T {unit cell} 2090 800 0 0 0.2 0.2 {}
T {low reference: vlo while win_lo is low, vlo_release while it is high} 1180 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l126 lab=vlo}
C {lab_pin.sym} 1220 1010 0 1 {name=l127 lab=ref_lo}
C {lab_pin.sym} 1220 980 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1180 980 0 0 {name=l129 lab=win_lo_b}
T {min size} 1270 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 980 0 0 {name=ML9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 950 0 1 {name=l130 lab=vlo}
C {lab_pin.sym} 1520 1010 0 1 {name=l131 lab=ref_lo}
C {lab_pin.sym} 1520 980 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1480 980 0 0 {name=l133 lab=win_lo}
T {min size} 1570 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1140 0 0 {name=ML10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l134 lab=vlo_release}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 lab=ref_lo}
C {lab_pin.sym} 1220 1140 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1180 1140 0 0 {name=l137 lab=win_lo}
T {min size} 1270 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1140 0 0 {name=ML11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l138 lab=vlo_release}
C {lab_pin.sym} 1520 1170 0 1 {name=l139 lab=ref_lo}
C {lab_pin.sym} 1520 1140 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1480 1140 0 0 {name=l141 lab=win_lo_b}
T {min size} 1570 1130 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 980 0 0 0.3 0.3 {}
C {capa.sym} 0 1100 0 0 {name=Cwire1 m=1 value=15f}
C {lab_pin.sym} 0 1070 0 1 {name=l142 lab=vlo}
C {lab_pin.sym} 0 1130 0 1 {name=l143 lab=VSS}
T {wire load: 150 um of met2 at 0.1 fF/um to the lpf, floorplan sketch} 70 1090 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=Cwire2 m=1 value=15f}
C {lab_pin.sym} 300 1070 0 1 {name=l144 lab=vmid}
C {lab_pin.sym} 300 1130 0 1 {name=l145 lab=VSS}
T {same route as Cwire1} 370 1090 0 0 0.2 0.2 {}
C {capa.sym} 600 1100 0 0 {name=Cwire3 m=1 value=15f}
C {lab_pin.sym} 600 1070 0 1 {name=l146 lab=vhi}
C {lab_pin.sym} 600 1130 0 1 {name=l147 lab=VSS}
T {same route as Cwire1} 670 1090 0 0 0.2 0.2 {}
