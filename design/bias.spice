.subckt bias vdd vss pbias pcas pdet

* junctions taken as ad = as = 0.29 w and pd = ps = 2 (w + 0.29 nf)

* reference pair
* xm2 is lvt, so the resistor carries the threshold difference between the pair as well as
* their overdrive difference. the mobility drift then cancels, where an all pfet_01v8 pair
* lets i r_l grow by a quarter from 27 to 125 c.
xm1 drain1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two dac units, 40 ua
xm1c pbias pcas drain1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ dac cascode copy, so xm1 sees the unit drain voltage
xm2 ngate pbias source2 source2 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ l = 1 for lower supply pull
xr vdd source2 vss sky130_fd_pr__res_high_po w=1.41 l=60 $ 13.8 kohm sets 40 ua

* nmos mirror
xmn1 pbias ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ low overdrive, pbias is near 0.3 v at ss_cold
xmn2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matches xmn1

* cascode gate
* pcas is held within about 20 mv of vss on purpose. with the cascode n-well at vdd, even a
* grounded cascode gate leaves the source unit only about 60 mv above vdsat at ss_cold.
xmc replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, so replica tracks pbias
xrc replica pcas vss sky130_fd_pr__res_high_po w=1.41 l=200 $ 45 kohm limits the branch to about 12 ua
xmn3 pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ wide, runs in triode near vss

* detector branch
xmd pdet pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xmn4 pdet ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ half of xmn2, 20 ua

* start-up
xsp start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 ua pull-up
xss start ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sinks ten times the pull-up once running
xst pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down from the zero-current state

.ends
