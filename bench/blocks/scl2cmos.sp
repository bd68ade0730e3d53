scl2cmos block bench: ring phase to CMOS clock at 800 MHz and 1.4 GHz

.param fin=800e6
.param tin={1/fin}
.param vcm=1.25
.param vswing=0.6
.param ibias=20u
.param tedge={0.2*tin}

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}

* SCL SOURCE
* Trapezoids with 20% edges through 2 kohm, about the output of an SCL stage with PMOS loads.
vp srcp 0 pulse({vcm-vswing/2} {vcm+vswing/2} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
vn srcn 0 pulse({vcm+vswing/2} {vcm-vswing/2} {tin/2} {tedge} {tedge} {tin/2-tedge} {tin})
rp srcp inp 2k
rn srcn inn 2k

* BIAS CURRENT INTO THE BLOCK
iib VDD ib {ibias}

* DEVICE UNDER TEST
xdut VDD VSS inp inn ib clk scl2cmos

* NEXT STAGES: DIV2 AND THE OUTPUT BUFFER INPUT
xdiv VDDL VSS clk VSS q div2
xbuf clk VSS VSS VDDL VDDL clkb sky130_fd_sc_hd__inv_4
cbuf clkb 0 20f

.control
* CASES: FREQUENCY, COMMON MODE, SWING, BIAS CURRENT
* Case 0 is nominal at 800 MHz and case 7 at 1.4 GHz. The rest cover the input window and 0.6 to 1.6 times ib.
setplot const
let flist = vector(14)
let cmlist = vector(14)
let swlist = vector(14)
let iblist = vector(14)
let k = 0
while k lt 14
  let flist[k] = 800e6
  if k gt 6
    let flist[k] = 1.4e9
  end
  let cmlist[k] = 1.25
  let swlist[k] = 0.6
  let iblist[k] = 20u
  let k = k + 1
end
let j = 0
while j lt 2
  let b = 7*j
  let cmlist[b+1] = 1.0
  let swlist[b+1] = 0.3
  let cmlist[b+2] = 1.5
  let swlist[b+2] = 0.3
  let cmlist[b+3] = 1.0
  let swlist[b+3] = 0.9
  let cmlist[b+4] = 1.3
  let swlist[b+4] = 0.9
  let iblist[b+5] = 12u
  let iblist[b+6] = 32u
  let j = j + 1
end
let duty_min = 100
let duty_max = 0
let delay_max = 0

let k = 0
while k lt 14
  let fv = flist[k]
  let cmv = cmlist[k]
  let swv = swlist[k]
  let ibv = iblist[k]
  set f = "$&fv"
  set cm = "$&cmv"
  set sw = "$&swv"
  set ibias = "$&ibv"
  alterparam fin = $f
  alterparam vcm = $cm
  alterparam vswing = $sw
  alterparam ibias = $ibias
  reset
  let step = 0.01/$f
  let stop = 14/$f
  tran $&step $&stop 0 $&step

  let vh = 0.5*v(VDD)[0]
  let vdiff = v(inp) - v(inn)
  meas tran tin when vdiff=0 rise=10
  meas tran trise when v(clk)=$&vh rise=1 td=$&tin
  meas tran tfall when v(clk)=$&vh fall=1 td=$&trise
  meas tran tnext when v(clk)=$&vh rise=1 td=$&tfall
  meas tran ivdd avg i(vdd) from=$&trise to=$&tnext
  let duty = 100*(tfall - trise)/(tnext - trise)
  let delay = 1e12*(trise - tin)
  let power = -1e6*ivdd*v(VDD)[0]
  set duty = "$&duty"
  set delay = "$&delay"
  set power = "$&power"

  setplot const
  if k = 0
    set duty_800 = $duty
    set delay_800 = $delay
    set power_800 = $power
  end
  if k = 7
    set duty_1400 = $duty
    set delay_1400 = $delay
    set power_1400 = $power
  end
  if $duty lt duty_min
    let duty_min = $duty
  end
  if $duty gt duty_max
    let duty_max = $duty
  end
  if $delay gt delay_max
    let delay_max = $delay
  end
  let k = k + 1
end

echo "duty_800_pct = $duty_800"
echo "delay_800_ps = $delay_800"
echo "power_800_uw = $power_800"
echo "duty_1400_pct = $duty_1400"
echo "delay_1400_ps = $delay_1400"
echo "power_1400_uw = $power_1400"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "delay_max_ps = $&delay_max"
.endc
.end
