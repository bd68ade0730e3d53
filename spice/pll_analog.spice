* Analog top of lithe-strobe: every analog block between the reference pin and clk_out

.subckt pll_analog VDD VSS ref clk_out fb_clk vctrl win_hi win_lo bias_en band
+ code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 prog0 prog1 prog2 prog3
+ div_rst hold hold_sel0 hold_sel1 cp_en filt_fast

* BIAS
xbias VDD VSS bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias

* OSCILLATOR
xring VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core
xv2i VDD VSS vctrl vtail ifine v2i
xconvert VDD VSS ph0p ph0n ib_buf clk scl2cmos

* FEEDBACK DIVIDER
xdiv2 VDD VSS clk div_rst clk_half div2
xdivider VDD VSS clk_half div_rst prog0 prog1 prog2 prog3 fb_clk divider

* PHASE DETECTOR, PUMP AND FILTER
xpfd VDD VSS ref fb_clk cp_en up upb dn dnb pfd
xpump VDD VSS up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl cp
xfilter VDD VSS vctrl vlo vmid vhi hold hold_sel0 hold_sel1 lpf
xwindow VDD VSS vctrl ib_cmp win_hi win_lo vlo vmid vhi wincomp

* OUTPUT
xout VDD VSS clk clk_out outbuf
.ends
