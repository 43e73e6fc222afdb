npath switch resistance and rejection estimate

.param fc = 433.92e6
.param fhigh = 483.92e6
.param tlo = {1/fc}
.param edge = 40p
.param tone = 1m

vsupply vdd 0 {vdd}

* switch on resistance and path metal, one path held on at a time
xron vdd 0 ronp ronn ron1 ron2 ron3 ron4 npath
vron1 ron1 0 dc {vdd}
vron2 ron2 0 dc 0
vron3 ron3 0 dc 0
vron4 ron4 0 dc 0
vronp ronp 0 dc 0.38 ac 1
vronn ronn 0 dc 0.38

* dac load and drive
xdut vdd 0 outp outn ph1 ph2 ph3 ph4 npath
rlp outp 0 50
rln outn 0 50
rdiff outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p
icarrierp 0 outp dc 0 sin(7.5m {tone} {fc})
icarriern 0 outn dc 0 sin(7.5m {-tone} {fc})
iskirtp 0 outp dc 0 sin(0 {tone} {fhigh})
iskirtn 0 outn dc 0 sin(0 {-tone} {fhigh})
itwop 0 outp dc 0 sin(0 0 {2*fc})
itwon 0 outn dc 0 sin(0 0 {2*fc})
ilowp 0 outp dc 0 sin(0 0 1meg)
ilown 0 outn dc 0 sin(0 0 1meg)

