bias unit current and i*r_l over temperature

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xdut vdd 0 pbias pcas pdet bias

* dac unit at the output common mode
xsource src pbias vload vload sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode out pcas src src sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
vout out 0 0.4

* dac unit at the highest output
xsource_peak src_peak pbias vload vload sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode_peak out_peak pcas src_peak src_peak sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
vpeak out_peak 0 0.6

* detector unit
xdetector det pdet vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdet det 0 0.6

* r_l as in dac_cell, 40 strips of 1.41 x 7.7 um
xload rl 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40
iload 0 rl 1m

.control
* at the corner temperature
op
let iref = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[id]*1e6
let power = -i(vdd)*v(vdd)*1e6
let margin = (v(vload) - v(src_peak) - @m.xsource_peak.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let cascode_margin = (v(src_peak) - v(out_peak) - @m.xcascode_peak.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
echo "iref_ua = $&iref"
echo "bias_uw = $&power"
echo "pcas_margin_mv = $&margin"
echo "cascode_margin_mv = $&cascode_margin"

* sweep the die temperature at this corner's process and supply
foreach t -40 27 125
  option temp=$t
  op
  let unit = i(vout)*1e6
  let irl = i(vout)*v(rl)/1m
  set unit_$t = "$&unit"
  set irl_$t = "$&irl"
end

let low = ($irl_-40/$irl_27 - 1)*100
let high = ($irl_125/$irl_27 - 1)*100
let spread = high
if abs(low) > abs(high)
  let spread = low
end
echo "unit_ua_m40 = $unit_-40"
echo "unit_ua_27 = $unit_27"
echo "unit_ua_125 = $unit_125"
echo "irl_spread_pct = $&spread"
.endc

.end
