system: full tone, half density and zero code by the mode pins

.param ts={1/578.56e6}
.param tlo2={ts/1.5}
* clk_lo2 and clk_fs edges meet at the pins
.param skew=0

vdd vdd 0 {vdd}

* clocks through 50 ohm, 50 ps edges
vclk_fs clk_fs_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk_fs clk_fs_source clk_fs 50
vclk_lo2 clk_lo2_source 0 pulse(0 {vdd} {0.5n+3*tlo2-skew} 50p 50p {tlo2/2-50p} {tlo2})
rclk_lo2 clk_lo2_source clk_lo2 50

* sequencer output stage; the codes come from the logic run on the bench's pins: reset for two cycles,
* then full tone to 290 ns, half density to 580 ns, zero code to 780 ns; the zero code needs no
* carrier window, only the filter and the test pin settled (five time constants, and 150 ns)
vlogic vlogic 0 {vdd}
xsequencer vlogic clk_fs up_logic dn_logic up dn sequencer_outputs
xdut vdd 0 clk_fs clk_lo2 up dn outp outn test rfdac_analog

* pa driver input and test pin
rload outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p
ctest test 0 2p

* the klu solver takes a quarter off a whole-circuit run
.option klu

.control
save v(outp) v(outn) v(test) i(vdd) v(xdut.xnpath.g1) v(xdut.xnpath.g2) v(xdut.xnpath.g3) v(xdut.xnpath.g4) v(xdut.xdac.swa_p) v(xdut.xdac.swa_n) v(xdut.xdac.swb_p) v(xdut.xdac.swb_n)
tran 10p 780n 0 50p
set wr_vecnames
set wr_singlescale
wrdata system.txt v(outp) v(outn) v(test) i(vdd) v(xdut.xnpath.g1) v(xdut.xnpath.g2) v(xdut.xnpath.g3) v(xdut.xnpath.g4) v(xdut.xdac.swa_p) v(xdut.xdac.swa_n) v(xdut.xdac.swb_p) v(xdut.xdac.swb_n)
.endc
.end
