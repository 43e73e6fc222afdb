detector readings, law, settling, current and input load

.param fc = 433.92e6
.param vcm = 0.38

vbias vbias 0 {vdd}
vdetector vdet 0 {vdd}

* pdet from the bias cell, dac gates as its other loads
xbias vbias 0 pbias pcas pdet bias
cpbias pbias 0 50p
cpcas pcas 0 65p

xdut vdet 0 outp outn pdet test detector
cpad test 0 2p

* tone through 25 ohm per side
* Each tone step falls on a zero of the sine: 0, then 100 mV differential
* from 99.1 ns, then 50 mV from 398.7 ns.
vcmp cmp 0 dc {vcm} ac 1
vcmn cmn 0 dc {vcm}
btonep drivep cmp v = 0.5 * pwl(time, 0, 0, 99.097n, 0, 99.147n, 0.1, 398.69n, 0.1, 398.74n, 0.05, 1u, 0.05) * sin(2 * pi * {fc} * time)
btonen driven cmn v = -0.5 * pwl(time, 0, 0, 99.097n, 0, 99.147n, 0.1, 398.69n, 0.1, 398.74n, 0.05, 1u, 0.05) * sin(2 * pi * {fc} * time)
rsourcep drivep outp 25
rsourcen driven outn 25

.control
save v(outp) v(test) i(vcmp) i(vdetector)

* input capacitance per side at fc
ac lin 1 433.92e6 433.92e6
let cin = imag(-i(vcmp) / v(outp)) / (2 * pi * 433.92e6) * 1e15
echo "cin_ff = $&cin"

tran 10p 698.28n 0 10p
linearize v(test) i(vdetector)

* readings averaged over the last 17 carrier periods of each step
let zero = (time ge 59.92n) * (time lt 99.1n)
let full = (time ge 359.51n) * (time lt 398.69n)
let half = (time ge 659.1n) * (time lt 698.28n)
let reading_zero = mean(v(test) * zero) / mean(zero)
let reading_full = mean(v(test) * full) / mean(full)
let reading_half = mean(v(test) * half) / mean(half)
let current = -mean(i(vdetector) * zero) / mean(zero) * 1e6
let shift_full = (reading_full - reading_zero) * 1e3
let shift_half = (reading_half - reading_zero) * 1e3
let law_error = 10 * log10(shift_full / shift_half) - 6.0206

* last excursion outside 1% of each step
let rise = (time ge 99.1n) * (time lt 398.69n)
let fall = (time ge 398.69n) * (time lt 698.28n)
let rise_out = rise * (abs(v(test) - reading_full) gt 0.01 * (reading_full - reading_zero))
let fall_out = fall * (abs(v(test) - reading_half) gt 0.01 * abs(reading_full - reading_half))
let settle_rise = (vecmax(rise_out * time) - 99.1n) * 1e9
let settle_fall = (vecmax(fall_out * time) - 398.69n) * 1e9
let settle = settle_rise
if settle_fall > settle_rise
  let settle = settle_fall
end

echo "reading_zero_v = $&reading_zero"
echo "reading_100mv_v = $&reading_full"
echo "reading_50mv_v = $&reading_half"
echo "shift_full_mv = $&shift_full"
echo "law_error_db = $&law_error"
echo "settle_ns = $&settle"
echo "detector_ua = $&current"
.endc

.end
