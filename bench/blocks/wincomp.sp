wincomp block bench: slow ramp of vctrl across both thresholds

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
vground VSS 0 0
vblock VDD_block 0 {vdd}
ibias VDD ib_cmp 5u

* CONTROL VOLTAGE RAMP
vramp ramp 0 pwl(0 {0.30*vdd} 2u {0.30*vdd} 82u {0.80*vdd} 84u {0.80*vdd} 164u {0.30*vdd})
* vsense carries only the comparator input current, so its charge is the kick
vsense ramp vctrl_in 0

* DEVICE
xdut VDD_block VSS vctrl_in ib_cmp win_hi win_lo vlo vmid vhi wincomp

* LOADS
xload VDD VSS vctrl vlo vmid vhi logic_low logic_low logic_low lpf
vload ramp vctrl 0
xlow VSS VSS VSS VDD VDD logic_low sky130_fd_sc_hd__buf_2
xclock VSS VSS VSS VDD VDD clock_low sky130_fd_sc_hd__buf_2
xflop_hi clock_low win_hi VSS VSS VDD VDD flop_hi sky130_fd_sc_hd__dfxtp_1
xflop_lo clock_low win_lo VSS VSS VDD VDD flop_lo sky130_fd_sc_hd__dfxtp_1

.control
tran 2n 164u 0 10n

* TAPS
meas tran vlo_v find v(vlo) at=1u
meas tran vmid_v find v(vmid) at=1u
meas tran vhi_v find v(vhi) at=1u
let vlo_ratio = vlo_v/v(VDD)[0]
let vmid_ratio = vmid_v/v(VDD)[0]
let vhi_ratio = vhi_v/v(VDD)[0]
echo "vlo_ratio = $&vlo_ratio"
echo "vmid_ratio = $&vmid_ratio"
echo "vhi_ratio = $&vhi_ratio"

* TRIP POINTS
let half = v(VDD)[0]/2
meas tran hi_assert find v(vctrl_in) when v(win_hi)=half rise=1
meas tran hi_release find v(vctrl_in) when v(win_hi)=half fall=1
meas tran lo_release find v(vctrl_in) when v(win_lo)=half fall=1
meas tran lo_assert find v(vctrl_in) when v(win_lo)=half rise=1
let hi_hysteresis = (hi_assert - hi_release)*1e3
let lo_hysteresis = (lo_release - lo_assert)*1e3
let hi_offset = (hi_assert - vhi_v)*1e3
let lo_offset = (lo_assert - vlo_v)*1e3
echo "hi_assert_v = $&hi_assert"
echo "hi_release_v = $&hi_release"
echo "lo_assert_v = $&lo_assert"
echo "lo_release_v = $&lo_release"
echo "hi_hysteresis_mv = $&hi_hysteresis"
echo "lo_hysteresis_mv = $&lo_hysteresis"
echo "hi_offset_mv = $&hi_offset"
echo "lo_offset_mv = $&lo_offset"

* KICK ON VCTRL
meas tran hi_time when v(win_hi)=half rise=1
meas tran lo_time when v(win_lo)=half rise=1
let hi_from = hi_time - 200n
let hi_to = hi_time + 800n
let lo_from = lo_time - 200n
let lo_to = lo_time + 800n
meas tran hi_charge integ i(vsense) from=$&hi_from to=$&hi_to
meas tran lo_charge integ i(vsense) from=$&lo_from to=$&lo_to
let kick = max(abs(hi_charge), abs(lo_charge))/31.2e-12*1e6
echo "kick_uv = $&kick"

* SUPPLY
meas tran supply_avg avg i(vblock) from=20u to=60u
let supply = -supply_avg*1e6
let power = -supply_avg*v(VDD)[0]*1e3
echo "supply_ua = $&supply"
echo "power_mw = $&power"
.endc

.end
