rejection: bench data with images at fc and fc -/+ 50 MHz

.param ts={1/578.56e6}
.param tlo2={ts/1.5}
.param skew=0

vdd vdd 0 {vdd}

vclk_fs clk_fs_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk_fs clk_fs_source clk_fs 50
vclk_lo2 clk_lo2_source 0 pulse(0 {vdd} {0.5n+3*tlo2-skew} 50p 50p {tlo2/2-50p} {tlo2})
rclk_lo2 clk_lo2_source clk_lo2 50

* sequencer output stage; the codes come from the logic run on the bench's pins: reset, then bench data
vlogic vlogic 0 {vdd}
xsequencer vlogic clk_fs up_logic dn_logic up dn sequencer_outputs
xdut vdd 0 clk_fs clk_lo2 up dn outp outn test rfdac_analog

rload outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p
ctest test 0 2p

* the klu solver takes a quarter off a whole-circuit run
.option klu

.control
save v(outp) v(outn)
tran 10p 450n 0 50p
set wr_vecnames
set wr_singlescale
wrdata rejection.txt v(outp) v(outn)
.endc
.end
