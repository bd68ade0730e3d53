* ring_core, extracted by Magic
.subckt cell VDD VSS in out tail
X0 out in tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=two as=0.4 ps=4 w=1 l=0.15
.ends cell
