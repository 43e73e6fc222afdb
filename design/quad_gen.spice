* junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 nf) for single fingers; the drawn
* multi-finger devices share their inner diffusions, 0.33 um long, and end in 0.31 um (0.29 um at l = 0.5)

.subckt quad_gen_inv in out vdd vss wn=1 wp=2 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29*nf)} ps={2*(wn+0.29*nf)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29*nf)} ps={2*(wp+0.29*nf)}
.ends

* The pin is ac coupled into two differential stages, so ck and ckb come from outputs that are
* copies of each other half a period apart, and the divider's i and q edges see the same delay
* whatever the n/p ratio. The second stage rejects the common-mode kick of the first one's tail,
* which a single-ended drive makes.
.subckt quad_gen_input clk ck ckb vdd vss

* gate bias of the first pair, 0.6 vdd
xrtop vdd vb vss sky130_fd_pr__res_high_po w=0.69 l=50 $ about 24 kohm, drawn as two 25 um segments
xrbot vb vss vss sky130_fd_pr__res_high_po w=0.69 l=75 $ about 36 kohm, leaves the first tail 0.2 v at ss_cold; three 25 um segments
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pf

* ac coupling, a capacitive divider gives about 0.2 v peak to peak
xcin clk inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pf
xcsh inp vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.7 pf
xrinp inp vb vss sky130_fd_pr__res_high_po w=0.69 l=6 $ about 3 kohm, 3.3 ns
* the reference side gets the same capacitors, both to vss
xcref inn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xcin
xcshn inn vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ as xcsh
xrinn inn vb vss sky130_fd_pr__res_high_po w=0.69 l=6 $ as xrinp

* tail bias
xrbias vdd nb vss sky130_fd_pr__res_high_po w=0.69 l=54 $ about 26 kohm, 40 ua; two 27 um segments
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xnt1 tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ five times the diode, two fingers under the pair
xnt2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ ten times the diode, so the halved loads of the second pair keep its swing

* first pair, kept near linear by the small input, so its tail's kick is alike on both edges
xn1a da inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ about 0.1 v overdrive at half the tail; two fingers, drain in the middle
xn1b db inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ same as xn1a
xr1a vdd da vss sky130_fd_pr__res_high_po w=0.69 l=8.2 $ about 4.4 kohm, so the second tail sits low enough for a wide swing
xr1b vdd db vss sky130_fd_pr__res_high_po w=0.69 l=8.2 $ same as xr1a

* second pair
xn2a ea da tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ as xn1a
xn2b eb db tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ as xn1a
xr2a vdd ea vss sky130_fd_pr__res_high_po w=0.69 l=5.15 $ about 2.7 kohm on twice the tail, so ea keeps about 0.9 v at ss_cold and the sense inverters swing fully
xr2b vdd eb vss sky130_fd_pr__res_high_po w=0.69 l=5.15 $ same as xr2a

* sense inverters, ac coupled and held at their threshold by a shorted replica
xrep vm vm vdd vss quad_gen_inv wn=1.5 wp=3 $ the sense inverters' ratio at half their size, for half the current
xcsa ea sa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pf, four times the sense gate
xcsb eb sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as xcsa
xrsa sa vm vss sky130_fd_pr__res_high_po w=0.69 l=40 $ about 19 kohm, 2 ns; two 20 um segments
xrsb sb vm vss sky130_fd_pr__res_high_po w=0.69 l=40 $ same as xrsa
xsa sa fa vdd vss quad_gen_inv wn=4 wp=8 $ full swing at ss_cold into the drawn chain at 867 mhz
xsb sb fb vdd vss quad_gen_inv wn=4 wp=8 $ same as xsa

* equal chains to the clock pair
xa2 fa ga vdd vss quad_gen_inv wn=2.5 wp=5 $ light, so the sense inverters swing fully at ss_cold
xa3 ga ckb vdd vss quad_gen_inv wn=12 wp=36 $ the divider's and the register's gates, and half the cross pair
xb2 fb gb vdd vss quad_gen_inv wn=2.5 wp=5 $ as xa2
xb3 gb ck vdd vss quad_gen_inv wn=12 wp=36 $ as xa3
xca ck ckb vdd vss quad_gen_inv wn=1.8 wp=3.6 $ cross pair pulls ck and ckb into step, scaled with xa3
xcb ckb ck vdd vss quad_gen_inv wn=1.8 wp=3.6 $ same
.ends

