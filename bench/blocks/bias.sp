bias block bench: output currents at a 0.6 V load, compliance, start-up after en and supply current

.param tstart=1u
.param tedge=50p
.param vload=0.6

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}

* ENABLE
ven ensrc 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
xen ensrc VSS VSS VDDL VDDL en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut VDD VSS en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias

* LOADS
* One source holds every output pin, so a DC sweep of it gives each output's compliance.
vl vl 0 {vload}
vring ib_ring vl 0
vv2i ib_v2i vl 0
vcp ib_cp vl 0
vcmp ib_cmp vl 0
vbuf ib_buf vl 0
vdcc ib_dcc vl 0

* PUMP REFERENCE RESISTOR
* A 16 kohm res_high_po like the filter's R, read at 1 V, gives the product ib_cp times R.
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po_0p35 L=14.5 mult=1 m=1

.control

* START-UP
tran 2n 6u
let vhalf = 0.5*v(VDDL)[0]
meas tran ten when v(en)=$&vhalf rise=1
meas tran iring_end find i(vring) at=5.9u
let thr = 0.9*iring_end
meas tran tring when i(vring)=$&thr rise=last
meas tran iring_off avg i(vring) from=0.5u to=0.9u
meas tran idd avg i(vdd) from=5u to=5.9u
let startup_ns = 1e9*(tring - ten)
let ib_ring_off_na = 1e9*iring_off
let supply_ua = -1e6*idd
let power_uw = -1e6*idd*v(VDDL)[0]
echo "startup_ns = $&startup_ns"
echo "ib_ring_off_na = $&ib_ring_off_na"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

* CURRENTS AT 0.6 V
op
let ib_ring_ua = 1e6*i(vring)
let ib_v2i_ua = 1e6*i(vv2i)
let ib_cp_ua = 1e6*i(vcp)
let ib_cmp_ua = 1e6*i(vcmp)
let ib_buf_ua = 1e6*i(vbuf)
let ib_dcc_ua = 1e6*i(vdcc)
let cp_times_r_mv = -1e3*i(vcp)/i(vrt)
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_dcc_ua = $&ib_dcc_ua"
echo "cp_times_r_mv = $&cp_times_r_mv"

* COMPLIANCE FROM 0.3 TO 1.2 V
* Spread of each output over the sweep against its own mean, the worst of the six
dc vl 0.3 1.2 0.05
let compliance_pct = 0
foreach src vring vv2i vcp vcmp vbuf vdcc
  let iout = i($src)
  let spread = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
  if spread gt compliance_pct
    let compliance_pct = spread
  end
end
echo "compliance_pct = $&compliance_pct"
.endc
.end
