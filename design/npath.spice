* last stage of each phase driver, placed beside its switch pair so the long run from quad_gen stays light
.subckt npath_driver in gate vdd vss
x2 in n2 vdd vss npath_inv wn=76 wp=228 nf=32 $ fan-out about 3, so x3 sees sharp inputs
x3 n2 gate vdd vss npath_inv wn=192 wp=684 nf=96 $ 20-80% under 50 ps into 2.8 pf at ss_hot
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

* switch junctions: 72 fingers of 12.44 um with shared diffusions 0.29 um long,
* so the output side has 36 regions and the plate side 37; pd and ps
* count every region's full perimeter, gate edges included

* capacitor x: outp to xa and outn to xb in ph1, reversed in ph3, so the dc and 2fc pass bands cancel
xsw1p d1p g1 s1p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ r_on 1.04 ohm at tt and 1.95 ohm at ss_hot with a 0.38 v common mode
xsw1n d1n g1 s1n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ same as its outp twin
xsw3p d3p g3 s3p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p
xsw3n d3n g3 s3n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p

* capacitor y, likewise in ph2 and ph4
xsw2p d2p g2 s2p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p
xsw2n d2n g2 s2n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p
xsw4p d4p g4 s4p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p
xsw4n d4n g4 s4n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=72 ad=129.9 pd=916.9 as=133.5 ps=942.4 $ as xsw1p

* output trunks, drawn between the two switch rows with the pins in the middle:
* outp on met4 from its pin to the columns under 1p and 2p and under 3p and 4p,
* which meet there, outn on met5 across those to the columns under the n switches
rtrunkp12 outp op12 sky130_fd_pr__res_generic_m4 w=50 l=5 $ as drawn, the band's full height
rtrunkp34 outp op34 sky130_fd_pr__res_generic_m4 w=50 l=5 $ as rtrunkp12
rtrunkn12 outn on12 sky130_fd_pr__res_generic_m5 w=50 l=42.12 $ as drawn, over the p column
rtrunkn34 outn on34 sky130_fd_pr__res_generic_m5 w=50 l=42.12 $ as rtrunkn12

* output straps on met3 from each switch's output bar into its trunk column
rout1p op12 d1p sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as drawn, as wide as the switch bar
rout2p op12 d2p sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout3p op34 d3p sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout4p op34 d4p sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout1n on12 d1n sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout2n on12 d2n sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout3n on34 d3n sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p
rout4n on34 d4n sky130_fd_pr__res_generic_m3 w=35.16 l=2.2 $ as rout1p

* plate straps: plate a's on met3 straight off the plate bar, plate b's on met5 at the
* capacitor's near edge, with the plate bar's met4 and met5 run up to it
rplate1p s1p xa sky130_fd_pr__res_generic_m3 w=35.16 l=1.0 $ as drawn, over the gate bar
rplate1n s1n xb sky130_fd_pr__res_generic_m5 w=35.16 l=1.0 $ as drawn, at the near edge of plate b
rplate3p s3p xb sky130_fd_pr__res_generic_m5 w=35.16 l=1.0 $ as rplate1n
rplate3n s3n xa sky130_fd_pr__res_generic_m3 w=35.16 l=1.0 $ as rplate1p
rplate2p s2p ya sky130_fd_pr__res_generic_m3 w=35.16 l=1.0 $ as rplate1p
rplate2n s2n yb sky130_fd_pr__res_generic_m5 w=35.16 l=1.0 $ as rplate1n
rplate4p s4p yb sky130_fd_pr__res_generic_m5 w=35.16 l=1.0 $ as rplate1n
rplate4n s4n ya sky130_fd_pr__res_generic_m3 w=35.16 l=1.0 $ as rplate1p

* each capacitor is two halves of opposite orientation, so its bottom-plate parasitic splits evenly
xcapx1 xa xb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112 mult=112 $ 403 pf a capacitor sets the skirt against 25 ohm; 7 rows of 16 units a half
xcapx2 xb xa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112 mult=112 $ as xcapx1
xcapy1 ya yb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112 mult=112 $ as xcapx1
xcapy2 yb ya sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112 mult=112 $ as xcapx1

.ends npath