* input a sits at the top of the stack and triggers every rise
.subckt quad_gen_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ weak pull-down delays each phase rise more at high temperature
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.26 as=2.26 pd=16.18 ps=16.18 $ same as xna
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ weak pull-up, a stronger one opens a gap at ss_cold
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.15 ad=2.15 as=2.15 pd=15.38 ps=15.38 $ same as xpa
.ends

* dual-rail latch, transparent while clk is high
.subckt quad_gen_latch d db clk clkb q qb vdd vss
xtn1 d clk x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overdrives the keeper
xtp1 d clkb x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xtn2 db clk xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtp2 db clkb xb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xkn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, also aligns x and xb
xkp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkn2 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkp2 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xoq xb q vdd vss quad_gen_inv wn=2 wp=4 $ drives a transmission gate and a polarity buffer
xoqb x qb vdd vss quad_gen_inv wn=2 wp=4 $ same
.ends

* phase gate and the light stage that drives the run
* The light stage pulls down through a device biased at a fixed share of vdd, so each phase
* falls later where the switch threshold is high and vdd low, and the hand-over follows the
* conduction level.
.subckt quad_gen_driver a b ph vb vdd vss
xg a b n0 vdd vss quad_gen_nand2
xrp n0 gp sky130_fd_pr__res_generic_po w=1 l=4 $ delays the pull-up gate and so every rise, which centres the hand-overs
xp1 ph gp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=7.92 as=9.66 pd=50.64 ps=63.22 $ drives the run and the first stage in npath; 6 um fingers fit the driver's row
xn1 ph n0 ns vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=5 ad=6.21 as=6.21 pd=40.34 ps=40.34 $ same, in five 6.4 um fingers
xns ns vb vss vss sky130_fd_pr__nfet_01v8 w=102 l=0.15 nf=17 ad=17.7 as=17.7 pd=113.9 ps=113.9 $ starves the fall at high threshold; 6 um fingers as xp1
.ends

* run to the driver stages beside the switches, 1.5 mm of 3 um metal 3 in four segments,
* about 23 ohm; its 165 ff stand in at the far end in the top netlist and the quad_gen
* bench, because the extraction keeps no capacitance under a metal resistor's marker
.subckt quad_gen_run near far vss
rseg1 near m1 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg2 m1 m2 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg3 m2 m3 sky130_fd_pr__res_generic_m3 w=3 l=375
rseg4 m3 far sky130_fd_pr__res_generic_m3 w=3 l=375
.ends

* holding latch of the dac register, transparent while clk is high; lighter than the
* divider latch, since it drives one latch input and no bus
.subckt quad_gen_hold d db clk clkb q qb vdd vss
xtn1 d clk x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overdrives the keeper
xtp1 d clkb x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same
xtn2 db clk xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xtp2 db clkb xb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same
xkn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, as in the divider latch
xkp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkn2 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkp2 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xoq xb q vdd vss quad_gen_inv wn=2 wp=4 $ as the divider latch, so the select sees the same drive
xoqb x qb vdd vss quad_gen_inv wn=2 wp=4 $ same
.ends

* select of the dac register: the divider latch with a second input pair, so that it passes
* da while clk is high and db while clk is low, and its output moves as a divider output does
.subckt quad_gen_select da dab db dbb clk clkb q qb vdd vss
xtn1 da clk x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the divider latch
xtp1 da clkb x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xtn2 dab clk xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtp2 dab clkb xb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xtn3 db clkb x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the other phase's pair, same size
xtp3 db clk x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xtn4 dbb clkb xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xtp4 dbb clk xb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xkn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the divider latch
xkp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkn2 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xkp2 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
xoq xb q vdd vss quad_gen_inv wn=2 wp=4 $ as the divider latch, drives a polarity buffer
xoqb x qb vdd vss quad_gen_inv wn=2 wp=4 $ same
.ends

.subckt quad_gen vdd vss clk_lo2 clk_fs ph1 ph2 ph3 ph4 ckf ckfb code_a code_ab code_b code_bb
+ dac_a dac_ab dac_b dac_bb

* clock inputs: clk_lo2 for the divider and the dac register, clk_fs for the dac's capture
xin clk_lo2 ck ckb vdd vss quad_gen_input
xinf clk_fs ckf ckfb vdd vss quad_gen_input

* divider, i moves after the rising edge and q after the falling edge
xm ib i ckb ck q qb vdd vss quad_gen_latch
xs q qb ck ckb i ib vdd vss quad_gen_latch

* polarity buffers
xbi ib ibuf vdd vss quad_gen_inv wn=3.6 wp=6 $ two gate inputs each
xbib i ibbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same
xbq qb qbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same
xbqb q qbbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same

