ring_core block bench: frequency, fine span and settling against band, code and ifine

* SUPPLIES
* The ring has its own source so that its current is read alone.
vsup VDD 0 {vdd}
vring VDD_RING 0 {vdd}
vss VSS 0 0

* BIAS AND FINE CURRENTS
iref VDD ib_ring 40u
iref_v2i VDD ib_v2i 40u
ifn VDD ifine pwl(0 20u 50n 20u 50.2n 70u 90n 70u 90.2n 20u 124n 20u 124.2n 70u 152n 70u 152.2n 20u 180n 20u 180.2n 70u 208n 70u 208.2n 20u 236n 20u 236.2n 70u 250n 70u 250.2n 45u 434n 45u 434.2n 20u 495n 20u 495.2n 70u 545n 70u 545.2n 20u 594n 20u 594.2n 70u 622n 70u 622.2n 20u 650n 20u 650.2n 70u 678n 70u 678.2n 20u 706n 20u 706.2n 70u)

* BAND AND CODE THROUGH KIT BUFFERS
* The filter bypass is closed throughout, as in the band search.
vfilt filt_fast 0 {vdd}
vband band_in 0 pwl(0 0 434n 0 434.2n {vdd})
xbband band_in VSS VSS VDD VDD band sky130_fd_sc_hd__buf_2
vcode0 code0_in 0 pwl(0 0 70n 0 70.2n {vdd} 138n {vdd} 138.2n 0 166n 0 166.2n {vdd} 222n {vdd} 222.2n 0 264n 0 264.2n {vdd} 278n {vdd} 278.2n 0 292n 0 292.2n {vdd} 306n {vdd} 306.2n 0 320n 0 320.2n {vdd} 334n {vdd} 334.2n 0 515n 0 515.2n {vdd} 608n {vdd} 608.2n 0 636n 0 636.2n {vdd} 692n {vdd} 692.2n 0)
xbcode0 code0_in VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
vcode1 code1_in 0 pwl(0 0 110n 0 110.2n {vdd} 138n {vdd} 138.2n 0 194n 0 194.2n {vdd} 278n {vdd} 278.2n 0 306n 0 306.2n {vdd} 334n {vdd} 334.2n 0 580n 0 580.2n {vdd} 608n {vdd} 608.2n 0 664n 0 664.2n {vdd})
xbcode1 code1_in VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
vcode2 code2_in 0 pwl(0 0 110n 0 110.2n {vdd} 138n {vdd} 138.2n 0 194n 0 194.2n {vdd} 250n {vdd} 250.2n 0 278n 0 278.2n {vdd} 334n {vdd} 334.2n 0 362n 0 362.2n {vdd} 376n {vdd} 376.2n 0 580n 0 580.2n {vdd} 608n {vdd} 608.2n 0 664n 0 664.2n {vdd})
xbcode2 code2_in VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
vcode3 code3_in 0 pwl(0 0 110n 0 110.2n {vdd} 138n {vdd} 138.2n 0 194n 0 194.2n {vdd} 334n {vdd} 334.2n 0 348n 0 348.2n {vdd} 376n {vdd} 376.2n 0 580n 0 580.2n {vdd} 608n {vdd} 608.2n 0 664n 0 664.2n {vdd})
xbcode3 code3_in VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
vcode4 code4_in 0 pwl(0 0 110n 0 110.2n {vdd} 138n {vdd} 138.2n 0 194n 0 194.2n {vdd} 334n {vdd} 334.2n 0 376n 0 376.2n {vdd} 404n {vdd} 404.2n 0 580n 0 580.2n {vdd} 608n {vdd} 608.2n 0 664n 0 664.2n {vdd})
xbcode4 code4_in VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_2
vcode5 code5_in 0 pwl(0 0 138n 0 138.2n {vdd} 250n {vdd} 250.2n 0 334n 0 334.2n {vdd} 390n {vdd} 390.2n 0 404n 0 404.2n {vdd} 434n {vdd} 434.2n 0 608n 0 608.2n {vdd})
xbcode5 code5_in VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut VDD_RING VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core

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
.tran 20p 720n 0 20p

