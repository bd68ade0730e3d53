v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -1960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -1940 0 0 {name=p3 lab=ib_ring}
C {ipin.sym} -1400 -1920 0 0 {name=p4 lab=ib_v2i}
C {ipin.sym} -1400 -1900 0 0 {name=p5 lab=ifine}
C {ipin.sym} -1400 -1880 0 0 {name=p6 lab=filt_fast}
C {ipin.sym} -1400 -1860 0 0 {name=p7 lab=band}
C {ipin.sym} -1400 -1840 0 0 {name=p8 lab=code0}
C {ipin.sym} -1400 -1820 0 0 {name=p9 lab=code1}
C {ipin.sym} -1400 -1800 0 0 {name=p10 lab=code2}
C {ipin.sym} -1400 -1780 0 0 {name=p11 lab=code3}
C {ipin.sym} -1400 -1760 0 0 {name=p12 lab=code4}
C {ipin.sym} -1400 -1740 0 0 {name=p13 lab=code5}
C {opin.sym} -1400 -1720 0 0 {name=p14 lab=ph0p}
C {opin.sym} -1400 -1700 0 0 {name=p15 lab=ph0n}
C {opin.sym} -1400 -1680 0 0 {name=p16 lab=ph1p}
C {opin.sym} -1400 -1660 0 0 {name=p17 lab=ph1n}
C {opin.sym} -1400 -1640 0 0 {name=p18 lab=ph2p}
C {opin.sym} -1400 -1620 0 0 {name=p19 lab=ph2n}
C {opin.sym} -1400 -1600 0 0 {name=p20 lab=ph3p}
C {opin.sym} -1400 -1580 0 0 {name=p21 lab=ph3n}
C {opin.sym} -1400 -1560 0 0 {name=p22 lab=vtail}
T {Ring of four delay cells after "A 3.48ps Jitter @ 1.45GHz Fully Differential Dual band DCO with a new Reconfigurable Delay Cell", Section II.B, with the loads held at a constant swing by a replica and every tail switched inside its own cell. Here the latch on (band = 1) gives the slow band.} -1000 -2050 0 0 0.2 0.2 {}
T {CELLS} -1000 -1850 0 0 0.3 0.3 {}
T {The crossing that closes the ring sits at the first cell's input. vcas of each cell's tail divider is swing_ref, about 1.3 V.} -1000 -1810 0 0 0.2 0.2 {}
C {delay_cell.sym} -700 -1450 0 0 {name=x0}
C {lab_pin.sym} -850 -1660 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -850 -1640 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -850 -1620 0 0 {name=l3 lab=ph3n}
C {lab_pin.sym} -850 -1600 0 0 {name=l4 lab=ph3p}
C {lab_pin.sym} -850 -1580 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -850 -1560 0 0 {name=l6 lab=vtail}
C {lab_pin.sym} -850 -1540 0 0 {name=l7 lab=ifine}
C {lab_pin.sym} -850 -1520 0 0 {name=l8 lab=swing_ref}
C {lab_pin.sym} -850 -1500 0 0 {name=l9 lab=band}
C {lab_pin.sym} -850 -1480 0 0 {name=l10 lab=band_n}
C {lab_pin.sym} -850 -1460 0 0 {name=l11 lab=code0}
C {lab_pin.sym} -850 -1340 0 0 {name=l12 lab=code0_b}
C {lab_pin.sym} -850 -1440 0 0 {name=l13 lab=code1}
C {lab_pin.sym} -850 -1320 0 0 {name=l14 lab=code1_b}
C {lab_pin.sym} -850 -1420 0 0 {name=l15 lab=code2}
C {lab_pin.sym} -850 -1300 0 0 {name=l16 lab=code2_b}
C {lab_pin.sym} -850 -1400 0 0 {name=l17 lab=code3}
C {lab_pin.sym} -850 -1280 0 0 {name=l18 lab=code3_b}
C {lab_pin.sym} -850 -1380 0 0 {name=l19 lab=code4}
C {lab_pin.sym} -850 -1260 0 0 {name=l20 lab=code4_b}
C {lab_pin.sym} -850 -1360 0 0 {name=l21 lab=code5}
C {lab_pin.sym} -850 -1240 0 0 {name=l22 lab=code5_b}
C {lab_pin.sym} -550 -1660 0 1 {name=l23 lab=ph0p}
C {lab_pin.sym} -550 -1640 0 1 {name=l24 lab=ph0n}
C {delay_cell.sym} -100 -1450 0 0 {name=x1}
C {lab_pin.sym} -250 -1660 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -250 -1640 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -250 -1620 0 0 {name=l27 lab=ph0p}
C {lab_pin.sym} -250 -1600 0 0 {name=l28 lab=ph0n}
C {lab_pin.sym} -250 -1580 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} -250 -1560 0 0 {name=l30 lab=vtail}
C {lab_pin.sym} -250 -1540 0 0 {name=l31 lab=ifine}
C {lab_pin.sym} -250 -1520 0 0 {name=l32 lab=swing_ref}
C {lab_pin.sym} -250 -1500 0 0 {name=l33 lab=band}
C {lab_pin.sym} -250 -1480 0 0 {name=l34 lab=band_n}
C {lab_pin.sym} -250 -1460 0 0 {name=l35 lab=code0}
C {lab_pin.sym} -250 -1340 0 0 {name=l36 lab=code0_b}
C {lab_pin.sym} -250 -1440 0 0 {name=l37 lab=code1}
C {lab_pin.sym} -250 -1320 0 0 {name=l38 lab=code1_b}
C {lab_pin.sym} -250 -1420 0 0 {name=l39 lab=code2}
C {lab_pin.sym} -250 -1300 0 0 {name=l40 lab=code2_b}
C {lab_pin.sym} -250 -1400 0 0 {name=l41 lab=code3}
C {lab_pin.sym} -250 -1280 0 0 {name=l42 lab=code3_b}
C {lab_pin.sym} -250 -1380 0 0 {name=l43 lab=code4}
C {lab_pin.sym} -250 -1260 0 0 {name=l44 lab=code4_b}
C {lab_pin.sym} -250 -1360 0 0 {name=l45 lab=code5}
C {lab_pin.sym} -250 -1240 0 0 {name=l46 lab=code5_b}
C {lab_pin.sym} 50 -1660 0 1 {name=l47 lab=ph1p}
C {lab_pin.sym} 50 -1640 0 1 {name=l48 lab=ph1n}
C {delay_cell.sym} 500 -1450 0 0 {name=x2}
C {lab_pin.sym} 350 -1660 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 350 -1640 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 350 -1620 0 0 {name=l51 lab=ph1p}
C {lab_pin.sym} 350 -1600 0 0 {name=l52 lab=ph1n}
C {lab_pin.sym} 350 -1580 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 350 -1560 0 0 {name=l54 lab=vtail}
C {lab_pin.sym} 350 -1540 0 0 {name=l55 lab=ifine}
C {lab_pin.sym} 350 -1520 0 0 {name=l56 lab=swing_ref}
C {lab_pin.sym} 350 -1500 0 0 {name=l57 lab=band}
C {lab_pin.sym} 350 -1480 0 0 {name=l58 lab=band_n}
C {lab_pin.sym} 350 -1460 0 0 {name=l59 lab=code0}
C {lab_pin.sym} 350 -1340 0 0 {name=l60 lab=code0_b}
C {lab_pin.sym} 350 -1440 0 0 {name=l61 lab=code1}
C {lab_pin.sym} 350 -1320 0 0 {name=l62 lab=code1_b}
C {lab_pin.sym} 350 -1420 0 0 {name=l63 lab=code2}
C {lab_pin.sym} 350 -1300 0 0 {name=l64 lab=code2_b}
C {lab_pin.sym} 350 -1400 0 0 {name=l65 lab=code3}
C {lab_pin.sym} 350 -1280 0 0 {name=l66 lab=code3_b}
C {lab_pin.sym} 350 -1380 0 0 {name=l67 lab=code4}
C {lab_pin.sym} 350 -1260 0 0 {name=l68 lab=code4_b}
C {lab_pin.sym} 350 -1360 0 0 {name=l69 lab=code5}
C {lab_pin.sym} 350 -1240 0 0 {name=l70 lab=code5_b}
C {lab_pin.sym} 650 -1660 0 1 {name=l71 lab=ph2p}
C {lab_pin.sym} 650 -1640 0 1 {name=l72 lab=ph2n}
C {delay_cell.sym} 1100 -1450 0 0 {name=x3}
C {lab_pin.sym} 950 -1660 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 950 -1640 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 950 -1620 0 0 {name=l75 lab=ph2p}
C {lab_pin.sym} 950 -1600 0 0 {name=l76 lab=ph2n}
C {lab_pin.sym} 950 -1580 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 950 -1560 0 0 {name=l78 lab=vtail}
C {lab_pin.sym} 950 -1540 0 0 {name=l79 lab=ifine}
C {lab_pin.sym} 950 -1520 0 0 {name=l80 lab=swing_ref}
C {lab_pin.sym} 950 -1500 0 0 {name=l81 lab=band}
C {lab_pin.sym} 950 -1480 0 0 {name=l82 lab=band_n}
C {lab_pin.sym} 950 -1460 0 0 {name=l83 lab=code0}
C {lab_pin.sym} 950 -1340 0 0 {name=l84 lab=code0_b}
C {lab_pin.sym} 950 -1440 0 0 {name=l85 lab=code1}
C {lab_pin.sym} 950 -1320 0 0 {name=l86 lab=code1_b}
C {lab_pin.sym} 950 -1420 0 0 {name=l87 lab=code2}
C {lab_pin.sym} 950 -1300 0 0 {name=l88 lab=code2_b}
C {lab_pin.sym} 950 -1400 0 0 {name=l89 lab=code3}
C {lab_pin.sym} 950 -1280 0 0 {name=l90 lab=code3_b}
C {lab_pin.sym} 950 -1380 0 0 {name=l91 lab=code4}
C {lab_pin.sym} 950 -1260 0 0 {name=l92 lab=code4_b}
C {lab_pin.sym} 950 -1360 0 0 {name=l93 lab=code5}
C {lab_pin.sym} 950 -1240 0 0 {name=l94 lab=code5_b}
C {lab_pin.sym} 1250 -1660 0 1 {name=l95 lab=ph3p}
C {lab_pin.sym} 1250 -1640 0 1 {name=l96 lab=ph3n}
T {CODE AND BAND INVERTERS} -1000 -1100 0 0 0.3 0.3 {}
T {Each inverter drives the dummy-drain switches of its bit in the four cells and the replica.} -1000 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -950 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -980 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -980 -920 0 1 {name=l98 lab=code0_b}
C {lab_pin.sym} -1020 -950 0 0 {name=l99 lab=code0}
C {lab_pin.sym} -980 -950 0 1 {name=l100 lab=VDD}
T {code inverter} -950 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -950 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -980 0 1 {name=l101 lab=code0_b}
C {lab_pin.sym} -560 -920 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} -600 -950 0 0 {name=l103 lab=code0}
C {lab_pin.sym} -560 -950 0 1 {name=l104 lab=VSS}
T {code inverter} -530 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -950 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -980 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -140 -920 0 1 {name=l106 lab=code1_b}
C {lab_pin.sym} -180 -950 0 0 {name=l107 lab=code1}
C {lab_pin.sym} -140 -950 0 1 {name=l108 lab=VDD}
T {code inverter} -110 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -950 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -980 0 1 {name=l109 lab=code1_b}
C {lab_pin.sym} 280 -920 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 240 -950 0 0 {name=l111 lab=code1}
C {lab_pin.sym} 280 -950 0 1 {name=l112 lab=VSS}
T {code inverter} 310 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -950 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -980 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 700 -920 0 1 {name=l114 lab=code2_b}
C {lab_pin.sym} 660 -950 0 0 {name=l115 lab=code2}
C {lab_pin.sym} 700 -950 0 1 {name=l116 lab=VDD}
T {code inverter} 730 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -950 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -980 0 1 {name=l117 lab=code2_b}
C {lab_pin.sym} 1120 -920 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1080 -950 0 0 {name=l119 lab=code2}
C {lab_pin.sym} 1120 -950 0 1 {name=l120 lab=VSS}
T {code inverter} 1150 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -950 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -980 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1540 -920 0 1 {name=l122 lab=code3_b}
C {lab_pin.sym} 1500 -950 0 0 {name=l123 lab=code3}
C {lab_pin.sym} 1540 -950 0 1 {name=l124 lab=VDD}
T {code inverter} 1570 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -950 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -980 0 1 {name=l125 lab=code3_b}
C {lab_pin.sym} 1960 -920 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1920 -950 0 0 {name=l127 lab=code3}
C {lab_pin.sym} 1960 -950 0 1 {name=l128 lab=VSS}
T {code inverter} 1990 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -750 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -780 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -980 -720 0 1 {name=l130 lab=code4_b}
C {lab_pin.sym} -1020 -750 0 0 {name=l131 lab=code4}
C {lab_pin.sym} -980 -750 0 1 {name=l132 lab=VDD}
T {code inverter} -950 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -750 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -780 0 1 {name=l133 lab=code4_b}
C {lab_pin.sym} -560 -720 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} -600 -750 0 0 {name=l135 lab=code4}
C {lab_pin.sym} -560 -750 0 1 {name=l136 lab=VSS}
T {code inverter} -530 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -750 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -780 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -140 -720 0 1 {name=l138 lab=code5_b}
C {lab_pin.sym} -180 -750 0 0 {name=l139 lab=code5}
C {lab_pin.sym} -140 -750 0 1 {name=l140 lab=VDD}
T {code inverter} -110 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -750 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -780 0 1 {name=l141 lab=code5_b}
C {lab_pin.sym} 280 -720 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 240 -750 0 0 {name=l143 lab=code5}
C {lab_pin.sym} 280 -750 0 1 {name=l144 lab=VSS}
T {code inverter} 310 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -750 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -780 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 700 -720 0 1 {name=l146 lab=band_n}
C {lab_pin.sym} 660 -750 0 0 {name=l147 lab=band}
C {lab_pin.sym} 700 -750 0 1 {name=l148 lab=VDD}
T {band inverter} 730 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -750 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -780 0 1 {name=l149 lab=band_n}
C {lab_pin.sym} 1120 -720 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1080 -750 0 0 {name=l151 lab=band}
C {lab_pin.sym} 1120 -750 0 1 {name=l152 lab=VSS}
T {band inverter} 1150 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -750 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -780 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1540 -720 0 1 {name=l154 lab=filt_fast_b}
C {lab_pin.sym} 1500 -750 0 0 {name=l155 lab=filt_fast}
C {lab_pin.sym} 1540 -750 0 1 {name=l156 lab=VDD}
T {filt_fast inverter for the PMOS bypass} 1570 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -750 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -780 0 1 {name=l157 lab=filt_fast_b}
C {lab_pin.sym} 1960 -720 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1920 -750 0 0 {name=l159 lab=filt_fast}
C {lab_pin.sym} 1960 -750 0 1 {name=l160 lab=VSS}
T {filt_fast inverter} 1990 -705 0 0 0.2 0.2 {}
T {FILTERED TAIL LINE} -1000 -550 0 0 0.3 0.3 {}
T {ib_ring and ib_v2i each enter a diode of 6 units, and vtail follows both through 15 MOhm of res_xhigh_po each (7.4 MOhm together) onto the gates of every coarse tail (about 11 pF), a corner near 2 kHz. filt_fast closes the bypass while the bias starts and the band search runs.} -1000 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -400 0 0 {name=M17 L=2 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -430 0 1 {name=l161 lab=ib_ring}
C {lab_pin.sym} -980 -370 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} -1020 -400 0 0 {name=l163 lab=ib_ring}
C {lab_pin.sym} -980 -400 0 1 {name=l164 lab=VSS}
T {diode for ib_ring, 6 units at 20 uA give the unit 3.33 uA} -950 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -580 -400 0 0 {name=R1 L=2000 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -580 -430 0 1 {name=l165 lab=ib_ring}
C {lab_pin.sym} -580 -370 0 1 {name=l166 lab=vtail}
C {lab_pin.sym} -600 -400 0 0 {name=l167 lab=VSS}
T {filter, 15 MOhm at tt} -530 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -430 0 1 {name=l168 lab=vtail}
C {lab_pin.sym} -140 -370 0 1 {name=l169 lab=ib_ring}
C {lab_pin.sym} -180 -400 0 0 {name=l170 lab=filt_fast}
C {lab_pin.sym} -140 -400 0 1 {name=l171 lab=VSS}
T {bypass, about 1 kOhm} -110 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=M49 L=2 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -430 0 1 {name=l172 lab=ib_v2i}
C {lab_pin.sym} 280 -370 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 240 -400 0 0 {name=l174 lab=ib_v2i}
C {lab_pin.sym} 280 -400 0 1 {name=l175 lab=VSS}
T {diode for ib_v2i, as for ib_ring} 310 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 -400 0 0 {name=R5 L=2000 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -430 0 1 {name=l176 lab=ib_v2i}
C {lab_pin.sym} 680 -370 0 1 {name=l177 lab=vtail}
C {lab_pin.sym} 660 -400 0 0 {name=l178 lab=VSS}
T {filter, 15 MOhm at tt} 730 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l179 lab=vtail}
C {lab_pin.sym} 1120 -370 0 1 {name=l180 lab=ib_v2i}
C {lab_pin.sym} 1080 -400 0 0 {name=l181 lab=filt_fast}
C {lab_pin.sym} 1120 -400 0 1 {name=l182 lab=VSS}
T {bypass} 1150 -355 0 0 0.2 0.2 {}
T {FINE LINE} -1000 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -100 0 0 {name=M19 L=2 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=l183 lab=ifine}
C {lab_pin.sym} -980 -70 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} -1020 -100 0 0 {name=l185 lab=ifine}
C {lab_pin.sym} -980 -100 0 1 {name=l186 lab=VSS}
T {ifine diode, six fine tails, so each fine tail takes a sixth of ifine; its pole is near 200 MHz} -950 -55 0 0 0.2 0.2 {}
T {SWING REFERENCE} 400 -550 0 0 0.3 0.3 {}
T {A copy of the unit current, 80 uA through 5.8 kOhm, sets the swing of 0.46 V, so frequency, which goes as tail current over swing, follows the resistor and the load capacitance and not the bias current. The reference is filtered near 2 kHz, since every cell's swing follows it. See the temperature note for the mix of resistors.} 400 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -400 0 0 {name=R2 L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 400 -370 0 1 {name=l188 lab=swing_mid}
C {lab_pin.sym} 380 -400 0 0 {name=l189 lab=VSS}
T {res_high_po, +9% from -40 to 125 C} 450 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 820 -400 0 0 {name=R3 L=0.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -430 0 1 {name=l190 lab=swing_mid}
C {lab_pin.sym} 820 -370 0 1 {name=l191 lab=swing_top}
C {lab_pin.sym} 800 -400 0 0 {name=l192 lab=VSS}
T {res_xhigh_po, no temperature coefficient in the models} 870 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=M20 L=2 W=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 1 {name=l193 lab=swing_top}
C {lab_pin.sym} 1260 -370 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l195 lab=vtail}
C {lab_pin.sym} 1260 -400 0 1 {name=l196 lab=VSS}
T {24 units, 80 uA, so the bypassed reference settles in about 0.2 us} 1290 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -250 0 0 {name=R4 L=1800 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -280 0 1 {name=l197 lab=swing_top}
C {lab_pin.sym} 400 -220 0 1 {name=l198 lab=swing_ref}
C {lab_pin.sym} 380 -250 0 0 {name=l199 lab=VSS}
T {filter, 13 MOhm at tt} 450 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -250 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l200 lab=swing_ref}
C {lab_pin.sym} 820 -220 0 1 {name=l201 lab=VDD}
T {5 pF to VDD, so the reference follows the supply} 870 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -280 0 1 {name=l202 lab=swing_top}
C {lab_pin.sym} 1260 -220 0 1 {name=l203 lab=swing_ref}
C {lab_pin.sym} 1220 -250 0 0 {name=l204 lab=filt_fast_b}
C {lab_pin.sym} 1260 -250 0 1 {name=l205 lab=VDD}
T {bypass; PMOS because the reference sits near 1.3 V} 1290 -205 0 0 0.2 0.2 {}
T {REPLICA INVERTER AND AMPLIFIER} -1000 100 0 0 0.3 0.3 {}
T {One side of an inverter at twice the scale, its input held on, so that its output pole stays above the loop's crossing at code 0. Its tails take the same code on the same lines, so the amplifier sets vbp for one swing at every code and fine current. Its coarse tails are a source common to all four cells, so they have nine times the gate area of one cell's: the replica unit is 0.5/6 with mult 6, the same width as the cell unit so that the corner models shift both alike.} -1000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 300 0 0 {name=M22 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 270 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} -980 330 0 1 {name=l207 lab=replica_out}
C {lab_pin.sym} -1020 300 0 0 {name=l208 lab=vbp}
C {lab_pin.sym} -980 300 0 1 {name=l209 lab=VDD}
T {load, twice an inverter's} -950 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 300 0 0 {name=M23 L=0.15 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -560 270 0 1 {name=l210 lab=replica_out}
C {lab_pin.sym} -560 330 0 1 {name=l211 lab=replica_tail}
C {lab_pin.sym} -600 300 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} -560 300 0 1 {name=l213 lab=VSS}
T {input held on, twice an inverter's} -530 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 300 0 0 {name=M24 L=6 W=0.5 nf=1 mult=72 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 270 0 1 {name=l214 lab=replica_tail}
C {lab_pin.sym} -140 330 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} -180 300 0 0 {name=l216 lab=vtail}
C {lab_pin.sym} -140 300 0 1 {name=l217 lab=VSS}
T {base, 12 replica units} -110 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M25 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l218 lab=replica_tail}
C {lab_pin.sym} 280 330 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 240 300 0 0 {name=l220 lab=ifine}
C {lab_pin.sym} 280 300 0 1 {name=l221 lab=VSS}
T {fine tail, two fine devices} 310 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 550 0 0 {name=M26 L=6 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 520 0 1 {name=l222 lab=replica_0}
C {lab_pin.sym} -980 580 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} -1020 550 0 0 {name=l224 lab=vtail}
C {lab_pin.sym} -980 550 0 1 {name=l225 lab=VSS}
T {code tail, 1 replica unit} -950 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 550 0 0 {name=M27 L=6 W=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 520 0 1 {name=l226 lab=replica_1}
C {lab_pin.sym} -560 580 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} -600 550 0 0 {name=l228 lab=vtail}
C {lab_pin.sym} -560 550 0 1 {name=l229 lab=VSS}
T {code tail, 2 replica units} -530 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 550 0 0 {name=M28 L=6 W=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 520 0 1 {name=l230 lab=replica_2}
C {lab_pin.sym} -140 580 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} -180 550 0 0 {name=l232 lab=vtail}
C {lab_pin.sym} -140 550 0 1 {name=l233 lab=VSS}
T {code tail, 4 replica units} -110 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 550 0 0 {name=M29 L=6 W=0.5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 520 0 1 {name=l234 lab=replica_3}
C {lab_pin.sym} 280 580 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 240 550 0 0 {name=l236 lab=vtail}
C {lab_pin.sym} 280 550 0 1 {name=l237 lab=VSS}
T {code tail, 8 replica units} 310 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 550 0 0 {name=M30 L=6 W=0.5 nf=1 mult=96 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 520 0 1 {name=l238 lab=replica_4}
C {lab_pin.sym} 700 580 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 660 550 0 0 {name=l240 lab=vtail}
C {lab_pin.sym} 700 550 0 1 {name=l241 lab=VSS}
T {code tail, 16 replica units} 730 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=M31 L=6 W=0.5 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l242 lab=replica_5}
C {lab_pin.sym} 1120 580 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1080 550 0 0 {name=l244 lab=vtail}
C {lab_pin.sym} 1120 550 0 1 {name=l245 lab=VSS}
T {code tail, 32 replica units} 1150 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 800 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 770 0 1 {name=l246 lab=replica_tail}
C {lab_pin.sym} -980 830 0 1 {name=l247 lab=replica_0}
C {lab_pin.sym} -1020 800 0 0 {name=l248 lab=code0}
C {lab_pin.sym} -980 800 0 1 {name=l249 lab=VSS}
T {steering, twice the cells' from bit 1} -950 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 800 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 770 0 1 {name=l250 lab=replica_tail}
C {lab_pin.sym} -560 830 0 1 {name=l251 lab=replica_1}
C {lab_pin.sym} -600 800 0 0 {name=l252 lab=code1}
C {lab_pin.sym} -560 800 0 1 {name=l253 lab=VSS}
T {steering} -530 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 800 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 770 0 1 {name=l254 lab=replica_tail}
C {lab_pin.sym} -140 830 0 1 {name=l255 lab=replica_2}
C {lab_pin.sym} -180 800 0 0 {name=l256 lab=code2}
C {lab_pin.sym} -140 800 0 1 {name=l257 lab=VSS}
T {steering} -110 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M35 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l258 lab=replica_tail}
C {lab_pin.sym} 280 830 0 1 {name=l259 lab=replica_3}
C {lab_pin.sym} 240 800 0 0 {name=l260 lab=code3}
C {lab_pin.sym} 280 800 0 1 {name=l261 lab=VSS}
T {steering} 310 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 800 0 0 {name=M36 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l262 lab=replica_tail}
C {lab_pin.sym} 700 830 0 1 {name=l263 lab=replica_4}
C {lab_pin.sym} 660 800 0 0 {name=l264 lab=code4}
C {lab_pin.sym} 700 800 0 1 {name=l265 lab=VSS}
T {steering} 730 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=M37 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l266 lab=replica_tail}
C {lab_pin.sym} 1120 830 0 1 {name=l267 lab=replica_5}
C {lab_pin.sym} 1080 800 0 0 {name=l268 lab=code5}
C {lab_pin.sym} 1120 800 0 1 {name=l269 lab=VSS}
T {steering} 1150 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1050 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1020 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} -980 1080 0 1 {name=l271 lab=replica_0}
C {lab_pin.sym} -1020 1050 0 0 {name=l272 lab=code0_b}
C {lab_pin.sym} -980 1050 0 1 {name=l273 lab=VSS}
T {dummy drain} -950 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 1050 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 1020 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} -560 1080 0 1 {name=l275 lab=replica_1}
C {lab_pin.sym} -600 1050 0 0 {name=l276 lab=code1_b}
C {lab_pin.sym} -560 1050 0 1 {name=l277 lab=VSS}
T {dummy drain} -530 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 1050 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 1020 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} -140 1080 0 1 {name=l279 lab=replica_2}
C {lab_pin.sym} -180 1050 0 0 {name=l280 lab=code2_b}
C {lab_pin.sym} -140 1050 0 1 {name=l281 lab=VSS}
T {dummy drain} -110 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1050 0 0 {name=M41 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1020 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 280 1080 0 1 {name=l283 lab=replica_3}
C {lab_pin.sym} 240 1050 0 0 {name=l284 lab=code3_b}
C {lab_pin.sym} 280 1050 0 1 {name=l285 lab=VSS}
T {dummy drain} 310 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1050 0 0 {name=M42 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1020 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 700 1080 0 1 {name=l287 lab=replica_4}
C {lab_pin.sym} 660 1050 0 0 {name=l288 lab=code4_b}
C {lab_pin.sym} 700 1050 0 1 {name=l289 lab=VSS}
T {dummy drain} 730 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1050 0 0 {name=M43 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} 1120 1080 0 1 {name=l291 lab=replica_5}
C {lab_pin.sym} 1080 1050 0 0 {name=l292 lab=code5_b}
C {lab_pin.sym} 1120 1050 0 1 {name=l293 lab=VSS}
T {dummy drain} 1150 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1300 0 0 {name=M44 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1270 0 1 {name=l294 lab=amp_mirror}
C {lab_pin.sym} -980 1330 0 1 {name=l295 lab=amp_tail}
C {lab_pin.sym} -1020 1300 0 0 {name=l296 lab=replica_out}
C {lab_pin.sym} -980 1300 0 1 {name=l297 lab=VSS}
T {amplifier pair, 24 um2 at 0.3 V overdrive: its flicker moves every swing} -950 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 1300 0 0 {name=M45 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 1270 0 1 {name=l298 lab=vbp}
C {lab_pin.sym} -560 1330 0 1 {name=l299 lab=amp_tail}
C {lab_pin.sym} -600 1300 0 0 {name=l300 lab=swing_ref}
C {lab_pin.sym} -560 1300 0 1 {name=l301 lab=VSS}
T {amplifier pair} -530 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 1300 0 0 {name=M46 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 1270 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} -140 1330 0 1 {name=l303 lab=amp_mirror}
C {lab_pin.sym} -180 1300 0 0 {name=l304 lab=amp_mirror}
C {lab_pin.sym} -140 1300 0 1 {name=l305 lab=VDD}
T {mirror, lvt keeps the pair out of triode} -110 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1300 0 0 {name=M47 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 280 1330 0 1 {name=l307 lab=vbp}
C {lab_pin.sym} 240 1300 0 0 {name=l308 lab=amp_mirror}
C {lab_pin.sym} 280 1300 0 1 {name=l309 lab=VDD}
T {mirror, drives vbp} 310 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=M48 L=2 W=0.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l310 lab=amp_tail}
C {lab_pin.sym} 700 1330 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 660 1300 0 0 {name=l312 lab=vtail}
C {lab_pin.sym} 700 1300 0 1 {name=l313 lab=VSS}
T {amplifier tail, 5 units, 17 uA} 730 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1300 0 0 {name=M51 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 1120 1330 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 1080 1300 0 0 {name=l316 lab=vbp}
C {lab_pin.sym} 1120 1300 0 1 {name=l317 lab=VDD}
T {0.8 pF on vbp keeps the replica loop below the replica's pole at code 0} 1150 1345 0 0 0.2 0.2 {}
T {WIRE LOADS} -1000 1500 0 0 0.3 0.3 {}
T {From the floorplan sketch of the four cells in a row. Ground is 0.1 fF/um. The p and n lines of each pair run side by side with 0.05 fF/um between them, which counts twice because they swing in anti-phase.} -1000 1540 0 0 0.2 0.2 {}
C {capa.sym} -1000 1650 0 0 {name=Cwire1 m=1 value=4f}
C {lab_pin.sym} -1000 1620 0 1 {name=l318 lab=ph0p}
C {lab_pin.sym} -1000 1680 0 1 {name=l319 lab=VSS}
T {40 um of met2 to the next cell} -950 1695 0 0 0.2 0.2 {}
C {capa.sym} -580 1650 0 0 {name=Cwire2 m=1 value=4f}
C {lab_pin.sym} -580 1620 0 1 {name=l320 lab=ph0n}
C {lab_pin.sym} -580 1680 0 1 {name=l321 lab=VSS}
T {40 um of met2 to the next cell} -530 1695 0 0 0.2 0.2 {}
C {capa.sym} -160 1650 0 0 {name=Cwire3 m=1 value=2f}
C {lab_pin.sym} -160 1620 0 1 {name=l322 lab=ph0p}
C {lab_pin.sym} -160 1680 0 1 {name=l323 lab=ph0n}
T {40 um beside its anti-phase neighbour} -110 1695 0 0 0.2 0.2 {}
C {capa.sym} 260 1650 0 0 {name=Cwire4 m=1 value=4f}
C {lab_pin.sym} 260 1620 0 1 {name=l324 lab=ph1p}
C {lab_pin.sym} 260 1680 0 1 {name=l325 lab=VSS}
T {40 um of met2 to the next cell} 310 1695 0 0 0.2 0.2 {}
C {capa.sym} 680 1650 0 0 {name=Cwire5 m=1 value=4f}
C {lab_pin.sym} 680 1620 0 1 {name=l326 lab=ph1n}
C {lab_pin.sym} 680 1680 0 1 {name=l327 lab=VSS}
T {40 um of met2 to the next cell} 730 1695 0 0 0.2 0.2 {}
C {capa.sym} 1100 1650 0 0 {name=Cwire6 m=1 value=2f}
C {lab_pin.sym} 1100 1620 0 1 {name=l328 lab=ph1p}
C {lab_pin.sym} 1100 1680 0 1 {name=l329 lab=ph1n}
T {40 um beside its anti-phase neighbour} 1150 1695 0 0 0.2 0.2 {}
C {capa.sym} -1000 1850 0 0 {name=Cwire7 m=1 value=4f}
C {lab_pin.sym} -1000 1820 0 1 {name=l330 lab=ph2p}
C {lab_pin.sym} -1000 1880 0 1 {name=l331 lab=VSS}
T {40 um of met2 to the next cell} -950 1895 0 0 0.2 0.2 {}
C {capa.sym} -580 1850 0 0 {name=Cwire8 m=1 value=4f}
C {lab_pin.sym} -580 1820 0 1 {name=l332 lab=ph2n}
C {lab_pin.sym} -580 1880 0 1 {name=l333 lab=VSS}
T {40 um of met2 to the next cell} -530 1895 0 0 0.2 0.2 {}
C {capa.sym} -160 1850 0 0 {name=Cwire9 m=1 value=2f}
C {lab_pin.sym} -160 1820 0 1 {name=l334 lab=ph2p}
C {lab_pin.sym} -160 1880 0 1 {name=l335 lab=ph2n}
T {40 um beside its anti-phase neighbour} -110 1895 0 0 0.2 0.2 {}
C {capa.sym} 260 1850 0 0 {name=Cwire10 m=1 value=7f}
C {lab_pin.sym} 260 1820 0 1 {name=l336 lab=ph3p}
C {lab_pin.sym} 260 1880 0 1 {name=l337 lab=VSS}
T {70 um of met2 back to the first cell} 310 1895 0 0 0.2 0.2 {}
C {capa.sym} 680 1850 0 0 {name=Cwire11 m=1 value=7f}
C {lab_pin.sym} 680 1820 0 1 {name=l338 lab=ph3n}
C {lab_pin.sym} 680 1880 0 1 {name=l339 lab=VSS}
T {70 um of met2 back to the first cell} 730 1895 0 0 0.2 0.2 {}
C {capa.sym} 1100 1850 0 0 {name=Cwire12 m=1 value=3.5f}
C {lab_pin.sym} 1100 1820 0 1 {name=l340 lab=ph3p}
C {lab_pin.sym} 1100 1880 0 1 {name=l341 lab=ph3n}
T {70 um beside its anti-phase neighbour} 1150 1895 0 0 0.2 0.2 {}
C {capa.sym} -1000 2050 0 0 {name=Cwire13 m=1 value=8f}
C {lab_pin.sym} -1000 2020 0 1 {name=l342 lab=vtail}
C {lab_pin.sym} -1000 2080 0 1 {name=l343 lab=VSS}
T {80 um of met2 across four cells} -950 2095 0 0 0.2 0.2 {}
C {capa.sym} -580 2050 0 0 {name=Cwire14 m=1 value=8f}
C {lab_pin.sym} -580 2020 0 1 {name=l344 lab=ifine}
C {lab_pin.sym} -580 2080 0 1 {name=l345 lab=VSS}
T {80 um of met2 across four cells} -530 2095 0 0 0.2 0.2 {}
C {capa.sym} -160 2050 0 0 {name=Cwire15 m=1 value=8f}
C {lab_pin.sym} -160 2020 0 1 {name=l346 lab=vbp}
C {lab_pin.sym} -160 2080 0 1 {name=l347 lab=VSS}
T {80 um of met2 across four cells} -110 2095 0 0 0.2 0.2 {}
C {capa.sym} 260 2050 0 0 {name=Cwire16 m=1 value=8f}
C {lab_pin.sym} 260 2020 0 1 {name=l348 lab=swing_ref}
C {lab_pin.sym} 260 2080 0 1 {name=l349 lab=VSS}
T {80 um of met2 across four cells} 310 2095 0 0 0.2 0.2 {}
C {capa.sym} 680 2050 0 0 {name=Cwire17 m=1 value=8f}
C {lab_pin.sym} 680 2020 0 1 {name=l350 lab=band}
C {lab_pin.sym} 680 2080 0 1 {name=l351 lab=VSS}
T {80 um of met2 across four cells} 730 2095 0 0 0.2 0.2 {}
C {capa.sym} 1100 2050 0 0 {name=Cwire18 m=1 value=8f}
C {lab_pin.sym} 1100 2020 0 1 {name=l352 lab=band_n}
C {lab_pin.sym} 1100 2080 0 1 {name=l353 lab=VSS}
T {80 um of met2 across four cells} 1150 2095 0 0 0.2 0.2 {}
C {capa.sym} -1000 2250 0 0 {name=Cwire19 m=1 value=8f}
C {lab_pin.sym} -1000 2220 0 1 {name=l354 lab=code0}
C {lab_pin.sym} -1000 2280 0 1 {name=l355 lab=VSS}
T {80 um of met2 across four cells} -950 2295 0 0 0.2 0.2 {}
C {capa.sym} -580 2250 0 0 {name=Cwire20 m=1 value=8f}
C {lab_pin.sym} -580 2220 0 1 {name=l356 lab=code1}
C {lab_pin.sym} -580 2280 0 1 {name=l357 lab=VSS}
T {80 um of met2 across four cells} -530 2295 0 0 0.2 0.2 {}
C {capa.sym} -160 2250 0 0 {name=Cwire21 m=1 value=8f}
C {lab_pin.sym} -160 2220 0 1 {name=l358 lab=code2}
C {lab_pin.sym} -160 2280 0 1 {name=l359 lab=VSS}
T {80 um of met2 across four cells} -110 2295 0 0 0.2 0.2 {}
C {capa.sym} 260 2250 0 0 {name=Cwire22 m=1 value=8f}
C {lab_pin.sym} 260 2220 0 1 {name=l360 lab=code3}
C {lab_pin.sym} 260 2280 0 1 {name=l361 lab=VSS}
T {80 um of met2 across four cells} 310 2295 0 0 0.2 0.2 {}
C {capa.sym} 680 2250 0 0 {name=Cwire23 m=1 value=8f}
C {lab_pin.sym} 680 2220 0 1 {name=l362 lab=code4}
C {lab_pin.sym} 680 2280 0 1 {name=l363 lab=VSS}
T {80 um of met2 across four cells} 730 2295 0 0 0.2 0.2 {}
C {capa.sym} 1100 2250 0 0 {name=Cwire24 m=1 value=8f}
C {lab_pin.sym} 1100 2220 0 1 {name=l364 lab=code5}
C {lab_pin.sym} 1100 2280 0 1 {name=l365 lab=VSS}
T {80 um of met2 across four cells} 1150 2295 0 0 0.2 0.2 {}
