* two-finger switch, a flipped finger, a dummy and two mim units, as Magic writes them
.subckt sw vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=2.31 pd=14.66 as=1.155 ps=7.33 w=7 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 b a sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R7 a b sky130_fd_pr__res_generic_m5 w=62.04 l=37.1
Cw0 a g 3.1e-14
Cw1 b vss 1.7e-12
.ends sw
