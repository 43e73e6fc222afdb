system: full tone, half density and zero code by the mode pins

.param ts={1/578.56e6}
.param tlo2={ts/1.5}
* clk_lo2 edges lead clk_fs by this skew at the pins, which sets the DAC edges just ahead of the phase boundaries
.param skew=27.3p
.include design/rfdac.spice

vdd vdd 0 {vdd}

* clocks through 50 ohm, 50 ps edges
vclk_fs clk_fs_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk_fs clk_fs_source clk_fs 50
vclk_lo2 clk_lo2_source 0 pulse(0 {vdd} {0.5n+3*tlo2-skew} 50p 50p {tlo2/2-50p} {tlo2})
rclk_lo2 clk_lo2_source clk_lo2 50

* reset for two cycles, then full tone to 330 ns, half density to 660 ns, zero code to 990 ns
vrst_n rst_n_source 0 pwl(0 0 {0.5n+2.5*ts} 0 {0.5n+2.5*ts+50p} {vdd})
rrst_n rst_n_source rst_n 50
vmode1 mode1_source 0 pwl(0 {vdd} 660n {vdd} 660.05n 0)
rmode1 mode1_source mode1 50
vmode0 mode0_source 0 pwl(0 0 330n 0 330.05n {vdd})
rmode0 mode0_source mode0 50
rdata_up data_up 0 50
rdata_dn data_dn 0 50

xdut vdd 0 clk_fs clk_lo2 rst_n mode1 mode0 data_up data_dn outp outn test rfdac

* pa driver input and test pin
rload outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p
ctest test 0 2p

.control
save v(outp) v(outn) v(test) i(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.xdac.swa_p) v(xdut.xdac.swa_n) v(xdut.xdac.swb_p) v(xdut.xdac.swb_n)
tran 10p 990n 0 50p
set wr_vecnames
set wr_singlescale
wrdata system.txt v(outp) v(outn) v(test) i(vdd) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.xdac.swa_p) v(xdut.xdac.swa_n) v(xdut.xdac.swb_p) v(xdut.xdac.swb_n)
.endc
.end
