.subckt rfdac vdd vss clk_fs clk_lo2 rst_n mode1 mode0 data_up data_dn outp outn test
xsequencer vdd vss clk_fs rst_n mode1 mode0 data_up data_dn up dn sequencer
xanalog vdd vss clk_fs clk_lo2 up dn outp outn test rfdac_analog
.ends rfdac

* every block but the sequencer, which long benches run as logic
.subckt rfdac_analog vdd vss clk_fs clk_lo2 up dn outp outn test
xbias vdd vss pbias pcas pdet bias
xdac vdd vss up dn pbias pcas outp outn ckf ckfb code_a code_ab code_b code_bb dac_a dac_ab dac_b dac_bb dac_cell
xquad vdd vss clk_lo2 clk_fs ph1 ph2 ph3 ph4 ckf ckfb code_a code_ab code_b code_bb dac_a dac_ab dac_b dac_bb quad_gen
xnpath vdd vss outp outn ph1 ph2 ph3 ph4 npath
xdetector vdd vss outp outn pdet test detector

* the extraction keeps no capacitance under a kit metal resistor's marker, so the
* coupling of npath's stacked output trunks (outn on met5 over outp on met4) stands in here,
* as a hand estimate from their drawn overlap
ctrunks outp outn 0.27p

* body capacitance of quad_gen's four phase runs and four code runs: its schematic has none, so that it
* matches its layout, and the extraction keeps no wiring capacitance under a metal
* resistor's marker, so 1.5 mm of 3 um metal 3 at 0.11 ff/um stands in at each far end
cwire_quad_ph1 ph1 vss 165f
cwire_quad_ph2 ph2 vss 165f
cwire_quad_ph3 ph3 vss 165f
cwire_quad_ph4 ph4 vss 165f
cwire_quad_dac_a dac_a vss 165f
cwire_quad_dac_ab dac_ab vss 165f
cwire_quad_dac_b dac_b vss 165f
cwire_quad_dac_bb dac_bb vss 165f
.ends rfdac_analog
