ring_core block bench: frequency against band, code and ifine in one transient

* SUPPLIES
* The ring has its own source so that its current is read alone.
vsup VDD 0 {vdd}
vring VDD_RING 0 {vdd}
vss VSS 0 0

* BIAS AND FINE CURRENTS
iref VDD ib_ring 20u
ifn VDD ifine pwl(0 20u 37n 20u 37.05n 45u 88n 45u 88.05n 20u 113n 20u 113.05n 45u 129n 45u 129.05n 70u 145n 70u 145.05n 45u 195n 45u 195.05n 20u 211n 20u 211.05n 70u 227n 70u 227.05n 45u 252n 45u 252.05n 20u 287n 20u 287.05n 45u 338n 45u 338.05n 20u 363n 20u 363.05n 45u 379n 45u 379.05n 70u 395n 70u 395.05n 45u 445n 45u 445.05n 20u 461n 20u 461.05n 70u)

* BAND AND CODE THROUGH KIT BUFFERS
vband band_in 0 pwl(0 0 252n 0 252.05n {vdd})
xbband band_in VSS VSS VDD VDD band sky130_fd_sc_hd__buf_2
vcode0 code0_in 0 pwl(0 0 170n 0 170.05n {vdd} 227n {vdd} 227.05n 0 420n 0 420.05n {vdd})
xbcode0 code0_in VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
vcode1 code1_in 0 pwl(0 0 170n 0 170.05n {vdd} 252n {vdd} 252.05n 0 420n 0 420.05n {vdd})
xbcode1 code1_in VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
vcode2 code2_in 0 pwl(0 0 170n 0 170.05n {vdd} 227n {vdd} 227.05n 0 420n 0 420.05n {vdd})
xbcode2 code2_in VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
vcode3 code3_in 0 pwl(0 0 170n 0 170.05n {vdd} 252n {vdd} 252.05n 0 420n 0 420.05n {vdd})
xbcode3 code3_in VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
vcode4 code4_in 0 pwl(0 0 63n 0 63.05n {vdd} 88n {vdd} 88.05n 0 145n 0 145.05n {vdd} 252n {vdd} 252.05n 0 313n 0 313.05n {vdd} 338n {vdd} 338.05n 0 395n 0 395.05n {vdd})
xbcode4 code4_in VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_2
vcode5 code5_in 0 pwl(0 0 88n 0 88.05n {vdd} 227n {vdd} 227.05n 0 338n 0 338.05n {vdd})
xbcode5 code5_in VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut VDD_RING VSS ib_ring ifine band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_core

* NEXT STAGE ON PH0, DUMMIES ON PH1 TO PH3
* Each phase sees the input pair of the SCL-to-CMOS converter and 2 fF of wire.
xload0p load0n ph0p load0s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xload0n load0p ph0n load0s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
rload0p VDD load0p 10k
rload0n VDD load0n 10k
iload0 load0s VSS 20u
cwire0p ph0p VSS 2f
cwire0n ph0n VSS 2f
xload1p load1n ph1p load1s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xload1n load1p ph1n load1s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
rload1p VDD load1p 10k
rload1n VDD load1n 10k
iload1 load1s VSS 20u
cwire1p ph1p VSS 2f
cwire1n ph1n VSS 2f
xload2p load2n ph2p load2s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xload2n load2p ph2n load2s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
rload2p VDD load2p 10k
rload2n VDD load2n 10k
iload2 load2s VSS 20u
cwire2p ph2p VSS 2f
cwire2n ph2n VSS 2f
xload3p load3n ph3p load3s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xload3n load3p ph3n load3s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
rload3p VDD load3p 10k
rload3n VDD load3n 10k
iload3 load3s VSS 20u
cwire3p ph3p VSS 2f
cwire3n ph3n VSS 2f

* START-UP
* The balanced DC point is metastable and a noiseless simulator keeps it, so ph0 starts unbalanced.
.ic v(ph0p)=1.6 v(ph0n)=0.9

* The latch source node floats in the fast band, and without these options trap can stop with
* a tiny time step at a current step. The shunt is 1 Tohm on every node.
.option abstol=1e-10 chgtol=1e-15 rshunt=1e12
.tran 20p 477n 0 20p

