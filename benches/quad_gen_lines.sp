quad_gen phase lines: series resistance of each drawn run

* clock held low, so the drivers sit still; a 1 A ac current into each far end
* returns through its run, and the drop along the run over that current is its resistance
vsup vdd 0 {vdd}
vss vss 0 0
vclk clk_lo2 0 0
xdut vdd vss clk_lo2 ph1 ph2 ph3 ph4 quad_gen
i1 0 ph1 dc 0 ac 1
i2 0 ph2 dc 0 ac 1
i3 0 ph3 dc 0 ac 1
i4 0 ph4 dc 0 ac 1

.control
save v(ph1) v(ph2) v(ph3) v(ph4) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
ac lin 1 1k 1k
let r1 = real(v(ph1) - v(xdut.s1))
let r2 = real(v(ph2) - v(xdut.s2))
let r3 = real(v(ph3) - v(xdut.s3))
let r4 = real(v(ph4) - v(xdut.s4))
echo "line1_ohm = $&r1"
echo "line2_ohm = $&r2"
echo "line3_ohm = $&r3"
echo "line4_ohm = $&r4"
compose lines values $&r1 $&r2 $&r3 $&r4
let worst = vecmax(lines)
echo "line_ohm = $&worst"
.endc
.end
