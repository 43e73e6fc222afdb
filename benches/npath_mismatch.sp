npath rejection estimate with ideal phases, cut for mismatch samples

.param fc = 433.92e6
.param fhigh = 483.92e6
.param tlo = {1/fc}
.param edge = 40p
.param tone = 1m

vsupply vdd 0 {vdd}

* dac load and drive
* The carrier sources carry their 7.5 mA offset as dc too, so the operating point of the
* ac runs sits at the output common mode, and they drive the ac runs in antiphase, because a
* one-sided drive sends common-mode current through the switch junctions and gates.
xdut vdd 0 outp outn ph1 ph2 ph3 ph4 npath
rlp outp 0 50
rln outn 0 50
rdiff outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p
icarrierp 0 outp dc 7.5m ac 1 sin(7.5m {tone} {fc})
icarriern 0 outn dc 7.5m ac 1 180 sin(7.5m {-tone} {fc})
iskirtp 0 outp dc 0 sin(0 {tone} {fhigh})
iskirtn 0 outn dc 0 sin(0 {-tone} {fhigh})

* phases with touching hand-overs
vph1 phase1 0 dc 0 pulse(0 {vdd} {1*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph2 phase2 0 dc 0 pulse(0 {vdd} {2*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph3 phase3 0 dc 0 pulse(0 {vdd} {3*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
vph4 phase4 0 dc 0 pulse(0 {vdd} {4*tlo/4 - edge/2} {edge} {edge} {tlo/4 - edge} {tlo})
rph1 phase1 ph1 5
rph2 phase2 ph2 5
rph3 phase3 ph3 5
rph4 phase4 ph4 5

.control
save v(outp) v(outn) v(vdd)
+ v(xdut.d1p) v(xdut.s1p) v(xdut.s1n) v(xdut.d1n) v(xdut.d2p) v(xdut.s2p) v(xdut.s2n) v(xdut.d2n)
+ v(xdut.d3p) v(xdut.s3p) v(xdut.s3n) v(xdut.d3n) v(xdut.d4p) v(xdut.s4p) v(xdut.s4n) v(xdut.d4n)

op
let supply = v(vdd)
set supply = "$&supply"

* on-resistance of each pair's outp switch against its outn twin, one phase held on at a time
* Both carry the same current through the capacitor, so the ratio of their drops is the
* ratio of their resistances.
alter vph1 dc = $supply
ac lin 1 1meg 1meg
let pair1 = real((v(xdut.d1p) - v(xdut.s1p)) / (v(xdut.s1n) - v(xdut.d1n)))
set pair1 = "$&pair1"
alter vph1 dc = 0
alter vph2 dc = $supply
ac lin 1 1meg 1meg
let pair2 = real((v(xdut.d2p) - v(xdut.s2p)) / (v(xdut.s2n) - v(xdut.d2n)))
set pair2 = "$&pair2"
alter vph2 dc = 0
alter vph3 dc = $supply
ac lin 1 1meg 1meg
let pair3 = real((v(xdut.d3p) - v(xdut.s3p)) / (v(xdut.s3n) - v(xdut.d3n)))
set pair3 = "$&pair3"
alter vph3 dc = 0
alter vph4 dc = $supply
ac lin 1 1meg 1meg
let pair4 = real((v(xdut.d4p) - v(xdut.s4p)) / (v(xdut.s4n) - v(xdut.d4n)))
set pair4 = "$&pair4"
alter vph4 dc = 0
let spread1 = ($pair1 - 1) * 100
let spread2 = ($pair2 - 1) * 100
let spread3 = ($pair3 - 1) * 100
let spread4 = ($pair4 - 1) * 100
echo "ron_pair1_spread_pct = $&spread1"
echo "ron_pair2_spread_pct = $&spread2"
echo "ron_pair3_spread_pct = $&spread3"
echo "ron_pair4_spread_pct = $&spread4"
let worst = abs(spread1)
if abs(spread2) > worst
  let worst = abs(spread2)
end
if abs(spread3) > worst
  let worst = abs(spread3)
end
if abs(spread4) > worst
  let worst = abs(spread4)
end
echo "ron_pair_spread_pct = $&worst"

* Settle for 5 time constants, then take 26 common periods, which hold 78
* cycles of fc and very nearly 87 of the upper tone.
tran 10p 379.756n 0 10p
linearize v(outp) v(outn)
let t0 = 200n
let t1 = 379.756n
let inside = (time ge t0) * (time lt t1)
let vdiff = v(outp) - v(outn)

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

* cpu seconds of the run
rusage time
.endc

.end
