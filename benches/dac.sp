dac_cell with the full tone

.param ts = {1/578.56e6}

* loaded copy: timing, common mode, power and headroom
vsup1 vdd1 0 {vdd}
xbias1 vdd1 0 pbias1 pcas1 pdet1 bias
* detector current source
xdet1 0 pdet1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclk1 clk_src1 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk1 clk_src1 clk1 50
* up and dn move 0.4 ns after the clock, as the sequencer's flip-flops do
vup1 up_src1 0 pulse(0 {vdd} 0.9n 50p 50p {ts-50p} {4*ts})
rup1 up_src1 up1 50
vdn1 dn_src1 0 pulse(0 {vdd} {0.9n+2*ts} 50p 50p {ts-50p} {4*ts})
rdn1 dn_src1 dn1 50
* quad_gen as the source of the dac's clocks and code path, on its own supply, with
* clk_lo2 edges on the clk_fs edges and the phase and code runs' body capacitance
vsupq1 vddq1 0 {vdd}
vlo1 lo_src1 0 pulse(0 {vdd} 0.5n 50p 50p {ts/3-50p} {2*ts/3})
rlo1 lo_src1 lo1 50
xquad1 vddq1 0 lo1 clk1 ph1_1 ph2_1 ph3_1 ph4_1 ckf1 ckfb1 code_a1 code_ab1 code_b1 code_bb1
+ dac_a1 dac_ab1 dac_b1 dac_bb1 quad_gen
cbody_ph1_1 ph1_1 0 165f
cbody_ph2_1 ph2_1 0 165f
cbody_ph3_1 ph3_1 0 165f
cbody_ph4_1 ph4_1 0 165f
cbody_a1 dac_a1 0 165f
cbody_ab1 dac_ab1 0 165f
cbody_b1 dac_b1 0 165f
cbody_bb1 dac_bb1 0 165f
xdut1 vdd1 0 up1 dn1 pbias1 pcas1 outp1 outn1 ckf1 ckfb1 code_a1 code_ab1 code_b1 code_bb1
+ dac_a1 dac_ab1 dac_b1 dac_bb1 dac_cell
rload outp1 outn1 100
cload_p outp1 0 1p
cload_n outn1 0 1p
cfilter_p outp1 0 3.5p
cfilter_n outn1 0 3.5p

* unit replicas at the same bias, for the saturation voltages, since the cells' own
* operating point can leave the retiming latches undecided
vreplica replica_drain 0 0.9
xreplica_source replica_mid pbias1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xreplica_cascode replica_drain pcas1 replica_mid replica_mid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* copy with its outputs held at the common mode, so that the load resistors' currents
* cancel in the difference of the two ammeters
vsup2 vdd2 0 {vdd}
xbias2 vdd2 0 pbias2 pcas2 pdet2 bias
xdet2 0 pdet2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclk2 clk_src2 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk2 clk_src2 clk2 50
vup2 up_src2 0 pulse(0 {vdd} 0.9n 50p 50p {ts-50p} {4*ts})
rup2 up_src2 up2 50
vdn2 dn_src2 0 pulse(0 {vdd} {0.9n+2*ts} 50p 50p {ts-50p} {4*ts})
rdn2 dn_src2 dn2 50
* quad_gen as the source of the dac's clocks and code path, on its own supply, with
* clk_lo2 edges on the clk_fs edges and the phase and code runs' body capacitance
vsupq2 vddq2 0 {vdd}
vlo2 lo_src2 0 pulse(0 {vdd} 0.5n 50p 50p {ts/3-50p} {2*ts/3})
rlo2 lo_src2 lo2 50
xquad2 vddq2 0 lo2 clk2 ph1_2 ph2_2 ph3_2 ph4_2 ckf2 ckfb2 code_a2 code_ab2 code_b2 code_bb2
+ dac_a2 dac_ab2 dac_b2 dac_bb2 quad_gen
cbody_ph1_2 ph1_2 0 165f
cbody_ph2_2 ph2_2 0 165f
cbody_ph3_2 ph3_2 0 165f
cbody_ph4_2 ph4_2 0 165f
cbody_a2 dac_a2 0 165f
cbody_ab2 dac_ab2 0 165f
cbody_b2 dac_b2 0 165f
cbody_bb2 dac_bb2 0 165f
xdut2 vdd2 0 up2 dn2 pbias2 pcas2 outp2 outn2 ckf2 ckfb2 code_a2 code_ab2 code_b2 code_bb2
+ dac_a2 dac_ab2 dac_b2 dac_bb2 dac_cell
vmeter_p outp2 hold 0
vmeter_n outn2 hold 0
vhold hold 0 0.38

* gear integration, since trapezoidal rings between the ammeters and the output capacitance
.option method=gear

.control
save v(vdd1) v(clk1) v(outp1) v(outn1) i(vsup1) i(vmeter_p) i(vmeter_n) v(pbias1) v(pcas1)
+ v(xdut1.swa_p) v(xdut1.swa_n) v(xdut1.swb_p) v(xdut1.swb_n)
+ v(xdut2.swa_p) v(xdut2.swa_n) v(xdut2.swb_p) v(xdut2.swb_n)
+ v(xdut1.xhalfa.drain) v(xdut1.xhalfa.tail) v(xdut1.xhalfb.drain) v(xdut1.xhalfb.tail)

* saturation voltages of the unit replicas
op
let vdsat_source = @m.xreplica_source.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_cascode = @m.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* thirty-four clock periods, so that quad_gen's clock inputs settle at the cold corners,
* measured from the twenty-sixth
tran 2p 58.77n 0 5p
meas tran vsupply find v(vdd1) at=1n
let half = 0.5*vsupply
set half = "$&half"
let t0 = 43.24n
set t0 = "$&t0"