* bias of the starving devices
xrvt vdd vfall vss sky130_fd_pr__res_high_po w=0.69 l=75 $ about 36 kohm, three 25 um segments
xrvb vfall vss vss sky130_fd_pr__res_high_po w=0.69 l=122 $ about 59 kohm, 0.62 vdd; five 24.4 um segments
xcvf vfall vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf against the gate kick

* phases in time order
xd1 ibuf qbuf s1 vfall vdd vss quad_gen_driver
xd2 qbbuf ibuf s2 vfall vdd vss quad_gen_driver
xd3 ibbuf qbbuf s3 vfall vdd vss quad_gen_driver
xd4 qbuf ibbuf s4 vfall vdd vss quad_gen_driver

* runs of equal length
xr1 s1 ph1 vss quad_gen_run
xr2 s2 ph2 vss quad_gen_run
xr3 s3 ph3 vss quad_gen_run
xr4 s4 ph4 vss quad_gen_run

* dac register on the divider's own clock. Each code rail has a flip-flop that takes it on
* the rising ck edge and one that takes it on the falling edge, and a select that passes
* the falling one's output while ck is high and the rising one's while ck is low, so that
* it always passes a value settled half a period before. The codes change once in three
* half periods of ck, half way between two ck edges, and the register's output moves on the
* second ck edge after each change, through the select alone as a divider output moves
* through its latch. Its path from there to the dac switch stages copies the phase path
* gate for gate. The flip-flops run on a delayed copy of the clock pair, since their outputs
* wait half a period for the select, which moves their sampling later without moving the dac
* edges and leaves the codes' arrival near the middle of the window.
xdr1 ck ckd vdd vss quad_gen_inv wn=3 wp=6 $ short delay, so the select still finds each flip-flop settled at ss_cold
xdr2 ckd ckr vdd vss quad_gen_inv wn=3 wp=6 $ eight latch gate pairs, widest the hold rows take
xdb1 ckb ckbd vdd vss quad_gen_inv wn=3 wp=6 $ as xdr1
xdb2 ckbd ckbr vdd vss quad_gen_inv wn=3 wp=6 $ as xdr2
xmra code_a code_ab ckbr ckr mra mrab vdd vss quad_gen_hold
xsra mra mrab ckr ckbr rise_a rise_ab vdd vss quad_gen_hold
xmfa code_a code_ab ckr ckbr mfa mfab vdd vss quad_gen_hold
xsfa mfa mfab ckbr ckr fall_a fall_ab vdd vss quad_gen_hold
xea fall_a fall_ab rise_a rise_ab ck ckb ea eab vdd vss quad_gen_select
xmrb code_b code_bb ckbr ckr mrb mrbb vdd vss quad_gen_hold
xsrb mrb mrbb ckr ckbr rise_b rise_bb vdd vss quad_gen_hold
xmfb code_b code_bb ckr ckbr mfb mfbb vdd vss quad_gen_hold
xsfb mfb mfbb ckbr ckr fall_b fall_bb vdd vss quad_gen_hold
xeb fall_b fall_bb rise_b rise_bb ck ckb eb ebb vdd vss quad_gen_select

* polarity buffers as the divider's, each loaded by a spare gate input as the second phase gate
xbea eab eabuf vdd vss quad_gen_inv wn=3.6 wp=6 $ as xbi
xbeab ea eabbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same
xbeb ebb ebbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same
xbebb eb ebbbuf vdd vss quad_gen_inv wn=3.6 wp=6 $ same
xsea eabuf sparea vdd vss quad_gen_inv wn=7.8 wp=7.4 $ a phase gate input's devices
xseab eabbuf spareab vdd vss quad_gen_inv wn=7.8 wp=7.4 $ same
xseb ebbuf spareb vdd vss quad_gen_inv wn=7.8 wp=7.4 $ same
xsebb ebbbuf sparebb vdd vss quad_gen_inv wn=7.8 wp=7.4 $ same

* phase drivers with the gate's other input held high, and runs, as for the phases
xda eabuf vdd sa vfall vdd vss quad_gen_driver
xdab eabbuf vdd sab vfall vdd vss quad_gen_driver
xdb ebbuf vdd sb vfall vdd vss quad_gen_driver
xdbb ebbbuf vdd sbb vfall vdd vss quad_gen_driver
xra sa dac_a vss quad_gen_run
xrab sab dac_ab vss quad_gen_run
xrb sb dac_b vss quad_gen_run
xrbb sbb dac_bb vss quad_gen_run
.ends
