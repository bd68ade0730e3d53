v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every mirror PMOS is lvt. A pfet_01v8 needs about 1.2 V of Vsg at these currents, which leaves no room for a cascode at 1.71 V.} -1450 -980 0 0 0.2 0.2 {}
T {ENABLE} -1450 -800 0 0 0.2 0.2 {}
T {minimum size} -1320 -670 0 0 0.2 0.2 {}
T {minimum size} -1320 -470 0 0 0.2 0.2 {}
T {holds pg high} -1320 -220 0 0 0.2 0.2 {}
T {holds pc high} -1320 -20 0 0 0.2 0.2 {}
T {holds nb low} -1320 180 0 0 0.2 0.2 {}
T {holds y low} -1320 380 0 0 0.2 0.2 {}
T {START-UP} -1050 -800 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} -920 -670 0 0 0.2 0.2 {}
T {core-on detector} -920 -470 0 0 0.2 0.2 {}
T {kicks the core} -920 -270 0 0 0.2 0.2 {}
T {pulls vcp down} -920 -70 0 0 0.2 0.2 {}
T {The cascode bias comes from the core, so it is pulled down here too. Without it, the core idles near 0.1 uA until vcp drifts down (0.30 us against 0.10 us to 14 uA at ss, -40 C).} -1050 20 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} -920 180 0 0 0.2 0.2 {}
T {loop-on detector} -920 380 0 0 0.2 0.2 {}
T {kicks the Vgs/R loop} -920 580 0 0 0.2 0.2 {}
T {BETA MULTIPLIER} -550 -800 0 0 0.2 0.2 {}
T {1 uA a finger} -420 -670 0 0 0.2 0.2 {}
T {cascode} -420 -470 0 0 0.2 0.2 {}
T {unit, 2x min L and more} -420 -170 0 0 0.2 0.2 {}
T {1 uA a finger} -120 -670 0 0 0.2 0.2 {}
T {cascode} -120 -470 0 0 0.2 0.2 {}
T {K = 4 units} -120 -170 0 0 0.2 0.2 {}
T {sets 10 uA at tt} -120 80 0 0 0.2 0.2 {}
T {VGS/R LOOP} 250 -800 0 0 0.2 0.2 {}
T {1 uA a finger} 380 -670 0 0 0.2 0.2 {}
T {cascode} 380 -470 0 0 0.2 0.2 {}
T {lvt keeps y low} 380 -170 0 0 0.2 0.2 {}
T {Vgs/R = 10 uA at tt} 380 80 0 0 0.2 0.2 {}
T {feeds the Vgs device, no cascode} 680 -670 0 0 0.2 0.2 {}
T {Vgs near its zero-TC bias} 680 -170 0 0 0.2 0.2 {}
T {loop compensation, 0.2 pF} 680 80 0 0 0.2 0.2 {}
T {CASCODE BIAS} 950 -800 0 0 0.2 0.2 {}
T {W/L of 1/4 unit sets vcp} 1080 -670 0 0 0.2 0.2 {}
T {about 1 uA from the core} 1080 -370 0 0 0.2 0.2 {}
T {OUTPUTS} 1350 -800 0 0 0.2 0.2 {}
T {ib_ring and ib_v2i take 13 units of the beta multiplier and 7 of Vgs/R each, 40 uA at tt, so that the ring core's filtered line charges within the start-up wait. The larger beta multiplier share makes them rise about 23% from -40 to 125 C at tt (13% with equal parts), which offsets the ring cells' own slowing when hot, since the swing reference takes most of its current from a resistor.} 1350 -980 0 0 0.2 0.2 {}
T {13 units with mult 2, beta multiplier} 1480 -670 0 0 0.2 0.2 {}
T {7 units with mult 2, Vgs/R} 1480 -470 0 0 0.2 0.2 {}
T {cascode, mult 2} 1480 -270 0 0 0.2 0.2 {}
T {13 units with mult 2, beta multiplier} 1880 -670 0 0 0.2 0.2 {}
T {7 units with mult 2, Vgs/R} 1880 -470 0 0 0.2 0.2 {}
T {cascode, mult 2} 1880 -270 0 0 0.2 0.2 {}
T {15 units, Vgs/R only: 15 uA sets the pump unit} 2280 -670 0 0 0.2 0.2 {}
T {cascode} 2280 -470 0 0 0.2 0.2 {}
T {5 units} 2680 -670 0 0 0.2 0.2 {}
T {cascode} 2680 -470 0 0 0.2 0.2 {}
T {20 units} 3080 -670 0 0 0.2 0.2 {}
T {cascode} 3080 -470 0 0 0.2 0.2 {}
T {10 units} 3480 -670 0 0 0.2 0.2 {}
T {cascode} 3480 -470 0 0 0.2 0.2 {}
T {WIRE LOADS} 1350 150 0 0 0.2 0.2 {}
T {wire load: 400 um of met2 at 0.1 fF/um, to the ring core} 1460 230 0 0 0.2 0.2 {}
T {wire load: 300 um of met2 at 0.1 fF/um, to the v2i} 1860 230 0 0 0.2 0.2 {}
T {wire load: 500 um of met2 at 0.1 fF/um, to the pump} 2260 230 0 0 0.2 0.2 {}
T {wire load: 500 um of met2 at 0.1 fF/um, to the window comparators} 2660 230 0 0 0.2 0.2 {}
T {wire load: 400 um of met2 at 0.1 fF/um, to scl2cmos} 3060 230 0 0 0.2 0.2 {}
T {wire load: 600 um of met2 at 0.1 fF/um, to the corrector} 3460 230 0 0 0.2 0.2 {}
T {wire load: 150 um of met1 at 0.1 fF/um, gate bus} 3860 230 0 0 0.2 0.2 {}
T {wire load: 100 um of met1 at 0.1 fF/um, gate bus} 4260 230 0 0 0.2 0.2 {}
T {wire load: 150 um of met1 at 0.1 fF/um, cascode bus} 4660 230 0 0 0.2 0.2 {}
C {iopin.sym} -1450 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1450 -1180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1450 -1160 0 0 {name=p3 lab=en}
C {opin.sym} -1450 -1140 0 0 {name=p4 lab=ib_ring}
C {opin.sym} -1450 -1120 0 0 {name=p5 lab=ib_v2i}
C {opin.sym} -1450 -1100 0 0 {name=p6 lab=ib_cp}
C {opin.sym} -1450 -1080 0 0 {name=p7 lab=ib_cmp}
C {opin.sym} -1450 -1060 0 0 {name=p8 lab=ib_buf}
C {opin.sym} -1450 -1040 0 0 {name=p9 lab=ib_dcc}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -650 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -650 0 0 {name=l1 lab=en}
C {lab_pin.sym} -1380 -620 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -1380 -680 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1380 -650 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -450 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -450 0 0 {name=l5 lab=en}
C {lab_pin.sym} -1380 -480 0 1 {name=l6 lab=enb}
C {lab_pin.sym} -1380 -420 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1380 -450 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -200 0 0 {name=l9 lab=en}
C {lab_pin.sym} -1380 -170 0 1 {name=l10 lab=pg}
C {lab_pin.sym} -1380 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -1380 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1400 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} -1380 30 0 1 {name=l14 lab=pc}
C {lab_pin.sym} -1380 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -1380 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 200 0 0 {name=l17 lab=enb}
C {lab_pin.sym} -1380 170 0 1 {name=l18 lab=nb}
C {lab_pin.sym} -1380 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -1380 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1400 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 400 0 0 {name=l21 lab=enb}
C {lab_pin.sym} -1380 370 0 1 {name=l22 lab=y}
C {lab_pin.sym} -1380 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -1380 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -650 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -650 0 0 {name=l25 lab=enb}
C {lab_pin.sym} -980 -620 0 1 {name=l26 lab=su1}
C {lab_pin.sym} -980 -680 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -980 -650 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -450 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -450 0 0 {name=l29 lab=nb}
C {lab_pin.sym} -980 -480 0 1 {name=l30 lab=su1}
C {lab_pin.sym} -980 -420 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -980 -450 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -250 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -250 0 0 {name=l33 lab=su1}
C {lab_pin.sym} -980 -280 0 1 {name=l34 lab=pg}
C {lab_pin.sym} -980 -220 0 1 {name=l35 lab=nb}
C {lab_pin.sym} -980 -250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -50 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -50 0 0 {name=l37 lab=su1}
C {lab_pin.sym} -980 -80 0 1 {name=l38 lab=vcp}
C {lab_pin.sym} -980 -20 0 1 {name=l39 lab=nb}
C {lab_pin.sym} -980 -50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 200 0 0 {name=M11 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 200 0 0 {name=l41 lab=enb}
C {lab_pin.sym} -980 230 0 1 {name=l42 lab=su2}
C {lab_pin.sym} -980 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -980 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 400 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 400 0 0 {name=l45 lab=x}
C {lab_pin.sym} -980 370 0 1 {name=l46 lab=su2}
C {lab_pin.sym} -980 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -980 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 600 0 0 {name=M13 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 600 0 0 {name=l49 lab=su2}
C {lab_pin.sym} -980 570 0 1 {name=l50 lab=pc}
C {lab_pin.sym} -980 630 0 1 {name=l51 lab=x}
C {lab_pin.sym} -980 600 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -650 0 0 {name=M14 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -650 0 0 {name=l53 lab=pg}
C {lab_pin.sym} -480 -620 0 1 {name=l54 lab=a1}
C {lab_pin.sym} -480 -680 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -480 -650 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -450 0 0 {name=M15 L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -450 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} -480 -420 0 1 {name=l58 lab=nb}
C {lab_pin.sym} -480 -480 0 1 {name=l59 lab=a1}
C {lab_pin.sym} -480 -450 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -150 0 0 {name=M16 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -150 0 0 {name=l61 lab=nb}
C {lab_pin.sym} -480 -180 0 1 {name=l62 lab=nb}
C {lab_pin.sym} -480 -120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -480 -150 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -650 0 0 {name=M17 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -650 0 0 {name=l65 lab=pg}
C {lab_pin.sym} -180 -620 0 1 {name=l66 lab=a2}
C {lab_pin.sym} -180 -680 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -180 -650 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -450 0 0 {name=M18 L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -450 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} -180 -420 0 1 {name=l70 lab=pg}
C {lab_pin.sym} -180 -480 0 1 {name=l71 lab=a2}
C {lab_pin.sym} -180 -450 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M19 L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -150 0 0 {name=l73 lab=nb}
C {lab_pin.sym} -180 -180 0 1 {name=l74 lab=pg}
C {lab_pin.sym} -180 -120 0 1 {name=l75 lab=rs}
C {lab_pin.sym} -180 -150 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -180 100 0 0 {name=R1 L=8.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -180 70 0 1 {name=l77 lab=rs}
C {lab_pin.sym} -180 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -200 100 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -650 0 0 {name=M20 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -650 0 0 {name=l80 lab=pc}
C {lab_pin.sym} 320 -620 0 1 {name=l81 lab=a3}
C {lab_pin.sym} 320 -680 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 320 -650 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=M21 L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l84 lab=vcp}
C {lab_pin.sym} 320 -420 0 1 {name=l85 lab=pc}
C {lab_pin.sym} 320 -480 0 1 {name=l86 lab=a3}
C {lab_pin.sym} 320 -450 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M22 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l88 lab=y}
C {lab_pin.sym} 320 -180 0 1 {name=l89 lab=pc}
C {lab_pin.sym} 320 -120 0 1 {name=l90 lab=x}
C {lab_pin.sym} 320 -150 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 100 0 0 {name=R2 L=75.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l92 lab=x}
C {lab_pin.sym} 320 130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 300 100 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -650 0 0 {name=M23 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -650 0 0 {name=l95 lab=pc}
C {lab_pin.sym} 620 -620 0 1 {name=l96 lab=y}
C {lab_pin.sym} 620 -680 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 620 -650 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M24 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l99 lab=x}
C {lab_pin.sym} 620 -180 0 1 {name=l100 lab=y}
C {lab_pin.sym} 620 -120 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l103 lab=y}
C {lab_pin.sym} 620 130 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -650 0 0 {name=M25 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -650 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 1020 -620 0 1 {name=l106 lab=vcp}
C {lab_pin.sym} 1020 -680 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1020 -650 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=M26 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l109 lab=nb}
C {lab_pin.sym} 1020 -380 0 1 {name=l110 lab=vcp}
C {lab_pin.sym} 1020 -320 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 -350 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -650 0 0 {name=M27 L=2 W=26 nf=13 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -650 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1420 -620 0 1 {name=l114 lab=ar}
C {lab_pin.sym} 1420 -680 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 -650 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -450 0 0 {name=M28 L=2 W=14 nf=7 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l117 lab=pc}
C {lab_pin.sym} 1420 -420 0 1 {name=l118 lab=ar}
C {lab_pin.sym} 1420 -480 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1420 -450 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -250 0 0 {name=M29 L=0.5 W=40 nf=20 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 1420 -220 0 1 {name=l122 lab=ib_ring}
C {lab_pin.sym} 1420 -280 0 1 {name=l123 lab=ar}
C {lab_pin.sym} 1420 -250 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -650 0 0 {name=M30 L=2 W=26 nf=13 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -650 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 1820 -620 0 1 {name=l126 lab=av}
C {lab_pin.sym} 1820 -680 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1820 -650 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -450 0 0 {name=M31 L=2 W=14 nf=7 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l129 lab=pc}
C {lab_pin.sym} 1820 -420 0 1 {name=l130 lab=av}
C {lab_pin.sym} 1820 -480 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1820 -450 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -250 0 0 {name=M32 L=0.5 W=40 nf=20 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l133 lab=vcp}
C {lab_pin.sym} 1820 -220 0 1 {name=l134 lab=ib_v2i}
C {lab_pin.sym} 1820 -280 0 1 {name=l135 lab=av}
C {lab_pin.sym} 1820 -250 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -650 0 0 {name=M33 L=2 W=30 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -650 0 0 {name=l137 lab=pc}
C {lab_pin.sym} 2220 -620 0 1 {name=l138 lab=ac}
C {lab_pin.sym} 2220 -680 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2220 -650 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -450 0 0 {name=M34 L=0.5 W=30 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -450 0 0 {name=l141 lab=vcp}
C {lab_pin.sym} 2220 -420 0 1 {name=l142 lab=ib_cp}
C {lab_pin.sym} 2220 -480 0 1 {name=l143 lab=ac}
C {lab_pin.sym} 2220 -450 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -650 0 0 {name=M35 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -650 0 0 {name=l145 lab=pg}
C {lab_pin.sym} 2620 -620 0 1 {name=l146 lab=am}
C {lab_pin.sym} 2620 -680 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2620 -650 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -450 0 0 {name=M36 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=l149 lab=vcp}
C {lab_pin.sym} 2620 -420 0 1 {name=l150 lab=ib_cmp}
C {lab_pin.sym} 2620 -480 0 1 {name=l151 lab=am}
C {lab_pin.sym} 2620 -450 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -650 0 0 {name=M37 L=2 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -650 0 0 {name=l153 lab=pg}
C {lab_pin.sym} 3020 -620 0 1 {name=l154 lab=ab}
C {lab_pin.sym} 3020 -680 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 3020 -650 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -450 0 0 {name=M38 L=0.5 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -450 0 0 {name=l157 lab=vcp}
C {lab_pin.sym} 3020 -420 0 1 {name=l158 lab=ib_buf}
C {lab_pin.sym} 3020 -480 0 1 {name=l159 lab=ab}
C {lab_pin.sym} 3020 -450 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -650 0 0 {name=M39 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -650 0 0 {name=l161 lab=pg}
C {lab_pin.sym} 3420 -620 0 1 {name=l162 lab=ad}
C {lab_pin.sym} 3420 -680 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3420 -650 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -450 0 0 {name=M40 L=0.5 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -450 0 0 {name=l165 lab=vcp}
C {lab_pin.sym} 3420 -420 0 1 {name=l166 lab=ib_dcc}
C {lab_pin.sym} 3420 -480 0 1 {name=l167 lab=ad}
C {lab_pin.sym} 3420 -450 0 1 {name=l168 lab=VDD}
C {capa.sym} 1400 250 0 0 {name=Cwire1 m=1 value=40f}
C {lab_pin.sym} 1400 220 0 1 {name=l169 lab=ib_ring}
C {lab_pin.sym} 1400 280 0 1 {name=l170 lab=VSS}
C {capa.sym} 1800 250 0 0 {name=Cwire2 m=1 value=30f}
C {lab_pin.sym} 1800 220 0 1 {name=l171 lab=ib_v2i}
C {lab_pin.sym} 1800 280 0 1 {name=l172 lab=VSS}
C {capa.sym} 2200 250 0 0 {name=Cwire3 m=1 value=50f}
C {lab_pin.sym} 2200 220 0 1 {name=l173 lab=ib_cp}
C {lab_pin.sym} 2200 280 0 1 {name=l174 lab=VSS}
C {capa.sym} 2600 250 0 0 {name=Cwire4 m=1 value=50f}
C {lab_pin.sym} 2600 220 0 1 {name=l175 lab=ib_cmp}
C {lab_pin.sym} 2600 280 0 1 {name=l176 lab=VSS}
C {capa.sym} 3000 250 0 0 {name=Cwire5 m=1 value=40f}
C {lab_pin.sym} 3000 220 0 1 {name=l177 lab=ib_buf}
C {lab_pin.sym} 3000 280 0 1 {name=l178 lab=VSS}
C {capa.sym} 3400 250 0 0 {name=Cwire6 m=1 value=60f}
C {lab_pin.sym} 3400 220 0 1 {name=l179 lab=ib_dcc}
C {lab_pin.sym} 3400 280 0 1 {name=l180 lab=VSS}
C {capa.sym} 3800 250 0 0 {name=Cwire7 m=1 value=15f}
C {lab_pin.sym} 3800 220 0 1 {name=l181 lab=pg}
C {lab_pin.sym} 3800 280 0 1 {name=l182 lab=VSS}
C {capa.sym} 4200 250 0 0 {name=Cwire8 m=1 value=10f}
C {lab_pin.sym} 4200 220 0 1 {name=l183 lab=pc}
C {lab_pin.sym} 4200 280 0 1 {name=l184 lab=VSS}
C {capa.sym} 4600 250 0 0 {name=Cwire9 m=1 value=15f}
C {lab_pin.sym} 4600 220 0 1 {name=l185 lab=vcp}
C {lab_pin.sym} 4600 280 0 1 {name=l186 lab=VSS}
