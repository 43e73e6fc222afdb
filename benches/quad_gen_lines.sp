quad_gen phase lines: series resistance of each drawn run, the phases' and the dac code lines'

* clocks held low, so the drivers sit still; a 1 A ac current into each far end
* returns through its run, and the drop along the run over that current is its resistance
vsup vdd 0 {vdd}
vss vss 0 0
vclk clk_lo2 0 0
vclkf clk_fs 0 0
vcode_a code_a 0 0
vcode_ab code_ab 0 {vdd}
vcode_b code_b 0 0
vcode_bb code_bb 0 {vdd}
xdut vdd vss clk_lo2 clk_fs ph1 ph2 ph3 ph4 ckf ckfb code_a code_ab code_b code_bb dac_a dac_ab dac_b dac_bb quad_gen
i1 0 ph1 dc 0 ac 1
i2 0 ph2 dc 0 ac 1
i3 0 ph3 dc 0 ac 1
i4 0 ph4 dc 0 ac 1
ia 0 dac_a dc 0 ac 1
iab 0 dac_ab dc 0 ac 1
ib 0 dac_b dc 0 ac 1
ibb 0 dac_bb dc 0 ac 1

.control
save v(ph1) v(ph2) v(ph3) v(ph4) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
+ v(dac_a) v(dac_ab) v(dac_b) v(dac_bb) v(xdut.sa) v(xdut.sab) v(xdut.sb) v(xdut.sbb)
ac lin 1 1k 1k
let r1 = real(v(ph1) - v(xdut.s1))
let r2 = real(v(ph2) - v(xdut.s2))
let r3 = real(v(ph3) - v(xdut.s3))
let r4 = real(v(ph4) - v(xdut.s4))
let ra = real(v(dac_a) - v(xdut.sa))
let rab = real(v(dac_ab) - v(xdut.sab))
let rb = real(v(dac_b) - v(xdut.sb))
let rbb = real(v(dac_bb) - v(xdut.sbb))
echo "line1_ohm = $&r1"
echo "line2_ohm = $&r2"
echo "line3_ohm = $&r3"
echo "line4_ohm = $&r4"
echo "line_a_ohm = $&ra"
echo "line_ab_ohm = $&rab"
echo "line_b_ohm = $&rb"
echo "line_bb_ohm = $&rbb"
compose lines values $&r1 $&r2 $&r3 $&r4 $&ra $&rab $&rb $&rbb
let worst = vecmax(lines)
echo "line_ohm = $&worst"
.endc
.end
