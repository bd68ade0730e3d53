* ring_core, extracted by Magic
.subckt cell VDD VSS in out tail
X0 out in tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 tail in out VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=1.0 ps=10 w=1 l=0.15
X2 out in tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=0.15
X3 tail VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=1k pd=1 as=1 ps=1 w=0.5 l=3
X4 out VSS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X5 out VDD tail VSS sky130_fd_pr__res_high_po_1p41 l=5.3
C0 out VSS 1.5f
.ends cell