* FREQUENCY OF PH0 IN EACH SEGMENT
* The slow band's first segment (code 0 at 20 uA) is read from 31 ns after the band switch. The
* switch, taken with a code step from 32 to 0, nearly stops the ring for about 8 ns while the latch
* takes the mid nodes and vbp climbs about 0.16 V, and a reading from 6 ns after it counted the
* restart's short periods, so that code 0 read faster at 20 uA than at 70 uA (review X5,
* doc/notes/ring_core-slow-band-fine-span.md). Code 1's two segments last 30 and 35 ns, since
* three periods near 180 MHz with the wait for the first edge overran its 20 uA segment of 20 ns
* into the step to code 31.
.meas tran ta_fast_c0_i20 when v(ph0p)=v(ph0n) rise=1 td=36n
.meas tran tb_fast_c0_i20 when v(ph0p)=v(ph0n) rise=4 td=36n
.meas tran f_fast_c0_i20_mhz param='3/(tb_fast_c0_i20-ta_fast_c0_i20)/1e6'
.meas tran ta_fast_c0_i70 when v(ph0p)=v(ph0n) rise=1 td=56n
.meas tran tb_fast_c0_i70 when v(ph0p)=v(ph0n) rise=4 td=56n
.meas tran f_fast_c0_i70_mhz param='3/(tb_fast_c0_i70-ta_fast_c0_i70)/1e6'
.meas tran ta_fast_c1_i70 when v(ph0p)=v(ph0n) rise=1 td=76n
.meas tran tb_fast_c1_i70 when v(ph0p)=v(ph0n) rise=4 td=76n
.meas tran f_fast_c1_i70_mhz param='3/(tb_fast_c1_i70-ta_fast_c1_i70)/1e6'
.meas tran ta_fast_c1_i20 when v(ph0p)=v(ph0n) rise=1 td=96n
.meas tran tb_fast_c1_i20 when v(ph0p)=v(ph0n) rise=4 td=96n
.meas tran f_fast_c1_i20_mhz param='3/(tb_fast_c1_i20-ta_fast_c1_i20)/1e6'
.meas tran ta_fast_c31_i20 when v(ph0p)=v(ph0n) rise=1 td=116n
.meas tran tb_fast_c31_i20 when v(ph0p)=v(ph0n) rise=5 td=116n
.meas tran f_fast_c31_i20_mhz param='4/(tb_fast_c31_i20-ta_fast_c31_i20)/1e6'
.meas tran ta_fast_c31_i70 when v(ph0p)=v(ph0n) rise=1 td=130n
.meas tran tb_fast_c31_i70 when v(ph0p)=v(ph0n) rise=5 td=130n
.meas tran f_fast_c31_i70_mhz param='4/(tb_fast_c31_i70-ta_fast_c31_i70)/1e6'
.meas tran ta_fast_c32_i70 when v(ph0p)=v(ph0n) rise=1 td=144n
.meas tran tb_fast_c32_i70 when v(ph0p)=v(ph0n) rise=5 td=144n
.meas tran f_fast_c32_i70_mhz param='4/(tb_fast_c32_i70-ta_fast_c32_i70)/1e6'
.meas tran ta_fast_c32_i20 when v(ph0p)=v(ph0n) rise=1 td=158n
.meas tran tb_fast_c32_i20 when v(ph0p)=v(ph0n) rise=5 td=158n
.meas tran f_fast_c32_i20_mhz param='4/(tb_fast_c32_i20-ta_fast_c32_i20)/1e6'
.meas tran ta_fast_c33_i20 when v(ph0p)=v(ph0n) rise=1 td=172n
.meas tran tb_fast_c33_i20 when v(ph0p)=v(ph0n) rise=5 td=172n
.meas tran f_fast_c33_i20_mhz param='4/(tb_fast_c33_i20-ta_fast_c33_i20)/1e6'
.meas tran ta_fast_c33_i70 when v(ph0p)=v(ph0n) rise=1 td=186n
.meas tran tb_fast_c33_i70 when v(ph0p)=v(ph0n) rise=5 td=186n
.meas tran f_fast_c33_i70_mhz param='4/(tb_fast_c33_i70-ta_fast_c33_i70)/1e6'
.meas tran ta_fast_c63_i70 when v(ph0p)=v(ph0n) rise=1 td=200n
.meas tran tb_fast_c63_i70 when v(ph0p)=v(ph0n) rise=5 td=200n
.meas tran f_fast_c63_i70_mhz param='4/(tb_fast_c63_i70-ta_fast_c63_i70)/1e6'
.meas tran ta_fast_c63_i20 when v(ph0p)=v(ph0n) rise=1 td=214n
.meas tran tb_fast_c63_i20 when v(ph0p)=v(ph0n) rise=5 td=214n
.meas tran f_fast_c63_i20_mhz param='4/(tb_fast_c63_i20-ta_fast_c63_i20)/1e6'
.meas tran ta_fast_c62_i20 when v(ph0p)=v(ph0n) rise=1 td=228n
.meas tran tb_fast_c62_i20 when v(ph0p)=v(ph0n) rise=5 td=228n
.meas tran f_fast_c62_i20_mhz param='4/(tb_fast_c62_i20-ta_fast_c62_i20)/1e6'
.meas tran ta_fast_c62_i70 when v(ph0p)=v(ph0n) rise=1 td=242n
.meas tran tb_fast_c62_i70 when v(ph0p)=v(ph0n) rise=5 td=242n
.meas tran f_fast_c62_i70_mhz param='4/(tb_fast_c62_i70-ta_fast_c62_i70)/1e6'
.meas tran ta_fast_c26_i45 when v(ph0p)=v(ph0n) rise=1 td=256n
.meas tran tb_fast_c26_i45 when v(ph0p)=v(ph0n) rise=5 td=256n
.meas tran f_fast_c26_i45_mhz param='4/(tb_fast_c26_i45-ta_fast_c26_i45)/1e6'
.meas tran ta_fast_c27_i45 when v(ph0p)=v(ph0n) rise=1 td=270n
.meas tran tb_fast_c27_i45 when v(ph0p)=v(ph0n) rise=5 td=270n
.meas tran f_fast_c27_i45_mhz param='4/(tb_fast_c27_i45-ta_fast_c27_i45)/1e6'
.meas tran ta_fast_c28_i45 when v(ph0p)=v(ph0n) rise=1 td=284n
.meas tran tb_fast_c28_i45 when v(ph0p)=v(ph0n) rise=5 td=284n
.meas tran f_fast_c28_i45_mhz param='4/(tb_fast_c28_i45-ta_fast_c28_i45)/1e6'
.meas tran ta_fast_c29_i45 when v(ph0p)=v(ph0n) rise=1 td=298n
.meas tran tb_fast_c29_i45 when v(ph0p)=v(ph0n) rise=5 td=298n
.meas tran f_fast_c29_i45_mhz param='4/(tb_fast_c29_i45-ta_fast_c29_i45)/1e6'
.meas tran ta_fast_c30_i45 when v(ph0p)=v(ph0n) rise=1 td=312n
.meas tran tb_fast_c30_i45 when v(ph0p)=v(ph0n) rise=5 td=312n
.meas tran f_fast_c30_i45_mhz param='4/(tb_fast_c30_i45-ta_fast_c30_i45)/1e6'
.meas tran ta_fast_c31_i45 when v(ph0p)=v(ph0n) rise=1 td=326n
.meas tran tb_fast_c31_i45 when v(ph0p)=v(ph0n) rise=5 td=326n
.meas tran f_fast_c31_i45_mhz param='4/(tb_fast_c31_i45-ta_fast_c31_i45)/1e6'
.meas tran ta_fast_c32_i45 when v(ph0p)=v(ph0n) rise=1 td=340n
.meas tran tb_fast_c32_i45 when v(ph0p)=v(ph0n) rise=5 td=340n
.meas tran f_fast_c32_i45_mhz param='4/(tb_fast_c32_i45-ta_fast_c32_i45)/1e6'
.meas tran ta_fast_c40_i45 when v(ph0p)=v(ph0n) rise=1 td=354n
.meas tran tb_fast_c40_i45 when v(ph0p)=v(ph0n) rise=5 td=354n
.meas tran f_fast_c40_i45_mhz param='4/(tb_fast_c40_i45-ta_fast_c40_i45)/1e6'
.meas tran ta_fast_c44_i45 when v(ph0p)=v(ph0n) rise=1 td=368n
.meas tran tb_fast_c44_i45 when v(ph0p)=v(ph0n) rise=5 td=368n
.meas tran f_fast_c44_i45_mhz param='4/(tb_fast_c44_i45-ta_fast_c44_i45)/1e6'
.meas tran ta_fast_c48_i45 when v(ph0p)=v(ph0n) rise=1 td=382n
.meas tran tb_fast_c48_i45 when v(ph0p)=v(ph0n) rise=5 td=382n
.meas tran f_fast_c48_i45_mhz param='4/(tb_fast_c48_i45-ta_fast_c48_i45)/1e6'
.meas tran ta_fast_c16_i45 when v(ph0p)=v(ph0n) rise=1 td=396n
.meas tran tb_fast_c16_i45 when v(ph0p)=v(ph0n) rise=5 td=396n
.meas tran f_fast_c16_i45_mhz param='4/(tb_fast_c16_i45-ta_fast_c16_i45)/1e6'
.meas tran ta_slow_c0_i20 when v(ph0p)=v(ph0n) rise=1 td=465n
.meas tran tb_slow_c0_i20 when v(ph0p)=v(ph0n) rise=4 td=465n
.meas tran f_slow_c0_i20_mhz param='3/(tb_slow_c0_i20-ta_slow_c0_i20)/1e6'
.meas tran ta_slow_c0_i70 when v(ph0p)=v(ph0n) rise=1 td=501n
.meas tran tb_slow_c0_i70 when v(ph0p)=v(ph0n) rise=4 td=501n
.meas tran f_slow_c0_i70_mhz param='3/(tb_slow_c0_i70-ta_slow_c0_i70)/1e6'
.meas tran ta_slow_c1_i70 when v(ph0p)=v(ph0n) rise=1 td=521n
.meas tran tb_slow_c1_i70 when v(ph0p)=v(ph0n) rise=4 td=521n
.meas tran f_slow_c1_i70_mhz param='3/(tb_slow_c1_i70-ta_slow_c1_i70)/1e6'
.meas tran ta_slow_c1_i20 when v(ph0p)=v(ph0n) rise=1 td=551n
.meas tran tb_slow_c1_i20 when v(ph0p)=v(ph0n) rise=4 td=551n
.meas tran f_slow_c1_i20_mhz param='3/(tb_slow_c1_i20-ta_slow_c1_i20)/1e6'
.meas tran ta_slow_c31_i20 when v(ph0p)=v(ph0n) rise=1 td=586n
.meas tran tb_slow_c31_i20 when v(ph0p)=v(ph0n) rise=5 td=586n
.meas tran f_slow_c31_i20_mhz param='4/(tb_slow_c31_i20-ta_slow_c31_i20)/1e6'
.meas tran ta_slow_c31_i70 when v(ph0p)=v(ph0n) rise=1 td=600n
.meas tran tb_slow_c31_i70 when v(ph0p)=v(ph0n) rise=5 td=600n
.meas tran f_slow_c31_i70_mhz param='4/(tb_slow_c31_i70-ta_slow_c31_i70)/1e6'
.meas tran ta_slow_c32_i70 when v(ph0p)=v(ph0n) rise=1 td=614n
.meas tran tb_slow_c32_i70 when v(ph0p)=v(ph0n) rise=5 td=614n
.meas tran f_slow_c32_i70_mhz param='4/(tb_slow_c32_i70-ta_slow_c32_i70)/1e6'
.meas tran ta_slow_c32_i20 when v(ph0p)=v(ph0n) rise=1 td=628n
.meas tran tb_slow_c32_i20 when v(ph0p)=v(ph0n) rise=5 td=628n
.meas tran f_slow_c32_i20_mhz param='4/(tb_slow_c32_i20-ta_slow_c32_i20)/1e6'
.meas tran ta_slow_c33_i20 when v(ph0p)=v(ph0n) rise=1 td=642n
.meas tran tb_slow_c33_i20 when v(ph0p)=v(ph0n) rise=5 td=642n
.meas tran f_slow_c33_i20_mhz param='4/(tb_slow_c33_i20-ta_slow_c33_i20)/1e6'
.meas tran ta_slow_c33_i70 when v(ph0p)=v(ph0n) rise=1 td=656n
.meas tran tb_slow_c33_i70 when v(ph0p)=v(ph0n) rise=5 td=656n
.meas tran f_slow_c33_i70_mhz param='4/(tb_slow_c33_i70-ta_slow_c33_i70)/1e6'
.meas tran ta_slow_c63_i70 when v(ph0p)=v(ph0n) rise=1 td=670n
.meas tran tb_slow_c63_i70 when v(ph0p)=v(ph0n) rise=5 td=670n
.meas tran f_slow_c63_i70_mhz param='4/(tb_slow_c63_i70-ta_slow_c63_i70)/1e6'
.meas tran ta_slow_c63_i20 when v(ph0p)=v(ph0n) rise=1 td=684n
.meas tran tb_slow_c63_i20 when v(ph0p)=v(ph0n) rise=5 td=684n
.meas tran f_slow_c63_i20_mhz param='4/(tb_slow_c63_i20-ta_slow_c63_i20)/1e6'
.meas tran ta_slow_c62_i20 when v(ph0p)=v(ph0n) rise=1 td=698n
.meas tran tb_slow_c62_i20 when v(ph0p)=v(ph0n) rise=5 td=698n
.meas tran f_slow_c62_i20_mhz param='4/(tb_slow_c62_i20-ta_slow_c62_i20)/1e6'
.meas tran ta_slow_c62_i70 when v(ph0p)=v(ph0n) rise=1 td=712n
.meas tran tb_slow_c62_i70 when v(ph0p)=v(ph0n) rise=5 td=712n
.meas tran f_slow_c62_i70_mhz param='4/(tb_slow_c62_i70-ta_slow_c62_i70)/1e6'

