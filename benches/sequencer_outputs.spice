* The sequencer's output stage: the kit's buffer cells at transistor level on up and dn, driven by the
* codes of the logic run. They take their own supply, so that a bench can leave them out of the IP's power.
.subckt sequencer_outputs vlogic clk_fs up_logic dn_logic up dn
xbuffer_up up_logic 0 0 vlogic vlogic up sky130_fd_sc_hd__buf_1
xbuffer_dn dn_logic 0 0 vlogic vlogic dn sky130_fd_sc_hd__buf_1
* clock pins of the sequencer's 16 flip-flops
cclock_pins clk_fs 0 30f
.ends sequencer_outputs