* FREQUENCY OF PH0 IN EACH SEGMENT
.meas tran ta_fast_c0 when v(ph0p)=v(ph0n) rise=1 td=17n
.meas tran tb_fast_c0 when v(ph0p)=v(ph0n) rise=4 td=17n
.meas tran f_fast_c0_mhz param='3/(tb_fast_c0-ta_fast_c0)/1e6'
.meas tran ta_fast_c0_i45 when v(ph0p)=v(ph0n) rise=1 td=43n
.meas tran tb_fast_c0_i45 when v(ph0p)=v(ph0n) rise=4 td=43n
.meas tran f_fast_c0_i45_mhz param='3/(tb_fast_c0_i45-ta_fast_c0_i45)/1e6'
.meas tran ta_fast_c16_i45 when v(ph0p)=v(ph0n) rise=1 td=78n
.meas tran tb_fast_c16_i45 when v(ph0p)=v(ph0n) rise=5 td=78n
.meas tran f_fast_c16_i45_mhz param='4/(tb_fast_c16_i45-ta_fast_c16_i45)/1e6'
.meas tran ta_fast_c32_i20 when v(ph0p)=v(ph0n) rise=1 td=103n
.meas tran tb_fast_c32_i20 when v(ph0p)=v(ph0n) rise=5 td=103n
.meas tran f_fast_c32_i20_mhz param='4/(tb_fast_c32_i20-ta_fast_c32_i20)/1e6'
.meas tran ta_fast_c32 when v(ph0p)=v(ph0n) rise=1 td=119n
.meas tran tb_fast_c32 when v(ph0p)=v(ph0n) rise=5 td=119n
.meas tran f_fast_c32_mhz param='4/(tb_fast_c32-ta_fast_c32)/1e6'
.meas tran ta_fast_c32_i70 when v(ph0p)=v(ph0n) rise=1 td=135n
.meas tran tb_fast_c32_i70 when v(ph0p)=v(ph0n) rise=5 td=135n
.meas tran f_fast_c32_i70_mhz param='4/(tb_fast_c32_i70-ta_fast_c32_i70)/1e6'
.meas tran ta_fast_c48_i45 when v(ph0p)=v(ph0n) rise=1 td=160n
.meas tran tb_fast_c48_i45 when v(ph0p)=v(ph0n) rise=5 td=160n
.meas tran f_fast_c48_i45_mhz param='4/(tb_fast_c48_i45-ta_fast_c48_i45)/1e6'
.meas tran ta_fast_c63_i45 when v(ph0p)=v(ph0n) rise=1 td=185n
.meas tran tb_fast_c63_i45 when v(ph0p)=v(ph0n) rise=5 td=185n
.meas tran f_fast_c63_i45_mhz param='4/(tb_fast_c63_i45-ta_fast_c63_i45)/1e6'
.meas tran ta_fast_c63_i20 when v(ph0p)=v(ph0n) rise=1 td=201n
.meas tran tb_fast_c63_i20 when v(ph0p)=v(ph0n) rise=5 td=201n
.meas tran f_fast_c63_i20_mhz param='4/(tb_fast_c63_i20-ta_fast_c63_i20)/1e6'
.meas tran ta_fast_c63 when v(ph0p)=v(ph0n) rise=1 td=217n
.meas tran tb_fast_c63 when v(ph0p)=v(ph0n) rise=5 td=217n
.meas tran f_fast_c63_mhz param='4/(tb_fast_c63-ta_fast_c63)/1e6'
.meas tran ta_fast_c26 when v(ph0p)=v(ph0n) rise=1 td=242n
.meas tran tb_fast_c26 when v(ph0p)=v(ph0n) rise=5 td=242n
.meas tran f_fast_c26_mhz param='4/(tb_fast_c26-ta_fast_c26)/1e6'
.meas tran ta_slow_c0 when v(ph0p)=v(ph0n) rise=1 td=267n
.meas tran tb_slow_c0 when v(ph0p)=v(ph0n) rise=4 td=267n
.meas tran f_slow_c0_mhz param='3/(tb_slow_c0-ta_slow_c0)/1e6'
.meas tran ta_slow_c0_i45 when v(ph0p)=v(ph0n) rise=1 td=293n
.meas tran tb_slow_c0_i45 when v(ph0p)=v(ph0n) rise=4 td=293n
.meas tran f_slow_c0_i45_mhz param='3/(tb_slow_c0_i45-ta_slow_c0_i45)/1e6'
.meas tran ta_slow_c16_i45 when v(ph0p)=v(ph0n) rise=1 td=328n
.meas tran tb_slow_c16_i45 when v(ph0p)=v(ph0n) rise=5 td=328n
.meas tran f_slow_c16_i45_mhz param='4/(tb_slow_c16_i45-ta_slow_c16_i45)/1e6'
.meas tran ta_slow_c32_i20 when v(ph0p)=v(ph0n) rise=1 td=353n
.meas tran tb_slow_c32_i20 when v(ph0p)=v(ph0n) rise=5 td=353n
.meas tran f_slow_c32_i20_mhz param='4/(tb_slow_c32_i20-ta_slow_c32_i20)/1e6'
.meas tran ta_slow_c32 when v(ph0p)=v(ph0n) rise=1 td=369n
.meas tran tb_slow_c32 when v(ph0p)=v(ph0n) rise=5 td=369n
.meas tran f_slow_c32_mhz param='4/(tb_slow_c32-ta_slow_c32)/1e6'
.meas tran ta_slow_c32_i70 when v(ph0p)=v(ph0n) rise=1 td=385n
.meas tran tb_slow_c32_i70 when v(ph0p)=v(ph0n) rise=5 td=385n
.meas tran f_slow_c32_i70_mhz param='4/(tb_slow_c32_i70-ta_slow_c32_i70)/1e6'
.meas tran ta_slow_c48_i45 when v(ph0p)=v(ph0n) rise=1 td=410n
.meas tran tb_slow_c48_i45 when v(ph0p)=v(ph0n) rise=5 td=410n
.meas tran f_slow_c48_i45_mhz param='4/(tb_slow_c48_i45-ta_slow_c48_i45)/1e6'
.meas tran ta_slow_c63_i45 when v(ph0p)=v(ph0n) rise=1 td=435n
.meas tran tb_slow_c63_i45 when v(ph0p)=v(ph0n) rise=5 td=435n
.meas tran f_slow_c63_i45_mhz param='4/(tb_slow_c63_i45-ta_slow_c63_i45)/1e6'
.meas tran ta_slow_c63_i20 when v(ph0p)=v(ph0n) rise=1 td=451n
.meas tran tb_slow_c63_i20 when v(ph0p)=v(ph0n) rise=5 td=451n
.meas tran f_slow_c63_i20_mhz param='4/(tb_slow_c63_i20-ta_slow_c63_i20)/1e6'
.meas tran ta_slow_c63 when v(ph0p)=v(ph0n) rise=1 td=467n
.meas tran tb_slow_c63 when v(ph0p)=v(ph0n) rise=5 td=467n
.meas tran f_slow_c63_mhz param='4/(tb_slow_c63-ta_slow_c63)/1e6'