* FINE SPAN IN CODE STEPS
* The span at a code is its frequency change from 20 to 70 uA of ifine over the larger step to a
* neighbouring code, taken at either end of the window.
.meas tran span_fast_c0_steps param='(f_fast_c0_i70_mhz-f_fast_c0_i20_mhz)/max(abs(f_fast_c0_i20_mhz-f_fast_c1_i20_mhz),abs(f_fast_c0_i70_mhz-f_fast_c1_i70_mhz))'
.meas tran span_fast_c32_steps param='(f_fast_c32_i70_mhz-f_fast_c32_i20_mhz)/max(max(max(abs(f_fast_c32_i20_mhz-f_fast_c31_i20_mhz),abs(f_fast_c32_i70_mhz-f_fast_c31_i70_mhz)),abs(f_fast_c32_i20_mhz-f_fast_c33_i20_mhz)),abs(f_fast_c32_i70_mhz-f_fast_c33_i70_mhz))'
.meas tran span_fast_c63_steps param='(f_fast_c63_i70_mhz-f_fast_c63_i20_mhz)/max(abs(f_fast_c63_i20_mhz-f_fast_c62_i20_mhz),abs(f_fast_c63_i70_mhz-f_fast_c62_i70_mhz))'
.meas tran span_slow_c0_steps param='(f_slow_c0_i70_mhz-f_slow_c0_i20_mhz)/max(abs(f_slow_c0_i20_mhz-f_slow_c1_i20_mhz),abs(f_slow_c0_i70_mhz-f_slow_c1_i70_mhz))'
.meas tran span_slow_c32_steps param='(f_slow_c32_i70_mhz-f_slow_c32_i20_mhz)/max(max(max(abs(f_slow_c32_i20_mhz-f_slow_c31_i20_mhz),abs(f_slow_c32_i70_mhz-f_slow_c31_i70_mhz)),abs(f_slow_c32_i20_mhz-f_slow_c33_i20_mhz)),abs(f_slow_c32_i70_mhz-f_slow_c33_i70_mhz))'
.meas tran span_slow_c63_steps param='(f_slow_c63_i70_mhz-f_slow_c63_i20_mhz)/max(abs(f_slow_c63_i20_mhz-f_slow_c62_i20_mhz),abs(f_slow_c63_i70_mhz-f_slow_c62_i70_mhz))'

