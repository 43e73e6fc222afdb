.subckt detector vdd vss outp outn pdet test

* one junction region per side: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)

* currents from pdet
xpsink sink pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 20 ua unit
xpbias bias pdet vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 20 ua unit

* tail sink
xmsinkref sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching, low vdsat at 20 ua
xmsink source sink vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 10 ua per follower

* gate bias replica
* The replica runs at twice a follower's current through two follower-sized
* devices, so the shared source sits at the replica's resistor drop.
xmrep1 bias bias replica vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower size
xmrep2 bias bias replica vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower size
xrrep replica vss vss sky130_fd_pr__res_high_po w=0.69 l=31 $ 15 kohm puts the sink drain near 0.3 v
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf ac ground for the gate bias

* ac coupling, high-pass near 300 mhz
xcinp gatep outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pf, bottom plate on the output
xcinn gaten outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pf, bottom plate on the output
xrgatep gatep bias vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.7 kohm on the 0.33 pf gate node puts the corner near 300 mhz
xrgaten gaten bias vss sky130_fd_pr__res_high_po w=0.69 l=2.7 $ 1.7 kohm on the 0.33 pf gate node puts the corner near 300 mhz

* followers
xfolp vdd gatep source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ moderate inversion at 10 ua for a large square-law shift
xfoln vdd gaten source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xfolp

* hold
xchold source vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf shunts the 2fc ripple
xrhold source test vss sky130_fd_pr__res_high_po w=0.69 l=5.4 $ 3 kohm keeps the pin settling well inside 150 ns
xctest test vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pf filters the ripple without the pad

.ends detector
