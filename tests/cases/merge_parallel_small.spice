* merge_parallel test: small capacitors and a dummy tied off to a rail
.subckt cell VDD VSS in out
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 out VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
C0 out VSS 0.099f
C1 in out 1e-16
C2 in VSS 9.9e-17
C3 in out 2.5f
.ends cell
