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
xoq xb q vdd vss dac_cell_inv wn=2 wp=4 $ drives the code wire to quad_gen
xoqb x qb vdd vss dac_cell_inv wn=2 wp=4 $ same
.ends

* last two stages from a code run to a switch gate, lighter than npath's for the lighter gate;
* the first stage's pull-down sets where a pair crosses, below mid-supply
.subckt dac_cell_stages in sw vdd vss
x2 in n2 vdd vss dac_cell_inv wn=60 wp=78 nf=12 $ pull-down sized to put the dac edges ahead of the phase boundaries
xpad in spare vdd vss dac_cell_inv wn=16 wp=150 nf=20 $ with x2 loads the run as the first npath stage does
x3 n2 sw vdd vss dac_cell_inv wn=110 wp=230 nf=32 $ about 1 pf of switch gate
cwire_gate sw vss 60f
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

.subckt dac_cell vdd vss up dn pbias pcas outp outn ckf ckfb code_a code_ab code_b code_bb
+ dac_a dac_ab dac_b dac_bb

* clock and code wires to quad_gen, about 300 um of metal 3 at 0.1 ff/um
cwire_ckf ckf vss 30f
cwire_ckfb ckfb vss 30f
cwire_code_a code_a vss 30f
cwire_code_ab code_ab vss 30f
cwire_code_b code_b vss 30f
cwire_code_bb code_bb vss 30f

* decode, minus moves half a and plus moves half b
xiup up upb vdd vss dac_cell_inv wn=1 wp=2 $ minimum, off the timed path
xidn dn dnb vdd vss dac_cell_inv wn=1 wp=2 $ same
xdm up dnb minus vdd vss dac_cell_nor2
xdp dn upb plus vdd vss dac_cell_nor2
xim minus minusb vdd vss dac_cell_inv wn=1 wp=2 $ minimum, off the timed path
xip plus plusb vdd vss dac_cell_inv wn=1 wp=2 $ same

* capture on the falling clk_fs edge, half a period after the sequencer moves up and dn,
* so the codes reach quad_gen's register half way between two of its clock edges
xma minus minusb ckf ckfb ma mab vdd vss dac_cell_latch
xsa ma mab ckfb ckf code_a code_ab vdd vss dac_cell_latch
xmb plus plusb ckf ckfb mb mbb vdd vss dac_cell_latch
xsb mb mbb ckfb ckf code_b code_bb vdd vss dac_cell_latch

* switch stages, a low gate turns its switch on
xwap dac_a swa_p vdd vss dac_cell_stages
xwan dac_ab swa_n vdd vss dac_cell_stages
xwbp dac_bb swb_p vdd vss dac_cell_stages
xwbn dac_b swb_n vdd vss dac_cell_stages

xhalfa vdd pbias pcas swa_p swa_n outp outn dac_cell_half
xhalfb vdd pbias pcas swb_p swb_n outp outn dac_cell_half

* load resistors, the bias resistor's width so that i r_l tracks
xrlp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40 $ 40 segments in parallel, about 51 ohm
xrln outn vss vss sky130_fd_pr__res_high_po w=1.41 l=7.7 m=40 mult=40 $ same

* run to the filter, about 400 um of 5 um wide metal 3 at 0.25 fF/um
cwire_outp outp vss 100f
cwire_outn outn vss 100f
.ends
