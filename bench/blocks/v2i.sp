v2i block bench: ifine against vctrl into a ring-like NMOS diode, slope and input capacitance

.param ibias=40u
.param vmid=0.95

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS AND CONTROL VOLTAGE
* vtail comes from a diode of twelve of the ring core's unit devices, fed as the bias block's
* PMOS output would feed it.
ib VDD vtail {ibias}
xtail vtail vtail VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=0.5 nf=1 mult=12 m=12
vc vctrl 0 dc {vmid} ac 1

* DEVICE UNDER TEST
xdut VDD VSS vctrl vtail ifine v2i

* NEXT STAGE
* The ring core takes ifine in a diode of six fine tails.
vmeas ifine fdiode 0
xload fdiode fdiode VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=6 m=6

.control

* TRANSFER CURVE
op
let vsup = v(VDD)
set vsup = "$&vsup"
dc vc 0 $vsup 0.01
let iout = 1e6*i(vmeas)
meas dc ifine_060_ua find iout at=0.6
meas dc ifine_070_ua find iout at=0.7
meas dc ifine_095_ua find iout at=0.95
meas dc ifine_120_ua find iout at=1.2
meas dc ifine_130_ua find iout at=1.3
meas dc idd_mid find i(vdd) at=0.95
let slope_ua_per_v = (ifine_120_ua - ifine_070_ua)/0.5
let supply_ua = -1e6*idd_mid

* Steepest and flattest steps over the linear range, and the flattest over the whole sweep
let didv = deriv(iout)
let vin = v(vctrl)
let inside = (vin ge 0.6) * (vin le 1.3)
let slope_max_ua_per_v = vecmax(didv*inside)
let slope_min_ua_per_v = -vecmax(-didv*inside - 1e6*(1 - inside))
let monotonic_min_ua_per_v = vecmin(didv)
echo "slope_ua_per_v = $&slope_ua_per_v"
echo "slope_min_ua_per_v = $&slope_min_ua_per_v"
echo "slope_max_ua_per_v = $&slope_max_ua_per_v"
echo "monotonic_min_ua_per_v = $&monotonic_min_ua_per_v"
echo "supply_ua = $&supply_ua"

* INPUT CAPACITANCE AT 0.95 V
ac lin 1 10meg 10meg
let cin_ff = -1e15*imag(i(vc))/(2*pi*10e6)
echo "cin_ff = $&cin_ff"
.endc
.end
