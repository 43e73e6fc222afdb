yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
synth -top sequencer -flatten

# multi-supply and probe cells are not for this block
dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean

tee -o $out/stat.txt stat -liberty $liberty
write_json $out/sequencer.json
write_verilog -noattr $out/sequencer.v
