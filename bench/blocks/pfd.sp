pfd block testbench
.param tref=20n offset=0 enable=1

* SUPPLIES
vdd VDD 0 {vdd}
vss VSS 0 0
vddpfd VDDPFD 0 {vdd}

* REFERENCE AND FEEDBACK CLOCKS
vref refsrc 0 pulse(0 {vdd} 5n 50p 50p {tref/2-50p} {tref})
rref refsrc refin 50
xbufref refin VSS VSS VDD VDD ref sky130_fd_sc_hd__buf_2
vfb fbsrc 0 pulse(0 {vdd} {5n+offset} 50p 50p {tref/2-50p} {tref})
rfb fbsrc fbin 50
xbuffb fbin VSS VSS VDD VDD fb sky130_fd_sc_hd__buf_2
ven ensrc 0 pwl(0 0 2n 0 2.05n {enable*vdd})
xbufen ensrc VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2

xdut VDDPFD VSS ref fb en up upb dn dnb pfd

* PUMP AS LOAD
* The pump is set to icp = 14, the setting at N = 16, so that its switch gates load the outputs.
vicp0 icpsrc0 0 0
vicp1 icpsrc1 0 {vdd}
vicp2 icpsrc2 0 {vdd}
vicp3 icpsrc3 0 {vdd}
xbuficp0 icpsrc0 VSS VSS VDD VDD icp0 sky130_fd_sc_hd__buf_2
xbuficp1 icpsrc1 VSS VSS VDD VDD icp1 sky130_fd_sc_hd__buf_2
xbuficp2 icpsrc2 VSS VSS VDD VDD icp2 sky130_fd_sc_hd__buf_2
xbuficp3 icpsrc3 VSS VSS VDD VDD icp3 sky130_fd_sc_hd__buf_2
ibcp VDD ib_cp 10u
vhold vctrl 0 0.95
xpump VDD VSS up upb dn dnb icp0 icp1 icp2 icp3 ib_cp vctrl cp

.control
set cases = ( lead2n lead200p zero lag200p lag2n )
set offsets = ( -2n -200p 0 200p 2n )
let index = 1
foreach label $cases
  set value = $offsets[$&index]
  alterparam offset = $value
  reset
  tran 5p 70n
  let half = mean(v(VDD)) / 2
  meas tran up_on when v(up) = $&half rise = 1 td = 42n
  meas tran up_off when v(up) = $&half fall = 1 td = 42n
  meas tran dn_on when v(dn) = $&half rise = 1 td = 42n
  meas tran dn_off when v(dn) = $&half fall = 1 td = 42n
  let up_width = (up_off - up_on) * 1e12
  let dn_width = (dn_off - dn_on) * 1e12
  echo "up_width_ps_$label = $&up_width"
  echo "dn_width_ps_$label = $&dn_width"

  * reset, complements and power at zero offset
  if index = 3
    meas tran rst_on when v(xdut.rst) = $&half rise = 1 td = 42n
    meas tran rst_off when v(xdut.rst) = $&half fall = 1 td = 42n
    let reset_width = (rst_off - rst_on) * 1e12
    echo "reset_width_ps = $&reset_width"
    meas tran upb_off when v(upb) = $&half fall = 1 td = 42n
    meas tran dnb_off when v(dnb) = $&half fall = 1 td = 42n
    let up_skew = (up_on - upb_off) * 1e12
    let dn_skew = (dn_on - dnb_off) * 1e12
    echo "up_skew_ps = $&up_skew"
    echo "dn_skew_ps = $&dn_skew"
    let up_diff = v(up) - v(upb)
    let dn_diff = v(dn) - v(dnb)
    meas tran up_cross when up_diff = 0 rise = 1 td = 42n
    meas tran dn_cross when dn_diff = 0 rise = 1 td = 42n
    meas tran up_cross_v find v(up) at = $&up_cross
    meas tran dn_cross_v find v(dn) at = $&dn_cross
    meas tran supply avg i(vddpfd) from = 45n to = 65n
    let power = -supply * mean(v(VDD)) * 1e6
    echo "pfd_power_uw = $&power"
  end
  let index = index + 1
end

* held in reset
alterparam offset = 200p
alterparam enable = 0
reset
tran 5p 70n
meas tran en_low_up_max max v(up) from = 10n to = 70n
meas tran en_low_dn_max max v(dn) from = 10n to = 70n
.endc
.end
