sequencer supply power in full tone, at transistor level

.param ts={1/578.56e6}

vdd vdd 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p {ts/2-50p} {ts})
rclk clk_source clk_fs 50
vrst_n rst_n_source 0 pwl(0 0 {0.5n+2.5*ts} 0 {0.5n+2.5*ts+50p} {vdd})
rrst_n rst_n_source rst_n 50
vmode1 mode1 0 {vdd}
rmode0 mode0 0 50
rdata_up data_up 0 50
rdata_dn data_dn 0 50

xseq vdd 0 clk_fs rst_n mode1 mode0 data_up data_dn up dn sequencer

* dac_cell decode inputs and wire
cup up 0 15f
cdn dn 0 15f

.control
* reset and the mode synchroniser are over by 12 ns, then four tone periods
tran 10p 40n 0 20p
meas tran vsupply find v(vdd) at=1n
meas tran isupply avg i(vdd) from=12n to=39.6549n
let power = -isupply*vsupply*1e3
echo "sequencer_mw = $&power"
.endc
.end
