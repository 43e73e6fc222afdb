.subckt bias vdd vss pbias pcas pdet

* junctions taken as ad = as = 0.29 w and pd = ps = 2 (w + 0.29 nf)

* reference pair
* xm2 is lvt, so the resistor carries the threshold difference between the pair as well as
* their overdrive difference. the mobility drift then cancels, where an all pfet_01v8 pair
* lets i r_l grow by a quarter from 27 to 125 c.
xm1 drain1 pcore vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 40 ua at the density that the pair was set for
xm1c pcore vss drain1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ gate at vss, the condition in which the core drift was set
xm2 ngate pcore source2 source2 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ l = 1 for lower supply pull
xr vdd source2 vss sky130_fd_pr__res_high_po w=1.41 l=60 $ 13.8 kohm sets 40 ua

* nmos mirror
xmn1 pcore ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ low overdrive, pcore is near 0.3 v at ss_cold
xmn2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matches xmn1

* dac gate
* four dac units with their cascode, so the units copy 20 ua at their own drain voltage.
* 80 ua, so that the 60 pf of unit gates slews down soon after the core starts.
xmn5 pbias ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ twice xmn1, 80 ua
xmb drainb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32 $ four dac source units
xmbc pbias pcas drainb drainb sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=4 ad=37.12 as=37.12 pd=258.32 ps=258.32 $ four dac cascode units, n-well on their source

* cascode gate
* an lvt diode at the cascode's own density, less a resistor drop that tracks i r, so the
* source unit sits about 0.3 v from vdd. the window left by the switch tail at 1.62 v runs
* only from 0.25 to 0.37 v when fast and hot.
xmcd pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one cascode unit at 20 ua
xrc pdiode pcas vss sky130_fd_pr__res_high_po w=1.41 l=65 $ about 15 kohm, 0.3 v at 20 ua
xmn3 pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ half of xmn2, 20 ua
* the switch tail kicks pcas through the cascodes' overlap, and the diode restores a downward
* kick faster than an upward one, so without this capacitor pcas creeps up by 70 mv at ss, 125 c.
* it goes to vss, because a capacitor to vdd holds pcas high through the supply ramp and keeps
* the cascodes off for microseconds.
xcpcas vss pcas sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28 $ 50 pf, bottom plate on vss

* detector branch
xmd pdet pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one detector source
xmn4 pdet ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ half of xmn2, 20 ua

* start-up
xsp start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 ua pull-up
xss start ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sinks ten times the pull-up once running
xst pcore start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pcore down from the zero-current state

.ends
