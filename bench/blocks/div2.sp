div2 block bench: TSPC divide-by-two at its top frequency, with reset

.param fclk=1.45e9
.param tclk={1/fclk}
.param tedge=50p
.param trelease={4.95*tclk}

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
xrst rstsrc VSS VSS VDDL VDDL rst sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut VDD VSS clk rst q div2

* NEXT STAGE
xload VDDL VSS q rst VDDL VSS out0 mod0 div23

* CORNER
.include $ROOT/bench/blocks/ring_top.spice

.control
* TOP FREQUENCY
* 1.2 times the ring's top, since the code search visits the top of each band
op
let vsup = v(VDD)
let process = v(process)
let temp = v(temperature)
let ring = v(ring_top)

* At a corner outside the table the run at the top still goes ahead, at 1 GHz, so that the
* sweep keeps its shape, and its figures print as nan.
set known = 1
let ftop = 1.2*ring
if ring = 0
  echo "div2 bench: no ring frequency for this corner (process switch $&process V, $&vsup V, $&temp C)"
  set known = 0
  let ftop = 1.0e9
end
set vsup = "$&vsup"
set ftop = "$&ftop"
set fmax = 0
set passing = 1
set first = 1

* RATIO FROM TEN OUTPUT PERIODS
* After 46 cycles a square wave is spliced onto q, so the edge measures always find edges and a divider that stops shows as a wrong ratio.
foreach f $ftop 1.0e9 1.2e9 1.45e9 1.7e9 1.85e9 2.1e9 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9 4.5e9 5.0e9
  alterparam fclk = $f
  reset
  let step = 0.02/$f
  let stop = 52/$f
  tran $&step $&stop
  let per = 1/$f
  let vh = 0.5*$vsup
  let tcut = 46*per
  let qx = v(q)*(time lt tcut) + $vsup*(time ge tcut)*(sin(50.27*time/per) gt 0)
  meas tran tq6 when qx=$&vh rise=6
  meas tran tq16 when qx=$&vh rise=16
  let ratio = (tq16 - tq6)/(10*per)
  let n = length(time)
  let qswing = vecmax(v(q)[n/2,n-1]) - vecmin(v(q)[n/2,n-1])
  let ok = (abs(ratio - 2) lt 0.02) * (qswing gt 0.9*$vsup)
  if $first = 1
    set first = 0
    set ratio_top = "$&ratio"
    meas tran trel when v(rst)=$&vh fall=1
    meas tran tq1 when v(q)=$&vh rise=1
    let first_edge = ceil((trel - 0.5*per)/per)
    let latency = floor((tq1 - 0.5*per)/per) - first_edge + 1
    let delay = 1e12*(tq1 - (floor((tq1 - 0.5*per)/per) + 0.5)*per)
    set latency = "$&latency"
    set delay = "$&delay"
    let tfrom = tq6
    let tto = tq16
    meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
    let power = -1e6*ivdd*$vsup
    set power = "$&power"
  else
    if $passing = 1
      if ok gt 0.5
        set fmax = "$f"
      else
        set passing = 0
      end
    end
  end
end
let ftop_ghz = $ftop/1e9
let fmax_ghz = $fmax/1e9
if $known = 1
  echo "ftop_ghz = $&ftop_ghz"
  echo "ratio_at_ftop = $ratio_top"
  echo "latency_cycles = $latency"
  echo "clk_to_q_ps = $delay"
  echo "power_uw = $power"
else
  echo "ftop_ghz = nan"
  echo "ratio_at_ftop = nan"
  echo "latency_cycles = nan"
  echo "clk_to_q_ps = nan"
  echo "power_uw = nan"
end
if $fmax = 0
  echo "fmax_ghz = nan"
else
  echo "fmax_ghz = $&fmax_ghz"
end
.endc
.end
