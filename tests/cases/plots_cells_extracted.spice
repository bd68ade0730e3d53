* test case: a flat ring_core as an extraction writes it, cut down to two devices
.subckt ring_core VDD VSS ph0p ph0n
X0 ph0p ph0n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 ph0p VSS 1e-15
.ends
.subckt v2i VDD VSS vctrl ifine
X1 ifine vctrl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