* phases with touching hand-overs
vph1 phase1 0 pulse(0 {vdd} {1*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph2 phase2 0 pulse(0 {vdd} {2*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph3 phase3 0 pulse(0 {vdd} {3*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph4 phase4 0 pulse(0 {vdd} {4*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
rph1 phase1 ph1 5
rph2 phase2 ph2 5
rph3 phase3 ph3 5
rph4 phase4 ph4 5

.control
save v(outp) v(outn) v(vdd) v(ronp) i(vronp) v(xron.xa) v(xron.xb) v(xron.ya) v(xron.yb)
+ v(xron.d1p) v(xron.s1p) v(xron.s1n) v(xron.d1n) v(xron.d2p) v(xron.s2p) v(xron.s2n) v(xron.d2n)
+ v(xron.d3p) v(xron.s3p) v(xron.s3n) v(xron.d3n) v(xron.d4p) v(xron.s4p) v(xron.s4n) v(xron.d4n)

op
let supply = v(vdd)
set supply = "$&supply"

* path 1 on: outp, xa, xb, outn
ac lin 1 1meg 1meg
let iron = -i(vronp)
let ron = real((v(xron.d1p) - v(xron.s1p)) / iron)
echo "ron_ohm = $&ron"
let metal = v(ronp) - v(xron.d1p) + v(xron.s1p) - v(xron.xa) + v(xron.xb) - v(xron.s1n) + v(xron.d1n)
let path1 = real(metal / iron)
set path1 = "$&path1"

* path 2: outp, ya, yb, outn
alter vron1 dc = 0
alter vron2 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d2p) + v(xron.s2p) - v(xron.ya) + v(xron.yb) - v(xron.s2n) + v(xron.d2n)
let path2 = real(metal / (-i(vronp)))
set path2 = "$&path2"

* path 3: outp, xb, xa, outn
alter vron2 dc = 0
alter vron3 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d3p) + v(xron.s3p) - v(xron.xb) + v(xron.xa) - v(xron.s3n) + v(xron.d3n)
let path3 = real(metal / (-i(vronp)))
set path3 = "$&path3"

* path 4: outp, yb, ya, outn
alter vron3 dc = 0
alter vron4 dc = $supply
ac lin 1 1meg 1meg
let metal = v(ronp) - v(xron.d4p) + v(xron.s4p) - v(xron.yb) + v(xron.ya) - v(xron.s4n) + v(xron.d4n)
let path4 = real(metal / (-i(vronp)))
set path4 = "$&path4"
echo "path1_metal_ohm = $path1"
echo "path2_metal_ohm = $path2"
echo "path3_metal_ohm = $path3"
echo "path4_metal_ohm = $path4"
compose paths values $path1 $path2 $path3 $path4
let path_metal = vecmax(paths)
echo "path_metal_ohm = $&path_metal"

alter vron4 dc = 0
alter vron1 dc = $supply
alter vronp dc = 0.5
alter vronn dc = 0.5
ac lin 1 1meg 1meg
let ron_high = real((v(xron.d1p) - v(xron.s1p)) / (-i(vronp)))
echo "ron_500mv_ohm = $&ron_high"

* Settle for 5 time constants, then take 26 common periods, which hold 78
* cycles of fc and very nearly 87 of the upper tone.
tran 10p 379.756n 0 10p
linearize v(outp) v(outn)
let t0 = 200n
let t1 = 379.756n
let inside = (time ge t0) * (time lt t1)
let vdiff = v(outp) - v(outn)
let vcm = mean((v(outp) + v(outn)) / 2 * inside) / mean(inside)
echo "vcm_v = $&vcm"

* single-bin dft of the differential voltage under a hann window
let hann = (0.5 - 0.5 * cos(2 * pi * (time - t0) / (t1 - t0))) * inside
let fc = 433.92e6
let fhigh = 483.92e6
let xc = mean(vdiff * hann * cos(2 * pi * fc * time))
let yc = mean(vdiff * hann * sin(2 * pi * fc * time))
let xh = mean(vdiff * hann * cos(2 * pi * fhigh * time))
let yh = mean(vdiff * hann * sin(2 * pi * fhigh * time))
let rejection = 10 * log10((xc^2 + yc^2) / (xh^2 + yh^2))
echo "rejection_est_db = $&rejection"
let pass_fc = (xc^2 + yc^2) / mean(hann)^2
set pass_fc = "$&pass_fc"

* 2fc alone, same window, which holds 156 of its cycles
alter @icarrierp[sin] = [ 7.5m 0 433.92meg ]
alter @icarriern[sin] = [ 7.5m 0 433.92meg ]
alter @iskirtp[sin] = [ 0 0 483.92meg ]
alter @iskirtn[sin] = [ 0 0 483.92meg ]
alter @itwop[sin] = [ 0 1m 867.84meg ]
alter @itwon[sin] = [ 0 -1m 867.84meg ]
tran 10p 379.756n 0 10p
linearize v(outp) v(outn)
let t0 = 200n
let t1 = 379.756n
let fc = 433.92e6
let inside = (time ge t0) * (time lt t1)
let vdiff = v(outp) - v(outn)
let hann = (0.5 - 0.5 * cos(2 * pi * (time - t0) / (t1 - t0))) * inside
let x2 = mean(vdiff * hann * cos(4 * pi * fc * time))
let y2 = mean(vdiff * hann * sin(4 * pi * fc * time))
let transfer_2fc = 10 * log10($pass_fc / ((x2^2 + y2^2) / mean(hann)^2))
echo "transfer_2fc_db = $&transfer_2fc"

* 1 MHz alone, one of its cycles after the same settling
alter @itwop[sin] = [ 0 0 867.84meg ]
alter @itwon[sin] = [ 0 0 867.84meg ]
alter @ilowp[sin] = [ 0 1m 1meg ]
alter @ilown[sin] = [ 0 -1m 1meg ]
tran 20p 1200n 0 20p
linearize v(outp) v(outn)
let t0 = 200n
let t1 = 1200n
let inside = (time ge t0) * (time lt t1)
let vdiff = v(outp) - v(outn)
let hann = (0.5 - 0.5 * cos(2 * pi * (time - t0) / (t1 - t0))) * inside
let xl = mean(vdiff * hann * cos(2 * pi * 1e6 * time))
let yl = mean(vdiff * hann * sin(2 * pi * 1e6 * time))
let transfer_low = 10 * log10($pass_fc / ((xl^2 + yl^2) / mean(hann)^2))
echo "transfer_1mhz_db = $&transfer_low"
.endc

.end
