sequencer gate netlist at transistor level, each mode for 40 cycles

.param ts={1/578.56e6}
.include tests/cases/sequencer_sources.spice

vdd vdd 0 {vdd}

* clock and pins through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk clk_source clk_fs 50
rrst rst_n_source rst_n 50
rmode1 mode1_source mode1 50
rmode0 mode0_source mode0 50
rup data_up_source data_up 50
rdn data_dn_source data_dn 50

xseq vdd 0 clk_fs rst_n mode1 mode0 data_up data_dn up dn sequencer

* dac_cell retiming input and wire
cup up 0 10f
cdn dn 0 10f

.control
save v(clk_fs) v(up) v(dn)
tran 10p 290n 0 20p
set wr_vecnames
set wr_singlescale
wrdata sequencer_gates.txt v(clk_fs) v(up) v(dn)
.endc
.end
