outbuf block bench at 800 MHz into 100 fF

* SUPPLY
vsupply VDD 0 {vdd}
vground VSS 0 0

* CLOCK SOURCE
vclock source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
rsource source clk 50

* DEVICE
xdut VDD VSS clk clk_out outbuf
cload clk_out VSS 100f

.tran 10p 30n

* MEASURES
.meas tran rise_first when v(clk_out)={vdd/2} rise=10
.meas tran fall_first when v(clk_out)={vdd/2} fall=10
.meas tran rise_last when v(clk_out)={vdd/2} rise=20
.meas tran input_rise when v(clk)={vdd/2} rise=10
.meas tran input_fall when v(clk)={vdd/2} fall=10
.meas tran period_ns param='(rise_last-rise_first)/10*1e9'
.meas tran duty_pct param='(fall_first-rise_first)/((rise_last-rise_first)/10)*100'
.meas tran input_duty_pct param='(input_fall-input_rise)/((rise_last-rise_first)/10)*100'
.meas tran dcd_pct param='duty_pct-input_duty_pct'
.meas tran rise_10_90 trig v(clk_out) val={0.1*vdd} rise=12 targ v(clk_out) val={0.9*vdd} rise=12
.meas tran fall_90_10 trig v(clk_out) val={0.9*vdd} fall=12 targ v(clk_out) val={0.1*vdd} fall=12
.meas tran rise_ps param='rise_10_90*1e12'
.meas tran fall_ps param='fall_90_10*1e12'
.meas tran delay_rise trig v(clk) val={vdd/2} rise=10 targ v(clk_out) val={vdd/2} rise=10
.meas tran delay_rise_ps param='delay_rise*1e12'
.meas tran supply_avg avg i(vsupply) from=15n to=27.5n
.meas tran supply_ma param='-supply_avg*1e3'
.meas tran power_mw param='-supply_avg*vdd*1e3'

.end
