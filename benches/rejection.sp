rejection: bench data with images at fc and fc -/+ 50 MHz

.param ts={1/578.56e6}
.param tlo2={ts/1.5}
.param skew=27.3p
.include design/rfdac.spice
.include tests/cases/rejection_sources.spice

vdd vdd 0 {vdd}

vclk_fs clk_fs_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk_fs clk_fs_source clk_fs 50
vclk_lo2 clk_lo2_source 0 pulse(0 {vdd} {0.5n+3*tlo2-skew} 50p 50p {tlo2/2-50p} {tlo2})
rclk_lo2 clk_lo2_source clk_lo2 50

* reset for two cycles, then bench data
vrst_n rst_n_source 0 pwl(0 0 {0.5n+2.5*ts} 0 {0.5n+2.5*ts+50p} {vdd})
rrst_n rst_n_source rst_n 50
rmode1 mode1 0 50
rmode0 mode0 0 50
rdata_up data_up_source data_up 50
rdata_dn data_dn_source data_dn 50

xdut vdd 0 clk_fs clk_lo2 rst_n mode1 mode0 data_up data_dn outp outn test rfdac

rload outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p
ctest test 0 2p

.control
save v(outp) v(outn)
tran 10p 450n 0 50p
set wr_vecnames
set wr_singlescale
wrdata rejection.txt v(outp) v(outn)
.endc
.end