* the held copy's gate crossings mark the steps: b moves to outp for +1, back for 0,
* a moves to outn for -1, back for 0
let gb2 = v(xdut2.swb_p) - v(xdut2.swb_n)
let ga2 = v(xdut2.swa_p) - v(xdut2.swa_n)
meas tran cp when gb2=0 fall=1 from=$t0
let u1 = cp + 0.5n
meas tran cz1 when gb2=0 rise=1 from=$&u1
let u2 = cz1 + 0.5n
meas tran cm when ga2=0 rise=1 from=$&u2
let u3 = cm + 0.5n
meas tran cz2 when ga2=0 fall=1 from=$&u3

* current levels, each read over 0.7 ns in the middle of its code
let idiff = i(vmeter_p) - i(vmeter_n)
let a1 = cp + 0.5n
let b1 = cp + 1.2n
let a2 = cz1 + 0.5n
let b2 = cz1 + 1.2n
let a3 = cm + 0.5n
let b3 = cm + 1.2n
meas tran ip avg idiff from=$&a1 to=$&b1
meas tran iz avg idiff from=$&a2 to=$&b2
meas tran im avg idiff from=$&a3 to=$&b3
let i_plus = ip*1e3
let i_zero = iz*1e3
let i_minus = im*1e3
echo "i_plus_ma = $&i_plus"
echo "i_zero_ma = $&i_zero"
echo "i_minus_ma = $&i_minus"

* gate crossing to the 50% point of each current step, mean of the four steps
* gate feedthrough kicks the current against the step first, so the first crossing
* in the step's direction is the step
let hp = (ip + iz)/2
let hm = (im + iz)/2
set hp = "$&hp"
set hm = "$&hm"
let v1 = cp - 0.2n
let v2 = cz1 - 0.2n
let v3 = cm - 0.2n
let v4 = cz2 - 0.2n
meas tran tp when idiff=$hp rise=1 from=$&v1
meas tran tz1 when idiff=$hp fall=1 from=$&v2
meas tran tm when idiff=$hm fall=1 from=$&v3
meas tran tz2 when idiff=$hm rise=1 from=$&v4
let g2c = (tp - cp + tz1 - cz1 + tm - cm + tz2 - cz2)*0.25e12
echo "gate_to_current_ps = $&g2c"

* rising clk_fs pin edge to the gate crossing of the loaded copy, which follows it by
* the capture, the register's next ck edge half a period later and the code path
let gb1 = v(xdut1.swb_p) - v(xdut1.swb_n)
let ga1 = v(xdut1.swa_p) - v(xdut1.swa_n)
meas tran k1 when gb1=0 fall=1 from=$t0
meas tran k2 when gb1=0 rise=1 from=$&k1
meas tran k3 when ga1=0 rise=1 from=$&k2
meas tran k4 when ga1=0 fall=1 from=$&k3
let w1 = k1 - 3.4n
let w2 = k2 - 3.4n
let w3 = k3 - 3.4n
let w4 = k4 - 3.4n
meas tran e1 when v(clk1)=$half rise=1 from=$&w1
meas tran e2 when v(clk1)=$half rise=1 from=$&w2
meas tran e3 when v(clk1)=$half rise=1 from=$&w3
meas tran e4 when v(clk1)=$half rise=1 from=$&w4
let c2e = (k1 - e1 + k2 - e2 + k3 - e3 + k4 - e4)*0.25e12
echo "clk_to_edge_ps = $&c2e"
let spread = (k1 - e1 - k2 + e2)*1e12
echo "edge_b_fall_minus_rise_ps = $&spread"
meas tran lowa find v(xdut1.swa_p) when ga1=0 rise=1 from=$&k2
meas tran lowb find v(xdut1.swb_p) when gb1=0 fall=1 from=$t0
echo "crossing_a_v = $&lowa"
echo "crossing_b_v = $&lowb"

* the bias cell starts from its operating point, which has been seen to land off its
* settled state, so its drift over the run is printed as a check
meas tran pbias_start find v(pbias1) at=5n
meas tran pbias_end find v(pbias1) at=58n
let drift = (pbias_end - pbias_start)*1e3
echo "pbias_drift_mv = $&drift"

* common mode and power over one tone period
meas tran vp avg v(outp1) from=$t0 to=50.156n
meas tran vn avg v(outn1) from=$t0 to=50.156n
let vcm = (vp + vn)/2
echo "vcm_v = $&vcm"
meas tran isup avg i(vsup1) from=$t0 to=50.156n
let pwr = -isup*vsupply*1e3
echo "dac_mw = $&pwr"

* headroom over the tone period, lowest drain-source voltage less the replica's vdsat
let sda = v(vdd1) - v(xdut1.xhalfa.drain)
let sdb = v(vdd1) - v(xdut1.xhalfb.drain)
let cda = v(xdut1.xhalfa.drain) - v(xdut1.xhalfa.tail)
let cdb = v(xdut1.xhalfb.drain) - v(xdut1.xhalfb.tail)
meas tran msa min sda from=$t0 to=50.156n
meas tran msb min sdb from=$t0 to=50.156n
meas tran mca min cda from=$t0 to=50.156n
meas tran mcb min cdb from=$t0 to=50.156n
let ms = msa
if msb < ms
  let ms = msb
end
let mc = mca
if mcb < mc
  let mc = mcb
end
let margin_source = (ms - op1.vdsat_source)*1e3
let margin_cascode = (mc - op1.vdsat_cascode)*1e3
echo "margin_source_mv = $&margin_source"
echo "margin_cascode_mv = $&margin_cascode"
.endc
.end
