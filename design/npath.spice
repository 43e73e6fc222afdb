.subckt npath outp outn ph1 ph2 ph3 ph4 vss

* switch junctions: 128 fingers of 7 um with shared diffusions 0.29 um long,
* so the outp/outn side has 64 regions and the plate side 65; pd and ps
* count every region's full perimeter, gate edges included

* path 1, top plate on the outp side
xsw1p outp ph1 path1_p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ r_on 1.04 ohm at tt and 1.95 ohm at ss_hot with a 0.38 v common mode
xsw1n outn ph1 path1_n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ same as its outp twin
xcap1 path1_p path1_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ 200 pf sets the skirt against 25 ohm

* path 2, top plate on the outn side
xsw2p outp ph2 path2_p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xsw2n outn ph2 path2_n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xcap2 path2_n path2_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as path 1

* path 3, top plate on the outp side
xsw3p outp ph3 path3_p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xsw3n outn ph3 path3_n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xcap3 path3_p path3_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as path 1

* path 4, top plate on the outn side
xsw4p outp ph4 path4_p vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xsw4n outn ph4 path4_n vss sky130_fd_pr__nfet_01v8_lvt w=896 l=0.15 nf=128 ad=129.9 pd=933 as=131.9 ps=948 $ as path 1
xcap4 path4_n path4_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 mf=111 $ as path 1

* wire loads
cwire_outp outp vss 140f $ trunk along the four paths, 1.4 mm at 0.1 ff/um
cwire_outn outn vss 140f $ trunk along the four paths, 1.4 mm at 0.1 ff/um

* The kit's mim model has no bottom plate to substrate, so it is added here
* from metal 3 over field (1e5 um2 at 12.4 af/um2).
cwire_path1_n path1_n vss 1.24p
cwire_path2_p path2_p vss 1.24p
cwire_path3_n path3_n vss 1.24p
cwire_path4_p path4_p vss 1.24p

.ends npath
