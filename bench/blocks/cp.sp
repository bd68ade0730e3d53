cp block testbench
.param tref=20n bit0=0 bit1=1 bit2=1 bit3=1

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
vddlock VDDLOCK 0 {vdd}

* PUMP CODE
vicp0 icpsrc0 0 {bit0*vdd}
vicp1 icpsrc1 0 {bit1*vdd}
vicp2 icpsrc2 0 {bit2*vdd}
vicp3 icpsrc3 0 {bit3*vdd}
xbuficp0 icpsrc0 VSS VSS VDD VDD icp0 sky130_fd_sc_hd__buf_2
xbuficp1 icpsrc1 VSS VSS VDD VDD icp1 sky130_fd_sc_hd__buf_2
xbuficp2 icpsrc2 VSS VSS VDD VDD icp2 sky130_fd_sc_hd__buf_2
xbuficp3 icpsrc3 VSS VSS VDD VDD icp3 sky130_fd_sc_hd__buf_2

* HELD SWITCHES, CONTROL VOLTAGE FROM A SOURCE
* One pump has UP held on and the other DN, so a single sweep of vhold gives both currents.
vhigh highsrc 0 {vdd}
vlow lowsrc 0 0
xbufhigh highsrc VSS VSS VDD VDD on sky130_fd_sc_hd__buf_2
xbuflow lowsrc VSS VSS VDD VDD off sky130_fd_sc_hd__buf_2
ibup VDD ibup 10u
ibdn VDD ibdn 10u
vhold vhold 0 0.9
vmeasup vhold heldup 0
vmeasdn vhold helddn 0
xheldup VDD VSS on off off on icp0 icp1 icp2 icp3 ibup heldup cp
xhelddn VDD VSS off on on off icp0 icp1 icp2 icp3 ibdn helddn cp

* LOCKED LOOP, REF AND FB IN PHASE
vref refsrc 0 pulse(0 {vdd} 5n 50p 50p {tref/2-50p} {tref})
rref refsrc refin 50
xbufref refin VSS VSS VDD VDD ref sky130_fd_sc_hd__buf_2
vfb fbsrc 0 pulse(0 {vdd} 5n 50p 50p {tref/2-50p} {tref})
rfb fbsrc fbin 50
xbuffb fbin VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
ven ensrc 0 pwl(0 0 2n 0 2.05n {vdd})
xbufen ensrc VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xpfd VDD VSS ref fb en up upb dn dnb pfd
iblock VDD iblock 10u
xlock VDDLOCK VSS up upb dn dnb icp0 icp1 icp2 icp3 iblock pumpout cp
vsense pumpout vctrl 0

* LOOP FILTER
* The filter of the loop's values, R = 16 kohm, C1 = 30 pF and C2 = 1.2 pF, stands in plain elements here.
rzero vctrl vzero 16k
cone vzero VSS 30p
ctwo vctrl VSS 1.2p
.ic v(vctrl)=0.95 v(vzero)=0.95 v(xlock.vdum)=0.95

.control
* HELD CURRENTS
foreach code 14 1
  if $code = 14
    alterparam bit0 = 0
    alterparam bit1 = 1
    alterparam bit2 = 1
    alterparam bit3 = 1
  else
    alterparam bit0 = 1
    alterparam bit1 = 0
    alterparam bit2 = 0
    alterparam bit3 = 0
  end
  reset
  dc vhold 0.45 1.35 0.45
  let up_current = -i(vmeasup) * 1e6
  let dn_current = i(vmeasdn) * 1e6
  let mismatch = 200 * (up_current - dn_current) / (up_current + dn_current)
  let up_drift = vecmax(abs(100 * (up_current / up_current[1] - 1)))
  let dn_drift = vecmax(abs(100 * (dn_current / dn_current[1] - 1)))
  let index = 0
  foreach level 045 090 135
    let value = up_current[index]
    echo "iup_icp{$code}_v{$level}_ua = $&value"
    let value = dn_current[index]
    echo "idn_icp{$code}_v{$level}_ua = $&value"
    let value = mismatch[index]
    echo "mismatch_icp{$code}_v{$level}_pct = $&value"
    let index = index + 1
  end
  let value = (up_drift + dn_drift + abs(up_drift - dn_drift)) / 2
  echo "icp_drift_icp{$code}_pct = $&value"
  let value = vecmax(abs(mismatch))
  echo "mismatch_icp{$code}_max_pct = $&value"
  if $code = 14
    let icp_mid = (up_current[1] + dn_current[1]) / 2
    set icp_mid = "$&icp_mid"
  end
end

* LOCKED TRANSIENT AT ICP = 14
alterparam bit0 = 0
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
tran 5p 160n
meas tran charge integ i(vsense) from = 95n to = 155n
let charge_per_cycle = charge / 3 * 1e15
let phase_error = charge / 3 / ($icp_mid * 1e-6) * 1e12
echo "net_charge_fc = $&charge_per_cycle"
echo "static_phase_error_ps = $&phase_error"
meas tran vctrl_max max v(vctrl) from = 95n to = 155n
meas tran vctrl_min min v(vctrl) from = 95n to = 155n
let ripple = (vctrl_max - vctrl_min) * 1e3
echo "ripple_mv = $&ripple"
meas tran supply avg i(vddlock) from = 95n to = 155n
let power = -supply * mean(v(VDD)) * 1e6
let overhead = power - $icp_mid * mean(v(VDD))
echo "cp_power_uw = $&power"
echo "cp_overhead_uw = $&overhead"
.endc
.end
