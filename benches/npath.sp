npath switch resistance and rejection estimate

.param fc = 433.92e6
.param fhigh = 483.92e6
.param tlo = {1/fc}
.param edge = 40p
.param tone = 1m

vsupply vdd 0 {vdd}

* switch on resistance, path 1 held on
xron vdd 0 ronp ronn vdd 0 0 0 npath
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
save v(outp) v(outn) v(ronp) v(xron.xa) i(vronp)

ac lin 1 1meg 1meg
let ron = real((v(ronp) - v(xron.xa)) / (-i(vronp)))
echo "ron_ohm = $&ron"

alter vronp dc = 0.5
alter vronn dc = 0.5
ac lin 1 1meg 1meg
let ron_high = real((v(ronp) - v(xron.xa)) / (-i(vronp)))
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
.endc

.end
