* junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 nf)

.subckt dac_cell_inv in out vdd vss wn=1 wp=2 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29*nf)} ps={2*(wn+0.29*nf)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29*nf)} ps={2*(wp+0.29*nf)}
.ends

.subckt dac_cell_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode settles within a clock, size is free
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked, so wider
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
.ends

* copy of the quad_gen phase gate
.subckt dac_cell_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ as quad_gen_nand2
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ as quad_gen_nand2
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ as quad_gen_nand2
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ as quad_gen_nand2
.ends

* copy of the quad_gen divider latch, transparent while clk is high
.subckt dac_cell_latch d db clk clkb q qb vdd vss
xtn1 d clk x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as quad_gen_latch
xtp1 d clkb x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as quad_gen_latch
xtn2 db clk xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as quad_gen_latch
xtp2 db clkb xb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as quad_gen_latch
xkn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as quad_gen_latch
xkp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as quad_gen_latch
xkn2 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as quad_gen_latch
xkp2 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as quad_gen_latch
xoq xb q vdd vss dac_cell_inv wn=2 wp=4 $ as quad_gen_latch
xoqb x qb vdd vss dac_cell_inv wn=2 wp=4 $ as quad_gen_latch
.ends

* copy of the phase run from quad_gen to npath
.subckt dac_cell_run near far vss
rseg1 near m1 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg2 m1 m2 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg3 m2 m3 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg4 m3 far sky130_fd_pr__res_generic_m3 w=3 l=375
cwire_near near vss 20.6f
cwire_m1 m1 vss 41.3f
cwire_m2 m2 vss 41.3f
cwire_m3 m3 vss 41.3f
cwire_far far vss 20.6f
.ends

* phase driver path copied up to the run's far end, then stages scaled to the lighter
* switch gate, with early falls so that a pair crosses low
.subckt dac_cell_driver in sw vdd vss
xg in vdd n0 vdd vss dac_cell_nand2

* light stage as in quad_gen, with its starved pull-down and delayed pull-up
xrvt vdd vfall vss sky130_fd_pr__res_high_po w=0.69 l=75 $ as in quad_gen
xrvb vfall vss vss sky130_fd_pr__res_high_po w=0.69 l=122 $ as in quad_gen
xcvf vfall vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as in quad_gen
xrp n0 gp sky130_fd_pr__res_generic_po w=1 l=4 $ as in quad_gen
xp1 n1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ as in quad_gen
xn1 n1 n0 ns vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ as in quad_gen
xns ns vfall vss vss sky130_fd_pr__nfet_01v8 w=102 l=0.15 nf=10 ad=29.58 as=29.58 pd=209.8 ps=209.8 $ as in quad_gen
xrun n1 n1f vss dac_cell_run
x2 n1f n2 vdd vss dac_cell_inv wn=36 wp=94 nf=14 $ strong pull-up, weak pull-down, so the pair crosses low (0.33 v at tt)
xpad n1f spare vdd vss dac_cell_inv wn=40 wp=134 nf=18 $ with x2 loads the run as the first npath stage does
x3 n2 sw vdd vss dac_cell_inv wn=110 wp=230 nf=32 $ about 1 pf of switch gate
.ends

.subckt dac_cell_half vdd pbias pcas swp swn outp outn
* 20 ua on 24 um, so that the source saturates below 0.15 v at every corner
xsource drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 m=365 mult=365 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 365 units of 20 ua, 7.3 ma, so the supply row keeps its margin at tt
* lvt cascode in an n-well on the half's drain node, so that pcas stays well above vss
xcascode tail pcas drain drain sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 m=365 mult=365 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 365 units, wider than the source since the lvt saturates higher when hot
* lvt switches in their own n-well tied to the tail, to keep the tail low enough for the cascode
xswp outp swp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=46 ad=92.8 as=92.8 pd=666.7 ps=666.7 $ tail below 1 v at 7.5 ma with the gate at vss
xswn outn swn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=46 ad=92.8 as=92.8 pd=666.7 ps=666.7 $ same as xswp
.ends

* copy of the quad_gen clock input
.subckt dac_cell_input clk ck ckb vdd vss

* gate bias of the first pair, 0.6 vdd
xrtop vdd vb vss sky130_fd_pr__res_high_po w=0.69 l=50 $ as quad_gen
xrbot vb vss vss sky130_fd_pr__res_high_po w=0.69 l=75 $ as quad_gen
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as quad_gen

* ac coupling, a capacitive divider gives about 0.2 v peak to peak
xcin clk inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as quad_gen
xcsh inp vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ as quad_gen
xrinp inp vb vss sky130_fd_pr__res_high_po w=0.69 l=6 $ as quad_gen
* the reference side gets the same capacitors, both to vss
xcref inn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as quad_gen
xcshn inn vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ as quad_gen
xrinn inn vb vss sky130_fd_pr__res_high_po w=0.69 l=6 $ as quad_gen

* tail bias
xrbias vdd nb vss sky130_fd_pr__res_high_po w=0.69 l=54 $ as quad_gen
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as quad_gen
xnt1 tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen
xnt2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen

* first pair, kept near linear by the small input, so its tail's kick is alike on both edges
xn1a da inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen
xn1b db inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen
xr1a vdd da vss sky130_fd_pr__res_high_po w=0.69 l=8.2 $ as quad_gen
xr1b vdd db vss sky130_fd_pr__res_high_po w=0.69 l=8.2 $ as quad_gen

