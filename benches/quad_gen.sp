quad_gen phases into the filter switches

.param tlo = 2.30458n
.param tck = {tlo/2}

vsup vdd 0 {vdd}
vss vss 0 0
* ammeter for the stages in npath, which share the supply
vmeter vdd vdd_npath 0

* clk_lo2 and clk_fs through 50 ohm, 50 ps edges, meeting at the pins
vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p {tck/2-50p} {tck})
rclk clk_src clk_lo2 50
vclkf clkf_src 0 pulse(0 {vdd} 0.2n 50p 50p {0.75*tck-50p} {1.5*tck})
rclkf clkf_src clk_fs 50

* zero code held, so the dac register and its drivers sit still
vcode_a code_a 0 0
vcode_ab code_ab 0 {vdd}
vcode_b code_b 0 0
vcode_bb code_bb 0 {vdd}
cckf ckf vss 30f
cckfb ckfb vss 30f

xdut vdd vss clk_lo2 clk_fs ph1 ph2 ph3 ph4 ckf ckfb code_a code_ab code_b code_bb dac_a dac_ab dac_b dac_bb quad_gen

* body capacitance of the phase and code runs: the extraction keeps no wiring capacitance
* under a metal resistor's marker, so 1.5 mm of 3 um metal 3 at 0.11 ff/um stands in
* at each far end
cbody1 ph1 vss 165f
cbody2 ph2 vss 165f
cbody3 ph3 vss 165f
cbody4 ph4 vss 165f
cbody_a dac_a vss 165f
cbody_ab dac_ab vss 165f
cbody_b dac_b vss 165f
cbody_bb dac_bb vss 165f

* the filter as load, both sides held at its common mode
vcm cm 0 0.38
xfilter vdd_npath vss cm cm ph1 ph2 ph3 ph4 npath

* threshold probe, 128 fingers of 7 um as in the switch, at the same common mode and body
* vth is the gate voltage above cm at 100 nA x W/L with 50 mV across the channel. The probe
* carries mult with its m, so a mismatch sample draws the threshold of a whole switch and
* not that of one finger, which would move the conduction level by about 7 mV a sample.
* The gate ramps slowly during the transient, because a dc sweep of the whole deck
* falls into gmin stepping at every point at the cold corners.
vgt gt 0 pwl(0 0.5 46.137n 1.4)
vdt dt 0 0.43
xvt dt gt cm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 m=128 mult=128

.control
save v(clk_lo2) v(vdd) i(vsup) i(vmeter) i(vdt) v(gt) v(xfilter.g1) v(xfilter.g2) v(xfilter.g3) v(xfilter.g4) v(xdut.ck) v(xdut.ckb)

* twenty lo periods, so that the clock input's coupling settles at the cold corners,
* measured over the last four
tran 2p 46.137n 0 5p
meas tran vgon find v(gt) when i(vdt)=-597.3u
let vth = vgon - 0.38
let lvl = vgon
set lvl = "$&lvl"
echo "switch_vth_v = $&vth"
echo "conduction_level_v = $lvl"
let t0 = 36.937n
set t0 = "$&t0"
meas tran vsupply find v(vdd) at=1n
let l20 = 0.2*vsupply
let l80 = 0.8*vsupply
let half = 0.5*vsupply
set l20 = "$&l20"
set l80 = "$&l80"
set half = "$&half"

meas tran r1 when v(xfilter.g1)=$lvl rise=1 from=$t0
meas tran r2 when v(xfilter.g2)=$lvl rise=1 from=$t0
meas tran r3 when v(xfilter.g3)=$lvl rise=1 from=$t0
meas tran r4 when v(xfilter.g4)=$lvl rise=1 from=$t0
meas tran f1 when v(xfilter.g1)=$lvl fall=1 from=$&r1
meas tran f2 when v(xfilter.g2)=$lvl fall=1 from=$&r2
meas tran f3 when v(xfilter.g3)=$lvl fall=1 from=$&r3
meas tran f4 when v(xfilter.g4)=$lvl fall=1 from=$&r4
let sf1 = f1 - 0.25n
meas tran n2 when v(xfilter.g2)=$lvl rise=1 from=$&sf1
let sf2 = f2 - 0.25n
meas tran n3 when v(xfilter.g3)=$lvl rise=1 from=$&sf2
let sf3 = f3 - 0.25n
meas tran n4 when v(xfilter.g4)=$lvl rise=1 from=$&sf3
let sf4 = f4 - 0.25n
meas tran n1 when v(xfilter.g1)=$lvl rise=1 from=$&sf4

let w1 = (f1 - r1)*1e12
let w2 = (f2 - r2)*1e12
let w3 = (f3 - r3)*1e12
let w4 = (f4 - r4)*1e12
let h12 = (n2 - f1)*1e12
let h23 = (n3 - f2)*1e12
let h34 = (n4 - f3)*1e12
let h41 = (n1 - f4)*1e12
echo "ph1_width_ps = $&w1"
echo "ph2_width_ps = $&w2"
echo "ph3_width_ps = $&w3"
echo "ph4_width_ps = $&w4"
echo "handover_12_ps = $&h12"
echo "handover_23_ps = $&h23"
echo "handover_34_ps = $&h34"
echo "handover_41_ps = $&h41"

