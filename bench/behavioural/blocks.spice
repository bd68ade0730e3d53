* Behavioural stand-ins for the analog blocks, with the ports of the schematics. Subcircuit names
* match the cells, so a deck that includes a block's transistor netlist ahead of this file takes
* the transistors for that block and these models for the rest.

.model bhv_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model bhv_dff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p)
.model bhv_and d_and(rise_delay=250p fall_delay=250p)
.model bhv_or d_or(rise_delay=10p fall_delay=10p)
.model bhv_inv d_inverter(rise_delay=10p fall_delay=10p)
.model bhv_int int(gain=1 in_offset=0 out_lower_limit=-1e15 out_upper_limit=1e15 limit_range=1e-12 out_ic=0)

* BIAS
.subckt bias VDD VSS en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc
iring VDD ib_ring 20u
iv2i VDD ib_v2i 20u
icp VDD ib_cp 10u
icmp VDD ib_cmp 5u
ibuf VDD ib_buf 20u
idcc VDD ib_dcc 10u
rdcc ib_dcc VSS 10k
.ends

* RING CORE
* Frequency is linear in the total tail current, in units of the LSB current (ib_ring).
.subckt ring_core VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail
rring ib_ring VSS 10k
rv2i ib_v2i VSS 10k
* vtail carries the V2I's share of the bias, 1 V a 100 uA
btail vtail VSS v = v(ib_v2i)
rfine ifine VSS 10k
bcode code VSS v = (v(code0)>0.9) + 2*(v(code1)>0.9) + 4*(v(code2)>0.9) + 8*(v(code3)>0.9)
+ + 16*(v(code4)>0.9) + 32*(v(code5)>0.9)
* 9.4 and 12.2 MHz a unit, 30 units of idle tail
bfreq freq VSS v = ((v(band)>0.9) ? 9.4e6 : 12.2e6) * (30 + v(code) + v(ifine)/max(v(ib_ring),1m))
aphase freq cycles bhv_int
bp0 ph0p VSS v = 1.3 + 0.25*tanh(8*sin(6.283185307*v(cycles)))
bn0 ph0n VSS v = 1.3 - 0.25*tanh(8*sin(6.283185307*v(cycles)))
bp1 ph1p VSS v = 1.3 + 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.125)))
bn1 ph1n VSS v = 1.3 - 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.125)))
bp2 ph2p VSS v = 1.3 + 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.25)))
bn2 ph2n VSS v = 1.3 - 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.25)))
bp3 ph3p VSS v = 1.3 + 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.375)))
bn3 ph3n VSS v = 1.3 - 0.25*tanh(8*sin(6.283185307*(v(cycles)-0.375)))
.ends

* V2I
.subckt v2i VDD VSS vctrl vtail ifine
bfine VDD ifine i = max(0, v(vtail)/10k * (2.25 + 5*(v(vctrl)-0.95)))
.ends

* SCL TO CMOS
.subckt scl2cmos VDD VSS inp inn ib clk
rbias ib VSS 10k
bclk clkraw VSS v = v(VDD)*(0.5 + 0.5*tanh((v(inp)-v(inn))/0.03))
rclk clkraw clk 1k
cclk clk VSS 20f
.ends

* DIVIDERS
* Digital models: div2 toggles, and the chain divides by 8 alone (P = 8), enough for the 800 MHz loop.
.subckt div2 VDD VSS clk rst q
aadc [clk rst] [dclk drst] bhv_adc
aone [VDD] [done] bhv_adc
aff dqb dclk NULL drst dq dqb bhv_dff
adac [dq] [q] bhv_dac
.ends

.subckt divider VDD VSS clk rst prog0 prog1 prog2 prog3 fb_clk
aadc [clk rst] [dclk drst] bhv_adc
aff1 dq1b dclk NULL drst dq1 dq1b bhv_dff
aff2 dq2b dq1b NULL drst dq2 dq2b bhv_dff
aff3 dq3b dq2b NULL drst dq3 dq3b bhv_dff
adac [dq3] [fb_clk] bhv_dac
.ends

* PFD
.subckt pfd VDD VSS ref fb en up upb dn dnb
aadc [ref fb en VDD] [dref dfb den done] bhv_adc
aup done dref NULL drst dup dupb bhv_dff
adn done dfb NULL drst ddn ddnb bhv_dff
aboth [dup ddn] dboth bhv_and
aoff den doff bhv_inv
areset [dboth doff] drst bhv_or
adac [dup dupb ddn ddnb] [up upb dn dnb] bhv_dac
.ends

* CHARGE PUMP
.subckt cp VDD VSS up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl
rbias ib_cp VSS 10k
bicp units VSS v = (v(icp0)>0.9) + 2*(v(icp1)>0.9) + 4*(v(icp2)>0.9) + 8*(v(icp3)>0.9)
bpump VSS vctrl i = v(units)*v(ib_cp)/10k*((v(up)>0.9) - (v(dn)>0.9))
.ends

* LOOP FILTER
.subckt lpf VDD VSS vctrl vlo vmid vhi hold hold_sel0 hold_sel1
r1 vctrl vc1 16k
c1 vc1 VSS 30p
c2 vctrl VSS 1.2p
btap tap VSS v = (v(hold_sel0)>0.9) ? v(vlo) : ((v(hold_sel1)>0.9) ? v(vhi) : v(vmid))
shold vctrl tap hold VSS bhv_switch
smid vc1 tap hold VSS bhv_switch
.model bhv_switch sw(vt=0.9 vh=0.1 ron=500 roff=1e12)
.ends

* WINDOW COMPARATOR
.subckt wincomp VDD VSS vctrl ib_cmp win_hi win_lo vlo vmid vhi
rbias ib_cmp VSS 10k
r1 VDD vhi 5.09k
r2 vhi vmid 2.50k
r3 vmid vlo 2.50k
r4 vlo VSS 7.00k
bhi win_hi VSS v = (v(vctrl) > v(vhi)) ? v(VDD) : 0
blo win_lo VSS v = (v(vctrl) < v(vlo)) ? v(VDD) : 0
.ends

* OUTPUT BUFFER
.subckt outbuf VDD VSS clk clk_out
bout outraw VSS v = v(VDD)*(0.5 + 0.5*tanh((v(clk)-v(VDD)/2)/0.05))
rout outraw clk_out 200
.ends
