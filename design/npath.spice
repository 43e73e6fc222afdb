* last stage of each phase driver, placed beside its switch pair so the long run from quad_gen stays light
.subckt npath_driver in gate vdd vss
x2 in n2 vdd vss npath_inv wn=80 wp=240 nf=32 $ fan-out about 3, so x3 sees sharp inputs
x3 n2 gate vdd vss npath_inv wn=200 wp=720 nf=96 $ 20-80% under 50 ps into 2.8 pf at ss_hot
.ends

* even finger counts with shared diffusions 0.29 um long: nf/2 drain regions between the
* gates and nf/2 + 1 source regions, each perimeter counted whole
.subckt npath_inv in out vdd vss wn=1 wp=2 nf=2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.145*wn} as={0.29*wn*(nf/2+1)/nf} pd={wn+0.29*nf} ps={(nf/2+1)*2*(wn/nf+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.145*wp} as={0.29*wp*(nf/2+1)/nf} pd={wp+0.29*nf} ps={(nf/2+1)*2*(wp/nf+0.29)}
.ends

.subckt npath vdd vss outp outn ph1 ph2 ph3 ph4

xd1 ph1 g1 vdd vss npath_driver
xd2 ph2 g2 vdd vss npath_driver
xd3 ph3 g3 vdd vss npath_driver
xd4 ph4 g4 vdd vss npath_driver

* switch junctions: 128 fingers of 7 um with shared diffusions 0.29 um long,
* so the output side has 64 regions and the plate side 65; pd and ps
* count every region's full perimeter, gate edges included

* capacitor x: outp to xa and outn to xb in ph1, reversed in ph3, so the dc and 2fc pass bands cancel
xsw1p outp g1 xa vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ r_on 1.04 ohm at tt and 1.95 ohm at ss_hot with a 0.38 v common mode
xsw1n outn g1 xb vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ same as its outp twin
xsw3p outp g3 xb vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p
xsw3n outn g3 xa vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p

* capacitor y, likewise in ph2 and ph4
xsw2p outp g2 ya vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p
xsw2n outn g2 yb vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p
xsw4p outp g4 yb vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p
xsw4n outn g4 ya vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as xsw1p

* each capacitor is two halves of opposite orientation, so its bottom-plate parasitic splits evenly
xcapx1 xa xb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ 400 pf a capacitor sets the skirt against 25 ohm
xcapx2 xb xa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as xcapx1
xcapy1 ya yb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as xcapx1
xcapy2 yb ya sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as xcapx1

* wire loads
cwire_outp outp vss 140f $ trunk along the switch row, 1.4 mm at 0.1 ff/um
cwire_outn outn vss 140f $ same

* The kit's mim model has no bottom plate to substrate, so it is added here
* from metal 3 over field (1e5 um2 at 12.4 af/um2 a half).
cwire_xa xa vss 1.24p
cwire_xb xb vss 1.24p
cwire_ya ya vss 1.24p
cwire_yb yb vss 1.24p

.ends npath
