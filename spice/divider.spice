.subckt divider VDD VSS clk rst prog0 prog1 prog2 prog3 fb_clk

* 2/3 CHAIN
x0 VDD VSS clk rst mod1 prog0 out0 mod0 div23
x1 VDD VSS out0 rst mod2x prog1 out1 mod1 div23
x2 VDD VSS out1 rst VDD prog2 out2 mod2 div23

* RANGE EXTENSION
* With prog3 low, x1 sees modin high and ends the chain, so P = 4 + 2*prog1 + prog0 (prog2 must be high).
xext mod2 prog3 VSS VSS VDD VDD mod2x sky130_fd_sc_hd__or2b_1

* OUTPUT
* fb_clk is mod0, which is held high in reset, so the first rising edge after release ends a whole division period.
xbuf mod0 VSS VSS VDD VDD fb_clk sky130_fd_sc_hd__buf_4

.ends divider