* SETTLING AFTER A CODE STEP FROM 16 TO 32
* Each period after the step is compared with the last five periods of the segment. The settle time
* runs from the step to the first period from which every later one is within 0.5%, and it reads
* the whole nine periods when none is.
.meas tran ta_settled when v(ph0p)=v(ph0n) rise=1 td=424n
.meas tran tb_settled when v(ph0p)=v(ph0n) rise=6 td=424n
.meas tran f_fast_c32_i45_settled_mhz param='5/(tb_settled-ta_settled)/1e6'
.meas tran tstep1 when v(ph0p)=v(ph0n) rise=1 td=404n
.meas tran tstep2 when v(ph0p)=v(ph0n) rise=2 td=404n
.meas tran tstep3 when v(ph0p)=v(ph0n) rise=3 td=404n
.meas tran tstep4 when v(ph0p)=v(ph0n) rise=4 td=404n
.meas tran tstep5 when v(ph0p)=v(ph0n) rise=5 td=404n
.meas tran tstep6 when v(ph0p)=v(ph0n) rise=6 td=404n
.meas tran tstep7 when v(ph0p)=v(ph0n) rise=7 td=404n
.meas tran tstep8 when v(ph0p)=v(ph0n) rise=8 td=404n
.meas tran tstep9 when v(ph0p)=v(ph0n) rise=9 td=404n
.meas tran tstep10 when v(ph0p)=v(ph0n) rise=10 td=404n
.meas tran settle_error1_pct param='abs(1e-6/(tstep2-tstep1)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error2_pct param='abs(1e-6/(tstep3-tstep2)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error3_pct param='abs(1e-6/(tstep4-tstep3)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error4_pct param='abs(1e-6/(tstep5-tstep4)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error5_pct param='abs(1e-6/(tstep6-tstep5)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error6_pct param='abs(1e-6/(tstep7-tstep6)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error7_pct param='abs(1e-6/(tstep8-tstep7)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error8_pct param='abs(1e-6/(tstep9-tstep8)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_error9_pct param='abs(1e-6/(tstep10-tstep9)/f_fast_c32_i45_settled_mhz-1)*100'
.meas tran settle_ns param='(settle_error1_pct<0.5&&settle_error2_pct<0.5&&settle_error3_pct<0.5&&settle_error4_pct<0.5&&settle_error5_pct<0.5&&settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep1-404.000e-9)*1e9 : (settle_error2_pct<0.5&&settle_error3_pct<0.5&&settle_error4_pct<0.5&&settle_error5_pct<0.5&&settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep2-404.000e-9)*1e9 : (settle_error3_pct<0.5&&settle_error4_pct<0.5&&settle_error5_pct<0.5&&settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep3-404.000e-9)*1e9 : (settle_error4_pct<0.5&&settle_error5_pct<0.5&&settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep4-404.000e-9)*1e9 : (settle_error5_pct<0.5&&settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep5-404.000e-9)*1e9 : (settle_error6_pct<0.5&&settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep6-404.000e-9)*1e9 : (settle_error7_pct<0.5&&settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep7-404.000e-9)*1e9 : (settle_error8_pct<0.5&&settle_error9_pct<0.5) ? (tstep8-404.000e-9)*1e9 : (settle_error9_pct<0.5) ? (tstep9-404.000e-9)*1e9 : (tstep10-404.000e-9)*1e9'
.meas tran settle_periods param='settle_ns*f_fast_c32_i45_settled_mhz*1e-3'

* PH0 LEVELS AT CODES 0, 32 AND 63
.meas tran ph0_high_fast_c0 max v(ph0p) from=36n to=50n
.meas tran ph0_low_fast_c0 min v(ph0p) from=36n to=50n
.meas tran ph0_high_fast_c63 max v(ph0p) from=200n to=208n
.meas tran ph0_low_fast_c63 min v(ph0p) from=200n to=208n
.meas tran ph0_high_fast_c32 max v(ph0p) from=424n to=434n
.meas tran ph0_low_fast_c32 min v(ph0p) from=424n to=434n
.meas tran ph0_cm_fast_c0_v param='(ph0_high_fast_c0+ph0_low_fast_c0)/2'
.meas tran ph0_swing_fast_c0_v param='ph0_high_fast_c0-ph0_low_fast_c0'
.meas tran ph0_cm_fast_c32_v param='(ph0_high_fast_c32+ph0_low_fast_c32)/2'
.meas tran ph0_swing_fast_c32_v param='ph0_high_fast_c32-ph0_low_fast_c32'
.meas tran ph0_cm_fast_c63_v param='(ph0_high_fast_c63+ph0_low_fast_c63)/2'
.meas tran ph0_swing_fast_c63_v param='ph0_high_fast_c63-ph0_low_fast_c63'

* SWING OF EACH INVERTER AND OF THE REPLICA AT CODES 0 AND 63 OF EACH BAND (review X2)
* Cell 0's first inverter (its mid nodes) and second inverter (ph0), against the replica, whose
* output the amplifier holds at swing_ref. swing is VDD less the low level, the swing that the
* replica sets; pp is the peak-to-peak of one side, less where the node does not settle in a half
* period. Codes 0 at 20 uA and 63 at 70 uA of ifine.
.meas tran inv1_high_fast_c0 max v(xdut.x0.midp) from=40n to=50n
.meas tran inv1_low_fast_c0 min v(xdut.x0.midp) from=40n to=50n
.meas tran inv2_high_fast_c0 max v(ph0p) from=40n to=50n
.meas tran inv2_low_fast_c0 min v(ph0p) from=40n to=50n
.meas tran replica_out_fast_c0 avg v(xdut.replica_out) from=40n to=50n
.meas tran swing_inv1_fast_c0_v param='vdd-inv1_low_fast_c0'
.meas tran swing_inv2_fast_c0_v param='vdd-inv2_low_fast_c0'
.meas tran swing_replica_fast_c0_v param='vdd-replica_out_fast_c0'
.meas tran pp_inv1_fast_c0_v param='inv1_high_fast_c0-inv1_low_fast_c0'
.meas tran pp_inv2_fast_c0_v param='inv2_high_fast_c0-inv2_low_fast_c0'
.meas tran swing_inv1_over_replica_fast_c0 param='swing_inv1_fast_c0_v/swing_replica_fast_c0_v'
.meas tran swing_inv2_over_replica_fast_c0 param='swing_inv2_fast_c0_v/swing_replica_fast_c0_v'
.meas tran inv1_high_fast_c63 max v(xdut.x0.midp) from=202n to=214n
.meas tran inv1_low_fast_c63 min v(xdut.x0.midp) from=202n to=214n
.meas tran inv2_high_fast_c63 max v(ph0p) from=202n to=214n
.meas tran inv2_low_fast_c63 min v(ph0p) from=202n to=214n
.meas tran replica_out_fast_c63 avg v(xdut.replica_out) from=202n to=214n
.meas tran swing_inv1_fast_c63_v param='vdd-inv1_low_fast_c63'
.meas tran swing_inv2_fast_c63_v param='vdd-inv2_low_fast_c63'
.meas tran swing_replica_fast_c63_v param='vdd-replica_out_fast_c63'
.meas tran pp_inv1_fast_c63_v param='inv1_high_fast_c63-inv1_low_fast_c63'
.meas tran pp_inv2_fast_c63_v param='inv2_high_fast_c63-inv2_low_fast_c63'
.meas tran swing_inv1_over_replica_fast_c63 param='swing_inv1_fast_c63_v/swing_replica_fast_c63_v'
.meas tran swing_inv2_over_replica_fast_c63 param='swing_inv2_fast_c63_v/swing_replica_fast_c63_v'
.meas tran inv1_high_slow_c0 max v(xdut.x0.midp) from=471n to=495n
.meas tran inv1_low_slow_c0 min v(xdut.x0.midp) from=471n to=495n
.meas tran inv2_high_slow_c0 max v(ph0p) from=471n to=495n
.meas tran inv2_low_slow_c0 min v(ph0p) from=471n to=495n
.meas tran replica_out_slow_c0 avg v(xdut.replica_out) from=471n to=495n
.meas tran swing_inv1_slow_c0_v param='vdd-inv1_low_slow_c0'
.meas tran swing_inv2_slow_c0_v param='vdd-inv2_low_slow_c0'
.meas tran swing_replica_slow_c0_v param='vdd-replica_out_slow_c0'
.meas tran pp_inv1_slow_c0_v param='inv1_high_slow_c0-inv1_low_slow_c0'
.meas tran pp_inv2_slow_c0_v param='inv2_high_slow_c0-inv2_low_slow_c0'
.meas tran swing_inv1_over_replica_slow_c0 param='swing_inv1_slow_c0_v/swing_replica_slow_c0_v'
.meas tran swing_inv2_over_replica_slow_c0 param='swing_inv2_slow_c0_v/swing_replica_slow_c0_v'
.meas tran inv1_high_slow_c63 max v(xdut.x0.midp) from=672n to=684n
.meas tran inv1_low_slow_c63 min v(xdut.x0.midp) from=672n to=684n
.meas tran inv2_high_slow_c63 max v(ph0p) from=672n to=684n
.meas tran inv2_low_slow_c63 min v(ph0p) from=672n to=684n
.meas tran replica_out_slow_c63 avg v(xdut.replica_out) from=672n to=684n
.meas tran swing_inv1_slow_c63_v param='vdd-inv1_low_slow_c63'
.meas tran swing_inv2_slow_c63_v param='vdd-inv2_low_slow_c63'
.meas tran swing_replica_slow_c63_v param='vdd-replica_out_slow_c63'
.meas tran pp_inv1_slow_c63_v param='inv1_high_slow_c63-inv1_low_slow_c63'
.meas tran pp_inv2_slow_c63_v param='inv2_high_slow_c63-inv2_low_slow_c63'
.meas tran swing_inv1_over_replica_slow_c63 param='swing_inv1_slow_c63_v/swing_replica_slow_c63_v'
.meas tran swing_inv2_over_replica_slow_c63 param='swing_inv2_slow_c63_v/swing_replica_slow_c63_v'

* SUPPLY CURRENT NEAR 800 MHZ
.meas tran iring_fast_c40 avg i(vring) from=354n to=362n
.meas tran idd_fast_c40_ma param='-iring_fast_c40*1e3'
.meas tran power_fast_c40_mw param='idd_fast_c40_ma*vdd'
.meas tran iring_fast_c44 avg i(vring) from=368n to=376n
.meas tran idd_fast_c44_ma param='-iring_fast_c44*1e3'
.meas tran power_fast_c44_mw param='idd_fast_c44_ma*vdd'
.meas tran iring_fast_c48 avg i(vring) from=382n to=390n
.meas tran idd_fast_c48_ma param='-iring_fast_c48*1e3'
.meas tran power_fast_c48_mw param='idd_fast_c48_ma*vdd'

.end
