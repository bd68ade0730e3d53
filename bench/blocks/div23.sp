div23 block bench: 2/3 cell at its top frequency, both moduli, with reset

.param fclk=0.725e9
.param tclk={1/fclk}
.param tedge=50p
.param trelease={4.95*tclk}
.param pval=0

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}

* CLOCK, RESET AND CONTROLS
vclk clksrc 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
xrst rstsrc VSS VSS VDDL VDDL rst sky130_fd_sc_hd__buf_2
vp psrc 0 {pval*vdd}
xp psrc VSS VSS VDDL VDDL p sky130_fd_sc_hd__buf_2
xmod VDDL VSS VSS VDDL VDDL modin sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
* modin is held high, as in the last cell of a chain, so p alone picks divide by 2 or 3.
xdut VDD VSS clk rst modin p out modout div23

* NEXT STAGES: THE FOLLOWING CELL AND THE PREVIOUS CELL'S GATE
xnext VDDL VSS out rst VDDL VSS out1 mod1 div23
xprev modout VDDL VSS VSS VDDL VDDL prevd sky130_fd_sc_hd__nand2_1

* CORNER
.include $ROOT/bench/blocks/ring_top.spice

.control
* TOP FREQUENCY
* The cell's top input frequency is 0.6 times the ring's top, half of what div2 must take.
op
let vsup = v(VDD)
let process = v(process)
let temp = v(temperature)
let ring = v(ring_top)

* At a corner outside the table the run at the top still goes ahead, at 0.5 GHz, so that the
* sweep keeps its shape, and its figures print as nan.
set known = 1
let ftop = 0.6*ring
if ring = 0
  echo "div23 bench: no ring frequency for this corner (process switch $&process V, $&vsup V, $&temp C)"
  set known = 0
  let ftop = 0.5e9
end
set vsup = "$&vsup"
set ftop = "$&ftop"
set fmax = 0
set passing = 1
set first = 1

* RATIO FROM NINE OUTPUT PERIODS, BOTH MODULI
* After 46 cycles a square wave is spliced onto out, so the edge measures always find edges and a cell that stops shows as a wrong ratio.
foreach f $ftop 0.55e9 0.725e9 0.9e9 1.1e9 1.3e9 1.5e9 1.8e9 2.1e9
  set okboth = 1
  foreach pv 0 1
    alterparam fclk = $f
    alterparam pval = $pv
    reset
    let step = 0.02/$f
    let stop = 50/$f
    tran $&step $&stop
    let per = 1/$f
    let vh = 0.5*$vsup
    let tcut = 46*per
    let outx = v(out)*(time lt tcut) + $vsup*(time ge tcut)*(sin(50.27*time/per) gt 0)
    meas tran tq3 when outx=$&vh rise=3
    meas tran tq12 when outx=$&vh rise=12
    let ratio = (tq12 - tq3)/(9*per)
    let n = length(time)
    let qswing = vecmax(v(out)[n/2,n-1]) - vecmin(v(out)[n/2,n-1])
    let ok = (abs(ratio - 2 - $pv) lt 0.02) * (qswing gt 0.9*$vsup)
    if ok lt 0.5
      set okboth = 0
    end
    if $first = 1
      set ratio_p$pv = "$&ratio"
      if $pv = 1
        meas tran trel when v(rst)=$&vh fall=1
        meas tran tq1 when v(out)=$&vh rise=1
        let first_edge = ceil((trel - 0.5*per)/per)
        let latency = floor((tq1 - 0.5*per)/per) - first_edge + 1
        let delay = 1e12*(tq1 - (floor((tq1 - 0.5*per)/per) + 0.5)*per)
        set latency = "$&latency"
        set delay = "$&delay"
        meas tran tm1 when v(modout)=$&vh rise=2
        meas tran tm2 when v(modout)=$&vh fall=1 td=$&tm1
        let width = (tm2 - tm1)/per
        set width = "$&width"
        let tfrom = tq3
        let tto = tq12
        meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
        let power = -1e6*ivdd*$vsup
        set power = "$&power"
      end
    end
  end
  if $first = 1
    set first = 0
  else
    if $passing = 1
      if $okboth = 1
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
  echo "ratio_p0 = $ratio_p0"
  echo "ratio_p1 = $ratio_p1"
  echo "modout_high_cycles = $width"
  echo "latency_cycles_p1 = $latency"
  echo "clk_to_out_ps = $delay"
  echo "power_uw = $power"
else
  echo "ftop_ghz = nan"
  echo "ratio_p0 = nan"
  echo "ratio_p1 = nan"
  echo "modout_high_cycles = nan"
  echo "latency_cycles_p1 = nan"
  echo "clk_to_out_ps = nan"
  echo "power_uw = nan"
end
if $fmax = 0
  echo "fmax_ghz = nan"
else
  echo "fmax_ghz = $&fmax_ghz"
end
.endc
.end
