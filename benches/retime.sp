retime: dac retiming margins and the dac edges against the phase boundaries, full tone

.param ts={1/578.56e6}
.param tlo2={ts/1.5}
* clk_lo2 and clk_fs edges meet at the pins
.param skew=0
.include design/rfdac.spice

vdd vdd 0 {vdd}

* clocks through 50 ohm, 50 ps edges
vclk_fs clk_fs_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk_fs clk_fs_source clk_fs 50
vclk_lo2 clk_lo2_source 0 pulse(0 {vdd} {0.5n+3*tlo2-skew} 50p 50p {tlo2/2-50p} {tlo2})
rclk_lo2 clk_lo2_source clk_lo2 50

* reset for two cycles, then full tone
vrst_n rst_n_source 0 pwl(0 0 {0.5n+2.5*ts} 0 {0.5n+2.5*ts+50p} {vdd})
rrst_n rst_n_source rst_n 50
rmode1 vdd mode1 50
rmode0 mode0 0 50
rdata_up data_up 0 50
rdata_dn data_dn 0 50

xseq vdd 0 clk_fs rst_n mode1 mode0 data_up data_dn up dn sequencer
xdut vdd 0 clk_fs clk_lo2 up dn outp outn test rfdac_analog

* pa driver input and test pin
rload outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p
ctest test 0 2p

* the klu solver takes a quarter off a whole-circuit run
.option klu

.control
save v(xdut.ckf) v(xdut.ckfb) v(xdut.xquad.ckr) v(xdut.xquad.ckbr)
+ v(xdut.xdac.minus) v(xdut.xdac.minusb) v(xdut.xdac.plus) v(xdut.xdac.plusb)
+ v(xdut.code_a) v(xdut.code_ab) v(xdut.code_b) v(xdut.code_bb)
+ v(xdut.xdac.swa_p) v(xdut.xdac.swa_n) v(xdut.xdac.swb_p) v(xdut.xdac.swb_n)
+ v(xdut.xnpath.g1) v(xdut.xnpath.g2) v(xdut.xnpath.g3) v(xdut.xnpath.g4) v(vdd)

* seventeen common periods, the last four and a half measured, once the clock inputs'
* coupling has settled at the cold corners
tran 5p 58.741n 0 10p
let t0 = 42.741n
set t0 = "$&t0"
let ts = 1.72843e-9
meas tran vsupply find v(vdd) at=1n
let half = 0.5*vsupply
set half = "$&half"

* capture margins at the dac's master latches, which close as ckf falls through ckfb;
* each rail of both halves counts, the latest settle for setup and the earliest change for hold
let clock = v(xdut.ckf) - v(xdut.ckfb)
let setup = 1
let hold = 1
let k = 1
while k <= 8
  set kk = "$&k"
  meas tran te when clock=0 fall=$kk from=$t0
  let back = te - 4*ts
  set back = "$&back"
  set at = "$&te"
  meas tran sa when v(xdut.xdac.minus)=$half cross=last from=$back to=$at
  meas tran sb when v(xdut.xdac.minusb)=$half cross=last from=$back to=$at
  meas tran sc when v(xdut.xdac.plus)=$half cross=last from=$back to=$at
  meas tran sd when v(xdut.xdac.plusb)=$half cross=last from=$back to=$at
  meas tran ha when v(xdut.xdac.minus)=$half cross=1 from=$at
  meas tran hb when v(xdut.xdac.minusb)=$half cross=1 from=$at
  meas tran hc when v(xdut.xdac.plus)=$half cross=1 from=$at
  meas tran hd when v(xdut.xdac.plusb)=$half cross=1 from=$at
  let settled = sa
  if sb > settled
    let settled = sb
  end
  if sc > settled
    let settled = sc
  end
  if sd > settled
    let settled = sd
  end
  let moved = ha
  if hb < moved
    let moved = hb
  end
  if hc < moved
    let moved = hc
  end
  if hd < moved
    let moved = hd
  end
  if te - settled < setup
    let setup = te - settled
  end
  if moved - te < hold
    let hold = moved - te
  end
  let k = k + 1
end
let capture_setup = setup
let capture_hold = hold

