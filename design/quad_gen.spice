* junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 nf)

.subckt quad_gen_inv in out vdd vss wn=1 wp=2 nf=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29*nf)} ps={2*(wn+0.29*nf)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29*nf)} ps={2*(wp+0.29*nf)}
.ends

* input a sits at the top of the stack and triggers every rise
.subckt quad_gen_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ weak pull-down delays each phase rise, which sets the hand-over
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same as xna
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ weak pull-up, a stronger one opens a gap at ss_cold
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ same as xpa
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
.subckt quad_gen_driver a b ph vdd vss
xg a b n0 vdd vss quad_gen_nand2
x1 n0 ph vdd vss quad_gen_inv wn=24 wp=48 nf=4 $ drives the run and the first stage in npath
.ends

* run to the driver stages beside the switches, 1.5 mm of 3 um metal 3 in four segments
* at 0.11 ff/um, so 23 ohm and 165 ff
.subckt quad_gen_run near far vss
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

.subckt quad_gen vdd vss clk_lo2 ph1 ph2 ph3 ph4

* input buffer and clock pair
* run from the pin, about 300 um of metal 3 at 0.1 fF/um
cwire_clk_lo2 clk_lo2 vss 30f
xb0 clk_lo2 cin vdd vss quad_gen_inv wn=2 wp=6 $ p/n of 3 balances rise and fall delays at tt
xb1 cin cb1 vdd vss quad_gen_inv wn=3 wp=9 $ same ratio
xb2 cb1 ckb vdd vss quad_gen_inv wn=4 wp=12 $ four latch gates and the pair below
* the transmission gate stands in for the extra inverter on the ckb side
xbtn cin vdd ct vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay of about one inverter
xbtp cin vss ct vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same
xb3 ct ck vdd vss quad_gen_inv wn=4 wp=12 $ as xb2
xca ck ckb vdd vss quad_gen_inv wn=0.6 wp=1.2 $ small cross pair pulls ck and ckb into step
xcb ckb ck vdd vss quad_gen_inv wn=0.6 wp=1.2 $ same

* divider, i moves after the rising edge and q after the falling edge
xm ib i ckb ck q qb vdd vss quad_gen_latch
xs q qb ck ckb i ib vdd vss quad_gen_latch

* polarity buffers
xbi ib ibuf vdd vss quad_gen_inv wn=3 wp=6 $ two gate inputs each
xbib i ibbuf vdd vss quad_gen_inv wn=3 wp=6 $ same
xbq qb qbuf vdd vss quad_gen_inv wn=3 wp=6 $ same
xbqb q qbbuf vdd vss quad_gen_inv wn=3 wp=6 $ same

* phases in time order
xd1 ibuf qbuf s1 vdd vss quad_gen_driver
xd2 qbbuf ibuf s2 vdd vss quad_gen_driver
xd3 ibbuf qbbuf s3 vdd vss quad_gen_driver
xd4 qbuf ibbuf s4 vdd vss quad_gen_driver

* runs of equal length
xr1 s1 ph1 vss quad_gen_run
xr2 s2 ph2 vss quad_gen_run
xr3 s3 ph3 vss quad_gen_run
xr4 s4 ph4 vss quad_gen_run
.ends
