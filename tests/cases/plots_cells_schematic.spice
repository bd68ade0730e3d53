* test case: a ring_core that places its delay cells, as xschem writes it
.subckt delay_cell VDD VSS inp inn outp outn
XM1 outp inp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt ring_core VDD VSS ph0p ph0n
x0 VDD VSS ph0n ph0p ph0p ph0n delay_cell
XM41 ph0p ph0p VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1
.ends
