.subckt rfdac vdd vss clk_fs clk_lo2 rst_n mode1 mode0 data_up data_dn outp outn test
xsequencer vdd vss clk_fs rst_n mode1 mode0 data_up data_dn up dn sequencer
xbias vdd vss pbias pcas pdet bias
xdac vdd vss clk_fs up dn pbias pcas outp outn dac_cell
xquad vdd vss clk_lo2 ph1 ph2 ph3 ph4 quad_gen
xnpath outp outn ph1 ph2 ph3 ph4 vss npath
xdetector vdd vss outp outn pdet test detector
.ends rfdac