* 20-80% edges at the switch gates, each rise after its fall and each fall after its rise,
* so that no edge is caught halfway at t0
meas tran a1 trig v(xfilter.g1) val=$l20 rise=1 from=$&f1 targ v(xfilter.g1) val=$l80 rise=1 from=$&f1
meas tran a2 trig v(xfilter.g2) val=$l20 rise=1 from=$&f2 targ v(xfilter.g2) val=$l80 rise=1 from=$&f2
meas tran a3 trig v(xfilter.g3) val=$l20 rise=1 from=$&f3 targ v(xfilter.g3) val=$l80 rise=1 from=$&f3
meas tran a4 trig v(xfilter.g4) val=$l20 rise=1 from=$&f4 targ v(xfilter.g4) val=$l80 rise=1 from=$&f4
meas tran b1 trig v(xfilter.g1) val=$l80 fall=1 from=$&r1 targ v(xfilter.g1) val=$l20 fall=1 from=$&r1
meas tran b2 trig v(xfilter.g2) val=$l80 fall=1 from=$&r2 targ v(xfilter.g2) val=$l20 fall=1 from=$&r2
meas tran b3 trig v(xfilter.g3) val=$l80 fall=1 from=$&r3 targ v(xfilter.g3) val=$l20 fall=1 from=$&r3
meas tran b4 trig v(xfilter.g4) val=$l80 fall=1 from=$&r4 targ v(xfilter.g4) val=$l20 fall=1 from=$&r4
let edge = a1
if a2 > edge
  let edge = a2
end
if a3 > edge
  let edge = a3
end
if a4 > edge
  let edge = a4
end
if b1 > edge
  let edge = b1
end
if b2 > edge
  let edge = b2
end
if b3 > edge
  let edge = b3
end
if b4 > edge
  let edge = b4
end
let edge = edge*1e12
echo "edge_2080_ps = $&edge"

* pin edges to phase boundaries, where adjacent gates cross
* the rising pin edge moves i (boundaries 4-1 and 2-3), the falling one moves q
let d12 = v(xfilter.g1) - v(xfilter.g2)
let d23 = v(xfilter.g2) - v(xfilter.g3)
let d34 = v(xfilter.g3) - v(xfilter.g4)
let d41 = v(xfilter.g4) - v(xfilter.g1)
let u1 = r1 + 0.1n
let u2 = r2 + 0.1n
let u3 = r3 + 0.1n
let u4 = r4 + 0.1n
meas tran x12 when d12=0 fall=1 from=$&u1
meas tran x23 when d23=0 fall=1 from=$&u2
meas tran x34 when d34=0 fall=1 from=$&u3
meas tran x41 when d41=0 fall=1 from=$&u4
let w12 = x12 - 1.15n
let w23 = x23 - 1.15n
let w34 = x34 - 1.15n
let w41 = x41 - 1.15n
meas tran p12 when v(clk_lo2)=$half fall=1 from=$&w12
meas tran p23 when v(clk_lo2)=$half rise=1 from=$&w23
meas tran p34 when v(clk_lo2)=$half fall=1 from=$&w34
meas tran p41 when v(clk_lo2)=$half rise=1 from=$&w41
let lo_rise = (x23 - p23 + x41 - p41)*0.5e12
let lo_fall = (x12 - p12 + x34 - p34)*0.5e12
echo "lo_rise_to_boundary_ps = $&lo_rise"
echo "lo_fall_to_boundary_ps = $&lo_fall"

* the divider's clock pair: its swing over the last four lo periods, and the high time of
* each half of the pair over one ck period at half the supply
meas tran ckmax max v(xdut.ck) from=$t0 to=46.137n
meas tran ckmin min v(xdut.ck) from=$t0 to=46.137n
meas tran ckbmax max v(xdut.ckb) from=$t0 to=46.137n
meas tran ckbmin min v(xdut.ckb) from=$t0 to=46.137n
let ckswing = (ckmax - ckmin)/vsupply*100
let ckbswing = (ckbmax - ckbmin)/vsupply*100
let swing = ckswing
if ckbswing < swing
  let swing = ckbswing
end
echo "clock_swing_pct = $&swing"
meas tran cr when v(xdut.ck)=$half rise=1 from=$t0
meas tran cf when v(xdut.ck)=$half fall=1 from=$&cr
meas tran cr2 when v(xdut.ck)=$half rise=1 from=$&cf
meas tran br when v(xdut.ckb)=$half rise=1 from=$t0
meas tran bf when v(xdut.ckb)=$half fall=1 from=$&br
meas tran br2 when v(xdut.ckb)=$half rise=1 from=$&bf
let ckhigh = (cf - cr)/(cr2 - cr)*100
let ckbhigh = (bf - br)/(br2 - br)*100
echo "ck_high_pct = $&ckhigh"
echo "ckb_high_pct = $&ckbhigh"

* power over four lo periods
meas tran isup avg i(vsup) from=$t0 to=46.137n
let pwr = -isup*vsupply*1e3
echo "quad_gen_mw = $&pwr"
meas tran istages avg i(vmeter) from=$t0 to=46.137n
let pstages = istages*vsupply*1e3
echo "npath_stages_mw = $&pstages"

* cpu seconds of the run
rusage time
.endc
.end
