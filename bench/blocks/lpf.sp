lpf block bench: hold mux settling and filter impedance

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
vground VSS 0 0
ibias_mid VDD ib_mid 5u
ibias_lo VDD ib_lo 5u
ibias_hi VDD ib_hi 5u
ibias_start VDD ib_start 5u
ibias_ac VDD ib_ac 5u
ibias_leak VDD ib_leak 5u

* LOGIC INPUTS
vhold_in hold_in 0 pwl(0 0 20n 0 20.05n {vdd})
xhold hold_in VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
xlow VSS VSS VSS VDD VDD logic_low sky130_fd_sc_hd__buf_2
xhigh VDD VSS VSS VDD VDD logic_high sky130_fd_sc_hd__buf_2

* HOLD TO VMID FROM VLO
xtaps_mid VDD VSS vctrl_mid ib_mid hi_mid lo_mid vlo_mid vmid_mid vhi_mid wincomp
xdut_mid VDD VSS vctrl_mid vlo_mid vmid_mid vhi_mid hold logic_low logic_low lpf

* HOLD TO VLO FROM VMID
xtaps_lo VDD VSS vctrl_lo ib_lo hi_lo lo_lo vlo_lo vmid_lo vhi_lo wincomp
xdut_lo VDD VSS vctrl_lo vlo_lo vmid_lo vhi_lo hold logic_high logic_low lpf

* HOLD TO VHI FROM VMID
xtaps_hi VDD VSS vctrl_hi ib_hi hi_hi lo_hi vlo_hi vmid_hi vhi_hi wincomp
xdut_hi VDD VSS vctrl_hi vlo_hi vmid_hi vhi_hi hold logic_low logic_high lpf

* HOLD TO VMID FROM 0 V
xtaps_start VDD VSS vctrl_start ib_start hi_start lo_start vlo_start vmid_start vhi_start wincomp
xdut_start VDD VSS vctrl_start vlo_start vmid_start vhi_start hold logic_low logic_low lpf

.ic v(vctrl_mid)={0.4094*vdd} v(xdut_mid.vc1)={0.4094*vdd}
.ic v(vctrl_lo)={0.5556*vdd} v(xdut_lo.vc1)={0.5556*vdd}
.ic v(vctrl_hi)={0.5556*vdd} v(xdut_hi.vc1)={0.5556*vdd}
.ic v(vctrl_start)=0 v(xdut_start.vc1)=0

* IMPEDANCE, HOLD OPEN
xtaps_ac VDD VSS vctrl_ac ib_ac hi_ac lo_ac vlo_ac vmid_ac vhi_ac wincomp
xdut_ac VDD VSS vctrl_ac vlo_ac vmid_ac vhi_ac logic_low logic_low logic_low lpf
iprobe 0 vctrl_ac dc 0 ac 1
* 1 Tohm only defines the operating point, its effect on Re(Z) is gone by 100 kHz
vpark park 0 {0.5*vdd}
rpark park vctrl_ac 1e12

* LEAKAGE, HOLD OPEN, VCTRL AT THE PUMP COMPLIANCE LIMITS
xtaps_leak VDD VSS vctrl_leak_lo ib_leak hi_leak lo_leak vlo_leak vmid_leak vhi_leak wincomp
xdut_leak_lo VDD VSS vctrl_leak_lo vlo_leak vmid_leak vhi_leak logic_low logic_low logic_low lpf
xdut_leak_hi VDD VSS vctrl_leak_hi vlo_leak vmid_leak vhi_leak logic_low logic_low logic_low lpf
vleak_lo vctrl_leak_lo 0 0.45
vleak_hi vctrl_leak_hi 0 1.35

.control
* SETTLING
tran 0.5n 1.6u
let half = v(VDD)[0]/2
meas tran hold_time when v(hold)=half rise=1

let target = v(vmid_mid)[length(v(vmid_mid))-1]
let error_vctrl = abs(v(vctrl_mid) - target)
let error_vc1 = abs(v(xdut_mid.vc1) - target)
meas tran cross_vctrl_mid when error_vctrl=5m cross=last
meas tran cross_vc1_mid when error_vc1=5m cross=last
let settle_vctrl = (cross_vctrl_mid - hold_time)*1e9
let settle_vc1 = (cross_vc1_mid - hold_time)*1e9
echo "settle_vctrl_mid_ns = $&settle_vctrl"
echo "settle_vc1_mid_ns = $&settle_vc1"

let target = v(vlo_lo)[length(v(vlo_lo))-1]
let error_vctrl = abs(v(vctrl_lo) - target)
let error_vc1 = abs(v(xdut_lo.vc1) - target)
meas tran cross_vctrl_lo when error_vctrl=5m cross=last
meas tran cross_vc1_lo when error_vc1=5m cross=last
let settle_vctrl = (cross_vctrl_lo - hold_time)*1e9
let settle_vc1 = (cross_vc1_lo - hold_time)*1e9
echo "settle_vctrl_lo_ns = $&settle_vctrl"
echo "settle_vc1_lo_ns = $&settle_vc1"

let target = v(vhi_hi)[length(v(vhi_hi))-1]
let error_vctrl = abs(v(vctrl_hi) - target)
let error_vc1 = abs(v(xdut_hi.vc1) - target)
meas tran cross_vctrl_hi when error_vctrl=5m cross=last
meas tran cross_vc1_hi when error_vc1=5m cross=last
let settle_vctrl = (cross_vctrl_hi - hold_time)*1e9
let settle_vc1 = (cross_vc1_hi - hold_time)*1e9
echo "settle_vctrl_hi_ns = $&settle_vctrl"
echo "settle_vc1_hi_ns = $&settle_vc1"

let target = v(vmid_start)[length(v(vmid_start))-1]
let error_vctrl = abs(v(vctrl_start) - target)
let error_vc1 = abs(v(xdut_start.vc1) - target)
meas tran cross_vctrl_start when error_vctrl=5m cross=last
meas tran cross_vc1_start when error_vc1=5m cross=last
let settle_vctrl = (cross_vctrl_start - hold_time)*1e9
let settle_vc1 = (cross_vc1_start - hold_time)*1e9
echo "settle_vctrl_start_ns = $&settle_vctrl"
echo "settle_vc1_start_ns = $&settle_vc1"

* LEAKAGE
op
let leak_lo = -i(vleak_lo)*1e9
let leak_hi = -i(vleak_hi)*1e9
let leak_worst = max(abs(leak_lo), abs(leak_hi))
let droop = leak_worst*1e-9/31.2e-12*1e-3
let leak_ppm = leak_worst*1e-9/140e-6*1e6
echo "leak_low_na = $&leak_lo"
echo "leak_high_na = $&leak_hi"
echo "droop_mv_per_us = $&droop"
echo "leak_ppm_of_pump = $&leak_ppm"

* IMPEDANCE
ac dec 50 1k 1g
let z = v(vctrl_ac)
let ceff = imag(1/z)/(2*pi*real(frequency))
let rez = real(z)
let c_low = ceff[0]
let c_high = ceff[length(ceff)-1]
let c_half = (c_low + c_high)/2
meas ac zero_hz when ceff=c_half
meas ac rez_flat find rez at=100k
let rez_half = rez_flat/2
meas ac pole_hz when rez=rez_half
let zero_khz = zero_hz*1e-3
let pole_mhz = pole_hz*1e-6
let c1_pf = (c_low - c_high)*1e12
let c2_pf = c_high*1e12
let r_kohm = 1/(2*pi*zero_hz*(c_low - c_high))*1e-3
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r_kohm = $&r_kohm"
.endc

.end
