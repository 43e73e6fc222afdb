bias start-up from a supply ramp

vsupply vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 pbias pcas pdet bias

* dac halves, 365 units each with their cascodes
xsource_a src_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=365 mult=365
xcascode_a outp pcas src_a src_a sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=365 mult=365
xsource_b src_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=365 mult=365
xcascode_b outn pcas src_b src_b sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=365 mult=365

* r_l on each output, as in dac_cell
xload_p outp 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40
xload_n outn 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40

* detector's two current sources, each into about 0.6 v
xdetector det pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetector_load det 0 0 sky130_fd_pr__res_high_po w=0.69 l=60
xdetector2 det2 pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdetector_load2 det2 0 0 sky130_fd_pr__res_high_po w=0.69 l=60

* reference mirror unit into the ammeter
xsource_ref src_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode_ref ref pcas src_ref src_ref sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
vmeter ref meter 0
xmeter_load meter 0 0 sky130_fd_pr__res_high_po w=1.41 l=88

.tran 1n 5u 0 1n

.control
run
let final = i(vmeter)[length(time) - 1]
let outside = abs(i(vmeter) - final) gt 0.1*abs(final)
let start = vecmax(time*outside)*1e9
let current = final*1e6
echo "start_ns = $&start"
echo "current_ua = $&current"
.endc

.end
