sequencer gate netlist as logic, for the codes of a whole-circuit run

apins [d_clk_fs d_rst_n d_mode1 d_mode0 d_data_up d_data_dn] pins
.model pins d_source input_file="$PINS"
alogic [d_clk_fs d_rst_n d_mode1 d_mode0 d_data_up d_data_dn] [d_up d_dn] gate_netlist
* with the 50 ps ramp and the output buffer, about the 250 ps clock to output of the gate netlist at tt
.model gate_netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=150p

.control
tran 10p $STOP
eprint d_up d_dn > logic_events.txt
.endc
.end