* SUPPLY CURRENT AND PH0 LEVELS NEAR 800 MHZ
.meas tran isup_fast_c26 avg i(vring) from=242n to=252n
.meas tran idd_fast_c26_ma param='-isup_fast_c26*1e3'
.meas tran ph0_high_fast_c0_v max v(ph0p) from=17n to=37n
.meas tran ph0_low_fast_c0_v min v(ph0p) from=17n to=37n
.meas tran ph0_high_fast_c26_v max v(ph0p) from=242n to=252n
.meas tran ph0_low_fast_c26_v min v(ph0p) from=242n to=252n
.meas tran ph0_high_fast_c63_v max v(ph0p) from=217n to=227n
.meas tran ph0_low_fast_c63_v min v(ph0p) from=217n to=227n

* FINE SPAN IN CODE STEPS AT CODES 32 AND 63
.meas tran fine_span_fast_c32_steps param='(f_fast_c32_i70_mhz-f_fast_c32_i20_mhz)*32/(f_fast_c48_i45_mhz-f_fast_c16_i45_mhz)'
.meas tran fine_span_fast_c63_steps param='(f_fast_c63_mhz-f_fast_c63_i20_mhz)*15/(f_fast_c63_i45_mhz-f_fast_c48_i45_mhz)'
.meas tran fine_span_slow_c32_steps param='(f_slow_c32_i70_mhz-f_slow_c32_i20_mhz)*32/(f_slow_c48_i45_mhz-f_slow_c16_i45_mhz)'
.meas tran fine_span_slow_c63_steps param='(f_slow_c63_mhz-f_slow_c63_i20_mhz)*15/(f_slow_c63_i45_mhz-f_slow_c48_i45_mhz)'

.end