* second pair
xn2a ea da tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen
xn2b eb db tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as quad_gen
xr2a vdd ea vss sky130_fd_pr__res_high_po w=0.69 l=10.3 $ as quad_gen
xr2b vdd eb vss sky130_fd_pr__res_high_po w=0.69 l=10.3 $ as quad_gen

* sense inverters, ac coupled and held at their threshold by a shorted replica
xrep vm vm vdd vss dac_cell_inv wn=1.5 wp=3 $ as quad_gen
xcsa ea sa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as quad_gen
xcsb eb sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as quad_gen
xrsa sa vm vss sky130_fd_pr__res_high_po w=0.69 l=40 $ as quad_gen
xrsb sb vm vss sky130_fd_pr__res_high_po w=0.69 l=40 $ as quad_gen
xsa sa fa vdd vss dac_cell_inv wn=1.5 wp=3 $ as quad_gen
xsb sb fb vdd vss dac_cell_inv wn=1.5 wp=3 $ as quad_gen

* equal chains to the clock pair
xa2 fa ga vdd vss dac_cell_inv wn=2.5 wp=5 $ as quad_gen
xa3 ga ckb vdd vss dac_cell_inv wn=4 wp=12 $ as quad_gen
xb2 fb gb vdd vss dac_cell_inv wn=2.5 wp=5 $ as quad_gen
xb3 gb ck vdd vss dac_cell_inv wn=4 wp=12 $ as quad_gen
xca ck ckb vdd vss dac_cell_inv wn=0.6 wp=1.2 $ as quad_gen
xcb ckb ck vdd vss dac_cell_inv wn=0.6 wp=1.2 $ as quad_gen
.ends

.subckt dac_cell vdd vss clk_fs up dn pbias pcas outp outn

* clock input, a copy of the quad_gen one
* run from the pin, about 300 um of metal 3 at 0.1 fF/um
cwire_clk clk_fs vss 30f
xin clk_fs ck ckb vdd vss dac_cell_input

* hold delay: the clock input copy makes the retiming edge late, so the codes are held back
xhu1 up hu1 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ weak, for delay
xhu2 hu1 hu2 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ same
xhu3 hu2 hu3 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ same
xhu4 hu3 upd vdd vss dac_cell_inv wn=1 wp=2 $ drives the decode
xhd1 dn hd1 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ as xhu1
xhd2 hd1 hd2 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ same
xhd3 hd2 hd3 vdd vss dac_cell_inv wn=0.42 wp=0.84 $ same
xhd4 hd3 dnd vdd vss dac_cell_inv wn=1 wp=2 $ as xhu4

* decode ahead of the retiming, minus moves half a and plus moves half b
xiup upd upb vdd vss dac_cell_inv wn=1 wp=2 $ minimum, off the timed path
xidn dnd dnb vdd vss dac_cell_inv wn=1 wp=2 $ same
xdm upd dnb minus vdd vss dac_cell_nor2
xdp dnd upb plus vdd vss dac_cell_nor2
xim minus minusb vdd vss dac_cell_inv wn=1 wp=2 $ minimum, off the timed path
xip plus plusb vdd vss dac_cell_inv wn=1 wp=2 $ same

* retiming on the rising clk_fs edge
* the sequencer moves up and dn 0.3 to 0.7 ns after that edge, and the decode delays them
* by more than the clock buffer, so the master closes about 1.5 ns after the previous change,
* near the middle of the settled window. the falling edge would sample at its end at ss_cold
xma minus minusb ckb ck ma mab vdd vss dac_cell_latch
xsa ma mab ck ckb ra rab vdd vss dac_cell_latch
xmb plus plusb ckb ck mb mbb vdd vss dac_cell_latch
xsb mb mbb ck ckb rb rbb vdd vss dac_cell_latch

* off transmission gates copy the load of the divider's other latch
xla ra vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a latch input device
xlab rab vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xlb rb vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xlbb rbb vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xlpa ra vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xlpab rab vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xlpb rb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xlpbb rbb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same

* polarity buffers, each loaded by a spare gate as in quad_gen
xba rab abuf vdd vss dac_cell_inv wn=3.6 wp=6 $ as quad_gen
xbab ra abbuf vdd vss dac_cell_inv wn=3.6 wp=6 $ as quad_gen
xbb rbb bbuf vdd vss dac_cell_inv wn=3.6 wp=6 $ as quad_gen
xbbb rb bbbuf vdd vss dac_cell_inv wn=3.6 wp=6 $ as quad_gen
xda abuf vdd spare1 vdd vss dac_cell_nand2
xdab abbuf vdd spare2 vdd vss dac_cell_nand2
xdb bbuf vdd spare3 vdd vss dac_cell_nand2
xdbb bbbuf vdd spare4 vdd vss dac_cell_nand2

* switch drivers, a low gate turns its switch on
xwap abuf swa_p vdd vss dac_cell_driver
xwan abbuf swa_n vdd vss dac_cell_driver
xwbp bbbuf swb_p vdd vss dac_cell_driver
xwbn bbuf swb_n vdd vss dac_cell_driver

xhalfa vdd pbias pcas swa_p swa_n outp outn dac_cell_half
xhalfb vdd pbias pcas swb_p swb_n outp outn dac_cell_half

* load resistors, the bias resistor's width so that i r_l tracks
xrlp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40 $ 40 segments in parallel, about 51 ohm
xrln outn vss vss sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40 $ same

* run to the filter, about 400 um of 5 um wide metal 3 at 0.25 fF/um
cwire_outp outp vss 100f
cwire_outn outn vss 100f
.ends