* register margins in quad_gen, whose masters close on both edges of the delayed clock pair,
* so that every edge counts, the one after each code change for setup and the one before it for hold
let clock = v(xdut.xquad.ckr) - v(xdut.xquad.ckbr)
let setup = 1
let hold = 1
let k = 1
while k <= 12
  set kk = "$&k"
  meas tran te when clock=0 cross=$kk from=$t0
  let back = te - 4*ts
  set back = "$&back"
  set at = "$&te"
  meas tran sa when v(xdut.code_a)=$half cross=last from=$back to=$at
  meas tran sb when v(xdut.code_ab)=$half cross=last from=$back to=$at
  meas tran sc when v(xdut.code_b)=$half cross=last from=$back to=$at
  meas tran sd when v(xdut.code_bb)=$half cross=last from=$back to=$at
  meas tran ha when v(xdut.code_a)=$half cross=1 from=$at
  meas tran hb when v(xdut.code_ab)=$half cross=1 from=$at
  meas tran hc when v(xdut.code_b)=$half cross=1 from=$at
  meas tran hd when v(xdut.code_bb)=$half cross=1 from=$at
  let settled = sa
  if sb > settled
    let settled = sb
  end
  if sc > settled
    let settled = sc
  end
  if sd > settled
    let settled = sd
  end
  let moved = ha
  if hb < moved
    let moved = hb
  end
  if hc < moved
    let moved = hc
  end
  if hd < moved
    let moved = hd
  end
  if te - settled < setup
    let setup = te - settled
  end
  if moved - te < hold
    let hold = moved - te
  end
  let k = k + 1
end
let register_setup = setup
let register_hold = hold

let capture_setup_ps = capture_setup*1e12
let capture_hold_ps = capture_hold*1e12
let register_setup_ps = register_setup*1e12
let register_hold_ps = register_hold*1e12
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "register_setup_ps = $&register_setup_ps"
echo "register_hold_ps = $&register_hold_ps"
let setup_ps = capture_setup_ps
if register_setup_ps < setup_ps
  let setup_ps = register_setup_ps
end
let hold_ps = capture_hold_ps
if register_hold_ps < hold_ps
  let hold_ps = register_hold_ps
end
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

* dac edges, where a switch-gate pair crosses, against the phase boundaries, where g_k
* falls through g_k+1. The boundary nearest an edge is found from the first rise of each
* phase after half a phase width before the edge, since the boundaries are a phase width apart.
let da = v(xdut.xdac.swa_p) - v(xdut.xdac.swa_n)
let db = v(xdut.xdac.swb_p) - v(xdut.xdac.swb_n)
let d1 = v(xdut.xnpath.g1) - v(xdut.xnpath.g2)
let d2 = v(xdut.xnpath.g2) - v(xdut.xnpath.g3)
let d3 = v(xdut.xnpath.g3) - v(xdut.xnpath.g4)
let d4 = v(xdut.xnpath.g4) - v(xdut.xnpath.g1)
let total = 0
let count = 0
let k = 1
while k <= 2
  set kk = "$&k"
  meas tran ea1 when da=0 rise=$kk from=$t0
  meas tran ea2 when da=0 fall=$kk from=$t0
  meas tran eb1 when db=0 rise=$kk from=$t0
  meas tran eb2 when db=0 fall=$kk from=$t0
  let edges = vector(4)
  let edges[0] = ea1
  let edges[1] = ea2
  let edges[2] = eb1
  let edges[3] = eb2
  let j = 0
  while j < 4
    let edge = edges[j]
    let start = edge - 0.34e-9
    set start = "$&start"
    meas tran r1 when v(xdut.xnpath.g2)=$half rise=1 from=$start
    meas tran r2 when v(xdut.xnpath.g3)=$half rise=1 from=$start
    meas tran r3 when v(xdut.xnpath.g4)=$half rise=1 from=$start
    meas tran r4 when v(xdut.xnpath.g1)=$half rise=1 from=$start
    let u1 = r1 - 0.1e-9
    let u2 = r2 - 0.1e-9
    let u3 = r3 - 0.1e-9
    let u4 = r4 - 0.1e-9
    meas tran b1 when d1=0 fall=1 from=$&u1
    meas tran b2 when d2=0 fall=1 from=$&u2
    meas tran b3 when d3=0 fall=1 from=$&u3
    meas tran b4 when d4=0 fall=1 from=$&u4
    let offset = edge - b1
    if abs(edge - b2) < abs(offset)
      let offset = edge - b2
    end
    if abs(edge - b3) < abs(offset)
      let offset = edge - b3
    end
    if abs(edge - b4) < abs(offset)
      let offset = edge - b4
    end
    let total = total + offset
    let count = count + 1
    let j = j + 1
  end
  let k = k + 1
end
let offset_ps = total/count*1e12
echo "edge_offset_ps = $&offset_ps"

* cpu seconds of the run
rusage time
.endc
.end
