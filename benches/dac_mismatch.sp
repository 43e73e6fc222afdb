dac_cell halves against each other, for mismatch samples

.param ts = {1/578.56e6}

* one copy with its outputs held at the common mode, as the held copy of the dac bench
vsup vdd 0 {vdd}
xbias vdd 0 pbias pcas pdet bias
xdet 0 pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk clk_src clk 50
vup up_src 0 pulse(0 {vdd} 0.9n 50p 50p {ts-50p} {4*ts})
rup up_src up 50
vdn dn_src 0 pulse(0 {vdd} {0.9n+2*ts} 50p 50p {ts-50p} {4*ts})
rdn dn_src dn 50
* quad_gen as the source of the dac's clocks and code path, on its own supply, with
* clk_lo2 edges on the clk_fs edges and the phase and code runs' body capacitance
vsupq vddq 0 {vdd}
vlo lo_src 0 pulse(0 {vdd} 0.5n 50p 50p {ts/3-50p} {2*ts/3})
rlo lo_src lo 50
xquad vddq 0 lo clk ph1_ ph2_ ph3_ ph4_ ckf ckfb code_a code_ab code_b code_bb
+ dac_a dac_ab dac_b dac_bb quad_gen
cbody_ph1_ ph1_ 0 165f
cbody_ph2_ ph2_ 0 165f
cbody_ph3_ ph3_ 0 165f
cbody_ph4_ ph4_ 0 165f
cbody_a dac_a 0 165f
cbody_ab dac_ab 0 165f
cbody_b dac_b 0 165f
cbody_bb dac_bb 0 165f
xdut vdd 0 up dn pbias pcas outp outn ckf ckfb code_a code_ab code_b code_bb dac_a dac_ab dac_b dac_bb dac_cell
vmeter_p outp hold 0
vmeter_n outn hold 0
vhold hold 0 0.38

.option method=gear

.control
save v(vdd) v(clk) i(vmeter_p) i(vmeter_n) v(xdut.swa_p) v(xdut.swa_n) v(xdut.swb_p) v(xdut.swb_n)

* twenty-one clock periods for quad_gen's clock inputs to settle, then one tone period
* (+1, 0, -1, 0)
tran 2p 46.156n 0 5p
meas tran vsupply find v(vdd) at=1n
let half = 0.5*vsupply
set half = "$&half"
let t0 = 36.256n
set t0 = "$&t0"

* gate crossings: b moves to outp for +1 and back for 0, a moves to outn for -1 and back
let gb = v(xdut.swb_p) - v(xdut.swb_n)
let ga = v(xdut.swa_p) - v(xdut.swa_n)
meas tran cp when gb=0 fall=1 from=$t0
let u1 = cp + 0.5n
meas tran cz1 when gb=0 rise=1 from=$&u1
let u2 = cz1 + 0.5n
meas tran cm when ga=0 rise=1 from=$&u2
let u3 = cm + 0.5n
meas tran cz2 when ga=0 fall=1 from=$&u3

* levels over 0.7 ns in the middle of each code: +1 is i_a + i_b, 0 is i_a - i_b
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
let full = (ip - im)/2
let mismatch = iz/full*100
let full_ma = full*1e3
echo "full_scale_ma = $&full_ma"
echo "half_mismatch_pct = $&mismatch"

* 50% point of each half's current step, from the rising clk_fs edge that started it
let hp = (ip + iz)/2
let hm = (im + iz)/2
set hp = "$&hp"
set hm = "$&hm"
let v1 = cp - 0.2n
let v2 = cz1 - 0.2n
let v3 = cm - 0.2n
let v4 = cz2 - 0.2n
meas tran tb_on when idiff=$hp rise=1 from=$&v1
meas tran tb_off when idiff=$hp fall=1 from=$&v2
meas tran ta_off when idiff=$hm fall=1 from=$&v3
meas tran ta_on when idiff=$hm rise=1 from=$&v4
let w1 = cp - 3.4n
let w2 = cz1 - 3.4n
let w3 = cm - 3.4n
let w4 = cz2 - 3.4n
meas tran e1 when v(clk)=$half rise=1 from=$&w1
meas tran e2 when v(clk)=$half rise=1 from=$&w2
meas tran e3 when v(clk)=$half rise=1 from=$&w3
meas tran e4 when v(clk)=$half rise=1 from=$&w4
let b_rise = (tb_on - e1)*1e12
let b_fall = (tb_off - e2)*1e12
let a_fall = (ta_off - e3)*1e12
let a_rise = (ta_on - e4)*1e12
let skew = (a_rise + a_fall - b_rise - b_fall)/2
echo "half_a_rise_ps = $&a_rise"
echo "half_a_fall_ps = $&a_fall"
echo "half_b_rise_ps = $&b_rise"
echo "half_b_fall_ps = $&b_fall"
echo "half_skew_ps = $&skew"
.endc
.end
