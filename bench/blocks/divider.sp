divider block bench: div2 and the 2/3 chain at 800 MHz for P = 4 to 8, latency after reset

.include $ROOT/spice/divider.spice

.param fclk=800e6
.param tclk={1/fclk}
.param tedge=50p
.param trelease={4.95*tclk}
.param b0=0
.param b1=0
.param b2=0
.param b3=1

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}

* CLOCK
vclk clksrc 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
xclk clksrc VSS VSS VDDL VDDL clk sky130_fd_sc_hd__inv_4

* RESET AND DIVIDE CODE
vrst rstsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
xrst rstsrc VSS VSS VDDL VDDL rst sky130_fd_sc_hd__buf_2
vb0 b0src 0 {b0*vdd}
vb1 b1src 0 {b1*vdd}
vb2 b2src 0 {b2*vdd}
vb3 b3src 0 {b3*vdd}
xb0 b0src VSS VSS VDDL VDDL prog0 sky130_fd_sc_hd__buf_2
xb1 b1src VSS VSS VDDL VDDL prog1 sky130_fd_sc_hd__buf_2
xb2 b2src VSS VSS VDDL VDDL prog2 sky130_fd_sc_hd__buf_2
xb3 b3src VSS VSS VDDL VDDL prog3 sky130_fd_sc_hd__buf_2

* DIVIDE BY TWO AND THE CHAIN
xdiv2 VDD VSS clk rst q div2
xdut VDD VSS q rst prog0 prog1 prog2 prog3 fb_clk divider

* LOADS: PFD INPUT AND GRAY COUNTER CLOCK
xpfd0 fb_clk VDDL VSS VSS VDDL VDDL pfd0 sky130_fd_sc_hd__nand2_1
xpfd1 fb_clk VDDL VSS VSS VDDL VDDL pfd1 sky130_fd_sc_hd__nand2_1
xcnt fb_clk cntq VDDL VSS VSS VDDL VDDL cntq sky130_fd_sc_hd__dfrtp_1

.control
op
let vsup = v(VDD)
set vsup = "$&vsup"

* PERIOD AND LATENCY FOR ONE RUN
* After 82 cycles a square wave is spliced onto fb_clk, so the edge measures always find edges and a dead divider shows as a wrong ratio.
setplot const
let plist = vector(5) + 4
let fsweep = vector(6)
let fsweep[0] = 1.2e9
let fsweep[1] = 1.45e9
let fsweep[2] = 1.65e9
let fsweep[3] = 1.85e9
let fsweep[4] = 2.4e9
let fsweep[5] = 3.0e9
let fmax = 0
let passing = 1

let k = 0
while k lt 11
  if k lt 5
    let pv = plist[k]
    let fv = 0.8e9
  else
    let pv = 7
    let fv = fsweep[k - 5]
  end
  let nv = 2*pv
  set pv = "$&pv"
  set nv = "$&nv"
  set f = "$&fv"
  let bit0 = pv % 2
  let bit1 = floor(pv/2) % 2
  let bit2 = floor(pv/4) % 2
  let bit3 = floor(pv/8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam fclk = $f
  reset
  let step = 0.02/$f
  let stop = 88/$f
  tran $&step $&stop

  let per = 1/$f
  let vh = 0.5*$vsup
  let tcut = 82*per
  let fbx = v(fb_clk)*(time lt tcut) + $vsup*(time ge tcut)*(sin(50.27*time/per) gt 0)
  meas tran trel when v(rst)=$&vh fall=1
  meas tran t0 when v(clk)=$&vh rise=1
  meas tran tfb1 when fbx=$&vh rise=1
  meas tran tfb4 when fbx=$&vh rise=4
  let ratio = (tfb4 - tfb1)/(3*per)
  let first_edge = ceil((trel - t0)/per)
  let last_edge = floor((tfb1 - t0)/per)
  let latency = last_edge - first_edge + 1
  let delay = 1e12*(tfb1 - t0 - last_edge*per)
  let ok = abs(ratio - $nv) lt 0.05
  set ratio = "$&ratio"
  set latency = "$&latency"
  set delay = "$&delay"
  set ok = "$&ok"
  if k = 4
    let tfrom = tfb1
    meas tran ivdd avg i(vdd) from=$&tfrom to=$&tfb4
    let power = -1e6*ivdd*$vsup
    set power = "$&power"
  end

  setplot const
  if k lt 5
    echo "ratio_p$pv = $ratio"
    echo "latency_cycles_p$pv = $latency"
    echo "fb_delay_ps_p$pv = $delay"
  else
    if passing gt 0.5
      if $ok lt 0.5
        let passing = 0
      end
      if passing gt 0.5
        let fmax = $f
      end
    end
  end
  let k = k + 1
end
let fmax_ghz = fmax/1e9
echo "power_p8_uw = $power"
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
