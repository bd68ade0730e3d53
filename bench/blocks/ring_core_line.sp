ring_core block bench: the filtered tail line at start-up, at acquisition and across code steps

* SUPPLIES
vsup VDD 0 {vdd}
vss VSS 0 0

* BIAS, RING AND V2I AS IN THE TOP
* The run starts with the bias off. bias_en rises at 100 ns, filt_fast opens at 2.1 us as at
* acquisition, and the code steps from 28 to 29, 31 and 32 once the line has settled open.
ven bias_en 0 pwl(0 0 100n 0 100.2n {vdd})
vff filt_fast 0 pwl(0 {vdd} 2.1u {vdd} 2.1002u 0)
vctrl vctrl 0 0.95
vband band 0 0
xbias VDD VSS bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias
rcp ib_cp VSS 60k
rcmp ib_cmp VSS 120k
rdcc ib_dcc VSS 60k
xdut VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core
xv2i VDD VSS vctrl vtail fine_out v2i
vfine fine_out ifine 0
xconvert VDD VSS ph0p ph0n ib_buf clk scl2cmos

* UNIT PROBE
* One unit device on vtail, its drain held near a tail's, reads the unit current over time.
xprobe probe_drain vtail VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.5 nf=1 mult=1 m=1
vprobe probe_drain 0 0.9

* CODE 28, THEN 29, 31 AND 32
vcode0 code0 0 pwl(0 0 2.6u 0 2.6002u {vdd} 2.7u {vdd} 2.7002u {vdd} 2.8u {vdd} 2.8002u 0)
vcode1 code1 0 pwl(0 0 2.7u 0 2.7002u {vdd} 2.8u {vdd} 2.8002u 0)
vcode2 code2 0 pwl(0 {vdd} 2.8u {vdd} 2.8002u 0)
vcode3 code3 0 pwl(0 {vdd} 2.8u {vdd} 2.8002u 0)
vcode4 code4 0 pwl(0 {vdd} 2.8u {vdd} 2.8002u 0)
vcode5 code5 0 pwl(0 0 2.8u 0 2.8002u {vdd})

* The ring idles at its balanced point until a kick at 2.5 us starts it, so the long start-up
* runs at coarse steps. The step is fine from 2.45 us, where the code steps are read.
ikick 0 ph0p pwl(0 0 2.5u 0 2.5001u 100u 2.5004u 100u 2.5005u 0)
.tran 2n 2.9u 0 2n

.control
run
let t_en = 100.2e-9
let iunit = -i(vprobe)

* UNITS IN THE TAIL AT CODE 28
* A tenth of an LSB is a tenth of the unit current over the units that the tail holds.
meas tran iunit_closed find iunit at=2.0u
meas tran ifine_closed find i(vfine) at=2.0u
let units = 12 + 28 + abs(ifine_closed)/6/iunit_closed
let tenth = 0.1/units
echo "units_code28 = $&units"

* START-UP WITH THE BYPASS CLOSED
* Settled is within a tenth of an LSB of the unit current at 2.0 us.
let outside = (abs(iunit/iunit_closed - 1) gt tenth) * (time lt 2.0u)
let last_out = vecmax(time*outside)
let settle_us = (last_out - t_en)*1e6
meas tran vtail_closed find v(vtail) at=2.0u
echo "vtail_closed_v = $&vtail_closed"
echo "settle_us = $&settle_us"

* OPENING THE BYPASS
meas tran iunit_open find iunit at=2.45u
meas tran vtail_open find v(vtail) at=2.45u
let open_step_mv = 1e3*(vtail_open - vtail_closed)
let open_step_lsb = (iunit_open/iunit_closed - 1)/tenth/10
echo "open_step_mv = $&open_step_mv"
echo "open_step_lsb = $&open_step_lsb"

* CODE STEPS WITH THE BYPASS OPEN
* The lasting shift is the unit current 20 to 90 ns after each step against the 50 ns before it,
* since the line then keeps it for the filter's 80 us. The peak lasts under a nanosecond.
meas tran iunit_28 avg iunit from=2.55u to=2.6u
meas tran iunit_29 avg iunit from=2.62u to=2.69u
meas tran iunit_31 avg iunit from=2.72u to=2.79u
meas tran iunit_32 avg iunit from=2.82u to=2.89u
let shifts = vector(3)
let shifts[0] = abs(iunit_29/iunit_28 - 1)
let shifts[1] = abs(iunit_31/iunit_29 - 1)
let shifts[2] = abs(iunit_32/iunit_31 - 1)
let code_shift_lsb = vecmax(shifts)/tenth/10
meas tran iunit_most max iunit from=2.6u to=2.9u
meas tran iunit_least min iunit from=2.6u to=2.9u
let peaks = vector(2)
let peaks[0] = iunit_most/iunit_28 - 1
let peaks[1] = 1 - iunit_least/iunit_28
let code_peak_lsb = vecmax(peaks)/tenth/10
echo "code_shift_lsb = $&code_shift_lsb"
echo "code_peak_lsb = $&code_peak_lsb"
.endc
.end
