Design failures
===============

Each failure met while designing, with its cause and the fix. Figures come from the schematic.

Filter switch too narrow
   At 700 um the nfet_01v8_lvt switch measured 1.34 ohm at tt and 2.50 ohm at ss_hot with a 0.38 V common mode (``npath`` bench), against 1.2 and 2 ohm. The kit model's on-resistance is higher than the plan's estimate. The switch was widened to 896 um (128 fingers of 7 um), which gives 1.04 ohm at tt and 1.95 ohm at ss_hot. At a 0.5 V common mode ss_hot still reads 2.42 ohm.

Detector hold too slow
   A 5 kohm and 1 pF hold settled to 1% in 147 ns at ss_hot, against 150 ns, because the followers' own source resistance (about 3 kohm at 7 uA each) adds to the hold resistor. The hold was cut to 3 kohm and 0.5 pF, which settles in 94 ns at ss_hot.

Detector bench source ran past its end
   ngspice's B-source ``pwl`` extrapolates past its last point, so the second amplitude step in the ``detector`` bench read 2.2 V. An end point at 1 us holds the level.

Bias core pair of one device type
   With both core devices pfet_01v8, I R_L rose about 27% from 27 to 125 C and fell about 24% at -40 C (scratch deck with an ideal mirror, tt). A strong-inversion beta multiplier's current goes as 1/mobility whatever the device type. The device on the resistor side is now pfet_01v8_lvt, so the threshold difference of the pair, carried by the resistor, cancels the mobility drift. I R_L now stays within 3.9% over temperature at every process corner (``bias`` bench).

Cascode gate too close to the source gate
   pcas was only about 0.1 V below the replica, which left the source unit in triode (Vsd 0.10 V at tt), and a weak pcas sink lagged at start-up so that the current overshot to 2.3 times its final value. A larger shift resistor and a wide triode sink now hold pcas near vss, with no overshoot (``startup`` bench).

Start-up sense device too weak
   A sense device of W = 2 against a 2 to 4 uA pull-up left the start-up branch on in a trial at tt, 1.98 V, -40 C, and pushed the unit current to 38 uA. A W = 8 sense device and an L = 20 pull-up give more than ten times margin.

Phase widths alternating
   Phases alternated between 612 and 574 ps because the clk_lo2 input buffer, with a p/n ratio of 2, skewed its rise against its fall by 47 ps at ss_cold. A ratio of 3 leaves 18 ps at ss_cold (``quad_gen`` bench).

Phases overlapping at the conduction level
   The NAND's fast rise made the phases overlap by 31 to 44 ps where the switches start to conduct, which costs in-band gain. A whole-circuit run at tt with that version read -15.7 dBm of carrier with 49 ps of overlap. The NAND pull-down was weakened, because skewing the inverter ratios instead widened the spread over the corners to 30 ps.

Slow phase edges at ss_hot
   A 180/800 or 240/680 um final stage gave 55 to 57 ps edges at ss_hot, against 50 ps. A 220/800 um final stage behind a 72/220 um pre-driver gives 49 ps.

DAC switches with no headroom
   pfet_01v8 switches need their tail above 1.1 V at ss_cold with the gate at vss, which leaves nothing for the cascode. The switches are now pfet_01v8_lvt, each pair in its own n-well tied to the tail.

Switch pair crossing both off
   Small driver changes moved the pair's crossing between 0 and 1.15 V. At 1.15 V both switches were off for a moment and the cascode fell into triode. The second driver inverter is now 36/94 um, which crosses at 0.07 to 0.27 V over the corners.

Retiming on the falling edge
   Retiming on the falling clk_fs edge lost data at ss_cold once up and dn moved more than 0.55 ns after the rising edge, because the decode ahead of the flip-flops is slower than the clock buffer. The retiming is now on the rising edge.

DAC bench integration
   Trapezoidal integration rang between the bench ammeters and the output capacitance, a fixed 7.5 mA step threshold was wrong at the other corners' full scale, and gate feedthrough glitches were taken for current steps. The ``dac`` bench now uses gear integration, a threshold at half the measured levels, and steps anchored on the gate crossings.

Sequencer in d_cosim inside the analog run
   With the gate netlist in d_cosim inside the whole-circuit deck, the system bench still took 21 CPU-minutes at tt, about 60% of the transistor-level sequencer's run. Any XSPICE event node that feeds the analog run (an analog-to-digital bridge on clk_fs, or a digital source behind a digital-to-analog bridge) about doubled the time points: a 120 ns cut took 20,865 points against 9,460 with up and dn from pulse sources. The logic only reads the pins, so it now runs first in its own d_cosim deck on the bench's pins, and its codes drive the kit's buffer cells in the analog run as PWL sources. The system bench then took 10.9 CPU-minutes at tt with 66,313 points.

Phase-threshold sweep in the quad_gen bench
   The bench took the switch threshold from a DC sweep of a probe device, which solved the whole deck at every point and fell into gmin stepping at fs_cold and ff_cold_high (over 5 minutes a corner). The threshold now comes from a slow gate ramp on the probe during the transient, and each corner runs in about 10 s.

Phase runs slowing the switch-gate edges
   With each phase's 1.5 mm run drawn as metal-3 resistance (36 ohm at ss_hot with resistors high at 125 C), the 20-80% edge at ss_hot went from 49.4 to 50.7 ps. The run was widened from 2 to 3 um and the first npath stage given more drive, which leaves 50.19 ps (``quad_gen`` bench, ss_hot), still 0.19 ps over.

Edge offset drifting over the corners
   Once the phase runs and the stages at the switches were in place, the DAC's clock path no longer copied the phase path, and the edge offset ran from -39 ps (ff_cold) to -107 ps (ss_cold) at a 27.3 ps skew (``retime`` bench). The DAC drivers now copy quad_gen's light stage and the run, with a dummy load for the first npath stage, which brings the spread over the four corners to about 14 ps. The skew became -18 ps (clk_lo2 lags clk_fs).

Single-ended clk_lo2 pin into a differential pair
   An AC-coupled pin against a fixed reference did not give a symmetric clock pair. With one pin the pair's common mode follows the input, and charging the tail capacitance kicks both outputs one way on the rising edge and the other way on the falling edge. The ck and ckb rising delays differed by 33 ps at tt and 100 ps at sf_cold, and the stage did not toggle at ss_cold and fs_cold with its tail mirror in triode. The CMOS input buffer was kept.

Four separate filter capacitors
   With four capacitors, one a path, a slow differential input charged all four alike, so the filter had pass bands at DC and at 2fc as wide as the one at fc. The landed four-capacitor npath with ideal phases passed 11 MHz only 6.6 dB and 2fc only 1.2 dB below fc (figures of the review of the first landing, not rerun here). The filter is now two 400 pF capacitors, each connected in one phase and reversed in the opposite one, which puts 1 MHz 23.55 dB and 2fc 23.68 dB below fc at tt (``npath`` bench, schematic).

Source unit out of headroom at 1.62 V
   The switch tail sits at 0.87 to 1.04 V with the switch gate at vss, which leaves 0.58 to 0.66 V for the source and the cascode, and 4 um units each needed 0.24 to 0.31 V to saturate. The source margin was 44.5 mV at ss_cold and -23.5 mV at ss_cold_low, the cascode's 41.6 mV at ss_hot and -45.7 mV at ff_hot_low. The sources are now 24 um units and the cascodes 32 um lvt units in an n-well on their source, biased from a diode with a resistor drop that holds the source unit about 0.3 V below vdd. Every corner and crossing now keeps at least 125 mV (``dac`` bench).

Cascode gate pumped by the switch tail
   Kicks through the cascode overlap were restored faster downward than upward, so pcas rose 70 mV at ss_hot_low and the source margin fell from 142 to 70 mV. A 50 pF capacitor from pcas to vss holds it.

Cascode-gate capacitor to vdd stalling start-up
   With the pcas capacitor to vdd, pcas stayed high through the supply ramp and kept the cascodes off, so start-up took 2.3 to 4.8 us against 2 us. The capacitor now goes to vss, and with 80 uA in the pbias branch start-up takes at most 1298 ns (``startup`` bench, ss_cold).

Clock input, first versions
   A 0.5 V peak-to-peak input into the pair with 2 kohm loads and small sense inverters did not divide at ss_cold (widths 637 and 803 ps), because the sense inverters were too weak on a 0.4 V swing. A full-swing single-ended input made ph1 exceed ph2 by 13 to 36 ps at every corner, because the tail followed the input on one side of the crossing only. A second stage with 0.58 V of swing split the hand-overs to -28 and -14 ps at ss_cold_low. The input now goes through a capacitive divider to 0.16 V peak to peak into two resistor-loaded pairs with about 1 V of swing at the second, AC-coupled into equal sense inverters held at their threshold by a shorted replica (``quad_gen`` bench, every corner and crossing).

Hand-overs that did not follow the switch threshold
   The switches conduct above V_cm + V_th, 50% of vdd at ff and 68% at ss_cold, and adjacent phases crossed near a fixed fraction of vdd, which left a 27 ps gap at ss_cold and a 12 ps overlap at ff_cold. A starving device at 0.55 vdd and 48 um made the phases overlap by half a period at ss_cold, and a metal resistor in the light stage's pull-up made the shift depend on process (+15 to +22 ps). The light stage now pulls down through a 120 um device with its gate at 0.62 vdd, so the phases fall later where the threshold is high, and a poly resistor in the pull-up's gate centres the hand-overs, which now stay within -8.9 to +4.9 ps at every corner and crossing (``quad_gen`` bench).

Edge offset following the process but not the passives
   A delay of four inverters in the DAC drivers, standing in for the new clock input's longer delay, followed the process corner but not the resistor corner: the edge offset read +27.3 ps at ss_hot_low against -13.8 ps at ss_hot, and -54.4 ps at ss_cold (``retime`` bench). The DAC's clock path now copies the quad_gen clock input itself, which kept the offset within -28.4 to -49.2 ps over the corners and crossings at a -18 ps skew (``retime`` bench). The skew is now -8 ps, which moves every offset 10 ps toward the boundary. That later retiming edge cut the hold margin to 79 ps at ff_cold, so the codes now pass four small inverters ahead of the decode (hold at least 107 ps).

Supply row at tt
   With the clock-input copy and the wider DAC units the supply read 60.46 mW at tt against 60 mW (``system`` bench). Each DAC half now has 365 units instead of 375, 14.6 mA full scale, which gave 59.55 mW and -14.18 dBm at tt in a single run of the bench.

System bench over its CPU budget
   With the clock-input copies and the stages at the switches, the system bench took 15.0 minutes at ff_cold in CI on a machine where the first landed tt system run took 36.0 CPU-minutes, 2% over the budget of 4.5 minutes on the reference machine. The klu solver took a quarter off each whole-circuit deck, and the zero-code pattern, which needs no carrier window, was cut from 290 to 200 ns. The bench then took 14.4 minutes at ff_cold in the next clean-clone CI run, about 4.4 on the reference machine.

Magic script errors
   A Tcl procedure named ``switch`` replaced Tcl's own command and broke the kit's generator scripts, so it was renamed. Tcl errors in a Magic batch script do not stop Magic, so an incomplete GDS was written once; the drawing now runs inside ``catch`` and exits 1 on an error.

MIM spacing in the capacitor channel
   Magic's capm.11 (a MIM capacitor at least 1.34 um from unrelated metal 3) failed at 232 places, where the channel's metal-3 extensions came within 0.7 um of the other array. They now stop 1.5 um short.

Ideal wire loads and metal resistor sizes in lvs
   LVS refuses the schematic's ideal wire-load capacitors and compares the width and length of kit metal resistors. npath's schematic now has no wire loads, and its strap resistors carry the drawn sizes. Until the whole circuit simulates the extracted core, the top netlist carries the extracted output-trunk capacitance (0.61 and 0.67 pF) in their place.

Output trunk under the other output's straps
   The first floorplan ran the outn straps under the outp trunk, which gave outp 1.02 pF of wiring against 0.61 pF on outn. The outn trunk now runs above the switch row, and the outputs carry 0.61 and 0.67 pF.

Phase hand-overs under mismatch
   With six fixed-seed mismatch samples on the ``quad_gen`` bench, the hand-overs reached -14.44 ps at tt and -13.63 ps at ff_cold against -10 ps, and the ph3 width 596.60 ps at tt against 596.1 ps. The spread arises inside quad_gen. In every sample at tt the switch-gate widths at the conduction level are the quad_gen output widths at half the supply plus 11.7 to 12.7 ps, so the npath stages add about 0.5 ps at most. Two effects were seen in a scratch deck with more probes. The clock pair's high time moved from 584.7 ps to between 581.8 and 600.8 ps of its 1152.3 ps period, which alternates the widths by up to 21 ps. Adjacent phases also fall and rise through separate buffers, NAND gates and light stages, which moved single hand-overs by up to 7 ps. The nominal hand-overs sit at -7.6 to -9.7 ps, near the overlap limit, so there is no room for this spread. Five resizes were then run on the schematic (``quad_gen`` bench, npath as its schematic). A longer poly resistor in the light stage's pull-up gate centred the four corners within -2.2 to +1.9 ps but put the crossings at -14.7 (fs_cold) to +9.6 ps (ff_cold_high), because that resistor's own corner then set the centring. A smaller starving device with a lower bias ran away cold at 1.62 V (fs_cold -18.2 ps). Wider polarity buffers and NAND pull-downs gave -2.9 to +7.1 ps over all ten corners, and 10% smaller npath stages on top held every sample but slowed the ss_hot edge to 48.9 ps. The last resize (NAND 7.8/7.4 um, light-stage pull-down 29 um, starving device 108 um, polarity buffers 4.2/6 um, npath stages 76/228 and 192/684 um, with the DAC's copies alike) held every sample at tt and ff_cold (hand-overs -6.5 to +3.8 ps), every corner and crossing, and took 26.51 mW at tt. A scratch split of the worst old sample gave 1.8 ps from the NAND gates, 1.5 from the latches, 1.1 from the light stages, 0.7 from the polarity buffers and 0.1 from the npath stages. That resize was then applied to the schematic and the drawing. With npath simulated from its merged extraction it did not hold everywhere. The hand-overs opened to +12.8 ps at ss_hot, +10.65 ps at ss_cold and +10.7 ps at sf_cold, and tt sample 6 spread its widths from 554.3 to 595.86 ps, which is wider than the 40 ps window. A scratch run of that sample with each device group's mismatch removed (mult set very large) traced most of the width alternation to the first input pair, whose offset shifts the clock pair's duty cycle against the small input swing.

   Four further size changes were made, with no change of topology. The shunt capacitors of the clock input (xcsh, xcshn) were cut from 22 to 19 um, which raises the swing at the first pair to about 0.2 V peak to peak, so its offset moves the duty cycle less. This adds about 3 ps of fixed alternation between ph1/ph3 and ph2/ph4 at tt. The light-stage pull-down was widened to 32 um and the polarity buffers' n devices were cut to 3.6 um. Together they narrow the spread between ss_hot and ff_hot_low, because the buffers move the hot, slow corner more and the pull-down moves the fast one more. The starving device was cut to 102 um, which moves the hand-overs toward overlap, most at the cold corners. The DAC's copies follow, and the drawn quad_gen follows every size. With npath extracted (single-bench runs of ``quad_gen``, ``retime`` and ``dac_mismatch``, schematic quad_gen), the hand-overs lie within -6.03 ps (ff_hot_low) and +8.93 ps (ss_hot) over the four corners and six crossings. Over the six samples they lie within -4.11 and +3.93 ps at tt and within -6.17 and -0.76 ps at ff_cold, and the widths within 559.01 and 595.16 ps at tt and within 567.70 and 592.57 ps at ff_cold. quad_gen takes 30.12 mW at tt. The tightest margins are ss_hot (1.07 ps to the hand-over limit) and the ph3 width of tt sample 6 (0.94 ps). With the DAC's copies changed alike, the ``retime`` bench gives an edge offset of -11.7 ps at tt, -11.5 ps at ff_cold, -16.3 ps at ss_hot and -42.5 ps at ss_cold, with setup at least 829 ps and hold at least 137 ps. The DAC halves (``dac_mismatch``, six samples at tt and ss_cold) differ by -0.184 to +0.140% in current, and their steps lie -1.85 to +2.23 ps apart.

Stage strap beside a wide vdd bar in npath
   With the npath stages at 76/228 and 192/684 um, the p fingers became 7.125 um instead of 7.5 um, and each first stage's vdd bar on met3 came within 0.31 um of the strap that joins its output to the second stage's gate. The bar is wider than 3 um, so it needs 0.4 um (Magic met3.3d, KLayout m3.3cd), and the core's drc failed at eight places. The strap now ends 0.5 um below the vdd bar of the stage it leaves, and keeps its former height where the fingers are taller.

Threshold probe with its own mismatch
   The ``quad_gen`` bench took the conduction level from one 7 um finger, which under mismatch drew a threshold of its own, so the level moved by about 7 mV (one sigma) from sample to sample and the widths and hand-overs by up to 0.53 ps. The probe now has m and mult of 128, so it draws the spread of a whole switch (0.6 mV), and the figures without mismatch are unchanged.

Switch pair ratio from a one-sided drive
   The first cut of the ``npath_mismatch`` bench drove only outp in its AC runs and read a 0.71% difference between the two switches of a pair without mismatch. The common-mode swing sent capacitive current through the switch junctions and gates, so the two switches did not carry the same current. Both outputs are now driven in antiphase, and the difference reads 0 without mismatch.

Phase generator power at tt
   quad_gen with its runs and the stages in npath took 26.94 mW at tt against 24 mW (``quad_gen`` bench), 21.1 mW of it in the npath stages: the eight switch gates take about 11 mW and the last stage's own input and junctions most of the rest. Three attempts were run. A smaller last stage behind a stronger pre-driver, and separate skewed pre-drivers for each switch pair, each moved the power by under 2 mW. Cutting the last stage's pull-up from 720 to 480 um gave 24.80 mW at tt, but at ss_hot the hand-overs opened to +14 ps and the slowest edge to 54.8 ps, outside their rows, so it was not kept. The row stays pending. It conflicts with the filter transfer at ss_hot, which needs wider switches.

Filter transfer at ss_hot
   The transfer at 1 MHz and at 2fc below fc read 18.86 and 19.17 dB at ss_hot against 20 dB (``npath`` bench, 896 um switches at 1.95 ohm). Three attempts were run. Switches of 1050 um gave 19.6 and 19.9 dB. Switches of 1344 um with both npath stages 1.5 times larger gave 21.32 and 21.66 dB at ss_hot, but quad_gen then took 38.6 mW at tt against 24 mW, so they were not kept. The rows stay pending, since the switch width that meets them misses the power row by more than the present one.

Output trunks fed from one end
   The first drawn npath had a single 846 um switch row with its outp and outn trunks on met4, 20 um wide, along the whole row and pinned at its left end. The trunks were in no netlist, so the capacitance-only extraction hid them. Fed from one end, a trial put 3.4 ohm (tt) and 5.2 ohm (ss_hot) of metal on the far path, against 0.2 ohm. A shorter single row does not cure it, because every plate strap crosses a trunk and a wider trunk makes longer straps: a hand estimate gives about 0.28 ohm at ss_hot for the outer pairs whatever the row's size. The switches now stand in two rows, x's pairs facing capacitor x and y's pairs facing capacitor y, with both trunks between the rows (outp on met4 under outn on met5) and their pins in the middle, where the p switches' columns meet. No strap crosses a trunk. Every trunk segment and strap is a kit metal resistor, and the worst path holds 0.042 ohm at tt and 0.066 ohm at ss_hot (``npath`` bench, schematic). The turns from the trunks into the switch columns are not in the netlist, and a hand estimate of the metal sheet puts them at about 0.025 ohm more at ss_hot.

Switch fingers too tall for the substrate taps
   With 64 fingers of 14 um, the far ends of the switches lay more than 15 um from the substrate tap under the vss rail (Magic's LU.2). The switches now have 72 fingers of 12.44 um, which keeps them within 15 um of the tap on one side.

Taller driver fingers moving the hand-overs
   Re-shaping the last npath stages to 56 and 20 fingers, for 12.9 and 12 um p fingers, moved the hand-overs at ff_cold from -9.7 and -9.2 ps to -14.1 and -13.5 ps against 10 ps (``quad_gen`` bench), with the same widths. The stages keep their 96 and 32 fingers, which read -9.7 and -9.2 ps with the re-shaped switches.

Phase runs without capacitance in the extraction
   The schematic's runs lost their ideal capacitors so that lvs matches, and Magic extracts no wiring capacitance under a metal resistor's marker, so each drawn 1.5 mm run carries only its bends and ends (27 fF) in the extracted netlist. Without the 165 fF of each run the hand-overs moved from -7.9 to -10.3 ps at tt and the retime bench's edge offset from -20 to +13 ps (schematic). The run body now stands in at each far end at 165 fF, in the top netlist for the whole-circuit benches and in the ``quad_gen`` bench, which puts the edge offset at -37 to -10 ps over the four corners (``retime`` bench).

Divider wiring of unequal load on the drawn quad_gen
   The first drawing ran the four buffered divider outputs on met3 buses 1 um apart over the full 100 um of the drivers, gave the master's outputs shorter tracks than the slave's, and drew the b chain of the clock input with longer hops than the a chain. Adjacent complementary buses coupled 10 fF each, and on the extracted netlist ph1 and ph3 were 535 ps wide against 574 ps for ph2 and ph4 at tt. The buses are now 3 um apart and of equal length, phases 3 and 4 change drivers so that no bus spans more than two of them, every divider track in the latch row runs the same length 1.8 um from the next, and the a chain is the mirror of the b chain. That removed the alternation, and the widths lay within 555 to 563 ps at tt (extracted, with the run body stood in).

Late phase rises on the drawn quad_gen
   With the loads equal, every phase still rose late on the extracted netlist, by +10 to +20 ps of hand-over at tt. Each divider output carried 18 to 24 fF of wiring, and complementary signals ran side by side (ck and ckb coupled 12 fF, each divider output 2 to 4 fF with its complement), so that their edges at the nand inputs were slow, and the series pull-down answers a slow rising input later than the pull-up answers a falling one. The complementary tracks are now apart (ck and ckb at the two ends of the latch row and 3.6 um apart in the chain row, the vss strap between their verticals, sa and sb with vm between them), which cuts the ck to ckb coupling to 4.4 fF and puts the hand-overs at +4.7 to +8.3 ps at tt and -4.6 to -1.3 ps at ff_cold (extracted). Polarity buffers of 6/12 um, tried before this, gave much the same at tt but would widen the overlap of the schematic that ``signoff/rfdac.toml`` still simulates, so they were not applied.

Slow clock input on the drawn quad_gen at the slow corners
   The clock input's resistor-loaded and AC-coupled nodes carry 8 to 16 fF of wiring each on the extracted netlist, which the schematic lacks. At ss_hot the input's duty cycle drifts and the phases rise late (widths 531.6 to 571.8 ps, hand-overs +19.0 to +25.1 ps); at ss_cold its sense inverters no longer reach full swing on time and the widths run from 504 to 705 ps. The delay from the pin to the phase boundaries grows by about 330 ps at tt, which the DAC's clock replica, still a schematic, does not follow. Both stand in ``signoff/pending``; halving that wiring in a trial on the netlist did not bring ss_hot within its rows, so the clock input needs more bandwidth or a drawing with far shorter sense nodes.

Sizes for the drawn quad_gen's extraction
   Two further rounds of trials, run on branches and not applied, tried to bring the extracted quad_gen within its phase rows (trial copy of ``signoff/rfdac.toml`` with quad_gen extracted and merged, run body stood in). The first round's run folders are gone. The second round's figures come from runs /tmp/qx2/run5 (``quad_gen``, extracted), run10 (``retime``, extracted), run11 and run12 (schematic), run13 (mismatch, schematic) and run14 (crossings, schematic). The first sped up the clock input for its drawn wiring (both pairs at 300 uA from 15 um tails into loads of about 3.1 and 3.8 kohm, 2/4 um sense inverters, the sense tracks 2 um apart with vm between them). The clock input alone then held its rows, but every phase still rose late, by up to +11.1 ps of hand-over at tt, +41.3 ps at ss_cold and +29.5 ps at ss_hot. With the wiring of the clock input and the clock pair removed from the netlist the gap stayed at +14 to +24 ps at ss_hot and +26 to +39 ps at ss_cold, so it lies in the divider, the polarity buffers and the drivers.

   The second round, on the hand-over resize, traced most of that gap to the latches' held nodes (14 fF each, half of it coupling to the clock and divider tracks), then to the divider outputs and buses. The polarity buffers' low threshold turns the slow divider edges into a gap, and the 0.42 um keepers at l = 0.3 let the held nodes follow every kick of their couplings. Polarity buffers of 2.4/6 um, pass gates of 3/4.5 um, keepers of 1/0.15 um, a pull-up gate resistor of about 9 squares and a 90 um starving device met every phase row on the extraction at the four corners (hand-overs -6.1 to +1.2 ps, widths 561.8 to 594.1 ps), and the DAC's clock copy, given the same sizes and lumped capacitors for the drawn wiring of the copied path, held the ``retime`` rows with quad_gen extracted (edge offsets -14.3 ps at tt, -21.9 ps at ss_hot, -44.2 ps at ss_cold and -6.9 ps at ff_cold, hold at least 138 ps). The same sizes broke the rows that hold today on the schematic. The crossed corners read hand-overs down to -23.7 ps (ff_hot_low) and ph1 widths up to 606.1 ps, because the 9-square resistor then set much of the centring, and the six mismatch samples reached -12.52 ps at tt. At one ff_cold sample the operating point did not solve within the bench's time-out, since the stronger cross-coupled keepers give the divider several dc solutions. With the copy's capacitors, the schematic quad_gen put the DAC edges 275.7 ps after the boundaries at tt, so the switch to the extracted quad_gen must be made in one step with the copy. None of this is applied. The crossings and the mismatch samples would have to be run on the extracted quad_gen, and the divider would need a defined start-up state first.

Drawn junctions on the schematic at the fast corners
   The schematic now carries the drawn shared diffusions of the light stage (xp1, xn1 and the starving device), whose smaller junctions make the phases rise earlier. With the run body stood in at the far ends, the hand-overs read -11.7 ps at ff_cold and -11.5 ps at ff_hot_low against the 10 ps limit (schematic, ``quad_gen`` bench), where they read -9.7 and -7.8 ps with the former junctions and distributed run capacitors. They stand in ``signoff/pending``; on the extracted netlist ff_cold reads -4.6 to -1.3 ps.

Driver stripes loading the switch gates
   Once npath was simulated from its extraction, each switch-gate line (g1 to g4) carried 0.45 pF of wiring and each x2 output 0.20 pF, against about 2.8 pF of switch gate. The ``quad_gen`` bench read 31.84 mW at tt and a 58.6 ps edge at ss_hot, against 26.98 mW and 46.9 ps on the schematic. Most of the wiring was in the drivers' own fingers, where every source and drain stripe ran on met1 and met2 over the full finger height, 0.19 um from the stripes of the other net beside it. Each driver stripe now keeps its via1 and met2 under its own met3 bar only, so the drain and source stripes face each other on met1 alone. The lines now read 0.34 and 0.16 pF, and the bench 30.72 mW at tt and 55.76 ps at ss_hot.

   Cutting the met1 to the same half would bring g1 to 0.26 pF in the extraction, but the finger current would then run along the li (about 75 ohm/um). A hand estimate puts that at about 1 ohm in series with a last stage of about 8.5 ohm, which the capacitance-only extraction does not show, so the met1 stays full height. By a hand estimate about 0.13 pF of each line is the li stripes and the switches' gate poly beside their contacts, which no wiring change reaches. With the wiring capacitance of g1 to g4 left out of the netlist, the edge at ss_hot reads 49.2 ps, so the 50 ps row needs more drive in the last stage as well. Its pull-down needs the most, since the falling edge is the slower one at ss_hot (55.7 ps against 51.9 ps rising). The slow edges also open the hand-overs at ss_cold, where ph2 to ph3 and ph4 to ph1 read 10.10 and 10.03 ps against 10 ps (11.03 and 10.98 ps before the change, 3.6 ps on the schematic).

Supply and phase edges with the drawn filter
   With npath simulated from its merged extraction, the whole circuit took 64.19 mW at tt against 60 mW (``system`` bench, before the driver stripes were cut), where the schematic had read 59.54 mW. The drawn wiring on each switch-gate line and on each first-stage output (0.45 and 0.20 pF before the driver stripes were cut, 0.34 and 0.16 pF after) adds about 4 mW of gate drive, and it slows the switch-gate edges, so the slowest one reads 55.76 ps at ss_hot against 50 ps. The two rows pull against each other: a stronger last stage would restore the edge but take more power. The rows stand in ``signoff/pending``.

   A split of the supply at tt, from scratch copies of the ``quad_gen`` and ``dac`` benches with an ammeter on each group of blocks (npath extracted), gave 26.6 mW in the DAC's current, 4.0 mW in its four switch drivers, 1.2 mW in its clock input and 0.3 mW in its retiming logic; in quad_gen 1.3 mW in the clock input, 0.4 mW in the divider and polarity buffers, 4.3 mW in the NAND gates and light stages and 24.7 mW in the npath stages with the switch gates; the bias, detector and sequencer take 0.7 mW together. A fourth attempt scaled the npath stages' finger widths in a copy of the merged extraction, with the drawn wiring left as it was (``quad_gen`` bench). The last stage at 0.75 times gave 28.51 mW at tt (30.65 before), but a 68.5 ps edge at ss_hot and hand-overs of -13.1 ps at ff_cold; both stages at 0.6 times gave 27.22 mW, 83.0 ps and -16.9 ps; the first stage alone at 0.7 times gave 29.71 mW and 59.2 ps. The switch gates and their wiring take most of the stages' power, so no driver size brings the supply within 60 mW without losing the edge and hand-over rows. A stronger pull-down in the last stage (1.25 times) brought the ss_hot edge only to 53.1 ps and opened gaps of +14 to +16 ps at both slow corners. The whole last stage 1.25 times larger, pull-up and pull-down alike, in a copy of the merged extraction with the schematic following and the drawn wiring as it was (``quad_gen`` bench, scratch runs /tmp/pe), brought the ss_hot edge to 51.25 ps, still above 50, with hand-overs of +11.0 ps at ss_hot and 32.28 mW at tt (tt, ss_cold and ff_cold met their phase rows), so it was not kept. These are the three attempts on the edge row: the driver stripes cut, the stronger pull-down and the larger last stage.

Output node capacitance with the drawn filter
   A scratch AC deck at tt (clocks and codes static, all four phases low, npath from its merged extraction, the other blocks schematic) gave 6.18 pF on each output at fc: the 1 pF load, 0.16 pF of wiring and load resistor, 1.09 pF from the DAC halves (0.27 pF of it the cascode drains, seen through the on switch, and 0.20 pF the switch drains), 3.29 pF from npath, 0.11 pF from the detector and 0.54 pF from the trunks' 0.27 pF coupling, which a differential signal sees twice. Of npath's share, 0.61 pF was switch junction, 1.37 pF the switches' own overlap and 1.08 pF the coupling of each switch's output stripes to its plate stripes (271 fF a switch), which counts in every switch that is off. Each switch stripe ran on met1 and met2 over the full finger height beside the stripes of the other net. The switches now keep each stripe's via1 and met2 under its own met3 bar, as the driver stripes do, which cuts that coupling to 171 fF a switch. The carrier at tt moved from -14.44 to -14.27 dBm (``system`` bench, npath extracted), with the supply at 63.20 mW. The met1 that now carries half of each stripe's current to its vias adds, by a hand estimate from the met1 sheet, about 0.012 ohm to each path at tt, which the capacitance-only extraction does not show.

Path metal beyond the straps
   Magic's resistance extraction of path 1 (outp through switch 1p to capacitor x and back through switch 1n to outn) puts 0.335 ohm of metal in series beyond the kit metal resistors, at the kit's typical sheet and via resistances (``make path_resistance``, extracted layout, run /tmp/pres/run14). The straps of the worst path carry 0.042 ohm in the netlist (``npath`` bench), so the drawn path holds about 0.38 ohm at tt against the 0.2 ohm row. The extraction runs on a flat copy of npath cut at the near edge of capacitor x, where each plate strap ends on a marker stub, so the capacitor's own plates are not counted. Each net is reduced between the kit resistor terminals or pins where the path enters and leaves it. With every finger terminal of a switch shorted the figure is 0.335 ohm, a lower bound, and with the same current in every finger it is also 0.335 ohm. The metal's share is what the figure loses when a second extraction sets every metal layer and via to zero. The other three paths are its mirror images, with plate a on the n switch of the pair in paths 3 and 4.

   ======================================================  ==========
   part of path 1                                          ohm
   ======================================================  ==========
   outp trunk column, from its strap to the 1p strap       0.050
   switch 1p, drain stripes and bar                        0.030
   switch 1p, source stripes, bars and plate bar           0.059
   plate a, via stack from its strap to metal 3            0.062
   plate b, from its strap to the capacitor edge           0.000
   switch 1n, source stripes, bars and plate bar           0.059
   switch 1n, drain stripes and bar                        0.030
   outn trunk column, from the 1n strap to its strap       0.045
   ======================================================  ==========

   Magic's extresist builds its network from maximal tiles and routes each turn through one node on one layer, so it overstates wide sheets. A scratch finite-difference solution of a trunk column's corner (run /tmp/pres/run13), with its metal 3 and metal 4 in parallel (metal 5 as well for outn), gives 0.005 and 0.003 ohm instead of 0.050 and 0.045. The plate a stack holds 21 via4 and 522 via3 cuts in the drawing, which gives about 0.027 ohm by hand against Magic's 0.062 ohm. With these three parts replaced, the figure becomes about 0.21 ohm, so the path holds about 0.25 ohm at tt and, scaled as the straps scale (0.066 ohm at ss_hot), about 0.4 ohm at ss_hot. The switches' stripes, bars and plate bars, where the metal is narrow or evenly fed and Magic counts every via1 and via2 cut, give 0.18 ohm of the total, against the hand estimate of 0.012 ohm for the met1 alone in Output node capacitance with the drawn filter. The path metal row therefore does not hold for the drawing once what the straps leave out is counted, although the bench reads only the straps. No rejection run was made with the added resistance. By the figures in Budgets that set the design (bist-rf-dac architecture), 0.5 to 0.9 dB per ohm at ff_cold and about 2 dB per ohm at ss_hot, it would cost about 0.1 to 0.2 dB at ff_cold and 0.7 to 1 dB at ss_hot.

   The same extraction puts 0.76 ohm of each path (0.71 ohm with the fingers shorted) in the diffusion, licon, li and mcon of the switch stripes, mostly the licon cuts at 185 ohm each. Magic counts about 14 licon cuts in a stripe where the drawing has 36, so this part is high, and by the drawn count it comes to about 0.3 ohm a switch. The kit's model carries an internal series resistance (rdsw 103.65 ohm um at tt, about 0.12 ohm for 896 um), but the model is used with rdsmod = 0 and the switches carry no nrd or nrs, so it holds no contact resistance. This part is left out of the path metal. By the drawn count (36 licon cuts a stripe at 185 ohm, 36 drain and 37 source stripes) the contacts add about 0.28 ohm a switch, so each switch reads about 1.32 ohm at tt against its 1.2 ohm budget. It stands in ``signoff/pending`` and has not been simulated.

   The drawing was then changed with the cuts and the output capacitance kept. Every large via area of the trunk columns, plate bars and plate a stack is drawn as blocks of at most 2 by 2 or 4 by 4 cuts, with gaps slightly wider than the cut spacing so that a GDS read keeps them apart (0.1% fewer via3 cuts). Magic's extresist joins each via area at one node, so a wide sheet over one large via read as if it were fed at its centre, and this change alone brought the figure to 0.188 ohm (scratch run /tmp/pm/scratch3). Plate a's strap now leaves the plate bar on met3, crosses the gate bar as a 1 um kit resistor and enters a met3 and met4 stack of the plate, so no via4, met5 or second via3 lies on its path. Plate b's bar runs on met4 and met5 with eight rows of via4 up to a 1 um met5 strap at the capacitor's edge, and its met3 goes on past the fingers under more via3. The schematic's plate straps follow. Met4 beside the lower part of each output bar was tried and dropped, because Magic read the path 0.6 mohm higher with it.

   ======================================================  ==========
   part of path 1, after the change                        ohm
   ======================================================  ==========
   outp trunk column, from its strap to the 1p strap       0.011
   switch 1p, drain stripes and bar                        0.030
   switch 1p, source stripes, bars and plate bar           0.028
   plate a, from its strap to the capacitor edge           0.014
   plate b, from its strap to the capacitor edge           0.000
   switch 1n, source stripes, bars and plate bar           0.033
   switch 1n, drain stripes and bar                        0.030
   outn trunk column, from the 1n strap to its strap       0.014
   ======================================================  ==========

   The path now holds 0.160 ohm beyond the straps (``make path_resistance``, extracted layout, run /tmp/pm/run6), and the straps 0.035 ohm at tt and 0.055 ohm at ss_hot (``npath`` bench, extracted, run /tmp/pm/run8), so the drawn path holds 0.195 ohm at tt against 0.2 with no hand correction. A scratch finite-difference solution of the outp column's corner, fed across the trunk resistor's full edge, gives 0.013 ohm against Magic's 0.011, so the earlier hand values for the corners are no longer used. Scaled as the straps scale, the path holds about 0.30 ohm at ss_hot, and the row does not hold there. The switches' stripes, bars and plate bars give 0.121 ohm of the total, about 0.025 ohm a side in the split stripes alone, which a scratch one-dimensional model of a stripe confirms. With via1 and met2 over the full finger height a side would read about 0.006 ohm, but that coupled 100 fF a switch more to the output. The extraction still puts 170 and 171 fF between the output and plate sides of switches 1p and 1n. With the plate metal now over the gate bars, each switch-gate line carries 337 fF of wiring in the extraction, against 0.34 pF before. The carrier reads -14.19 dBm and the supply 62.73 mW at tt (``system`` bench, npath extracted, run /tmp/pm/run7). The ``npath`` bench reads 1.042 and 1.949 ohm, 23.61 and 18.59 dB at 1 MHz and 23.84 and 18.87 dB at 2fc at tt and ss_hot (run /tmp/pm/run8).

   Two more drawings of the switches were tried on a branch and not applied (``make path_resistance`` and the ``npath`` and ``quad_gen`` benches on the merged extraction, scratch runs /tmp/sw). With via1 and met2 over the full finger height of every switch stripe, as before the split, the path read 0.123 ohm beyond the straps at tt, so about 0.158 ohm with the straps and about 0.25 ohm at ss_hot, scaled as the straps scale. Only 0.037 ohm went, because the gencell's met1 already runs over each whole stripe, and each side of a switch still read about 0.02 ohm in its stripes and bars; the earlier drawing of this kind had coupled 100 fF more of each switch's output side to its plate. With 144 fingers of 6.22 um in place of 72 of 12.45 um (split stripes kept, straps and trunks redrawn, schematic following), the path read 0.108 ohm beyond the straps at tt, but the longer rows lengthened the outn trunks and the straps rose to 0.050 ohm at tt and 0.078 ohm at ss_hot (``npath`` bench), so the path holds about 0.158 ohm at tt and 0.25 ohm at ss_hot. The gate lines carried 409 fF of wiring against 337 fF, the ``quad_gen`` bench read 30.46 mW at tt and a 58.09 ps edge at ss_hot (30.14 and 57.17 before), and the filter transfer at ss_hot 18.52 and 18.81 dB (18.59 and 18.87 before). With the split stripes of 12.45 um the row therefore has three attempts: the via blocks and short plate straps (applied), full-height stripes and shorter fingers. Meeting it at ss_hot needs about half the drawn metal, which these switches, 896 um wide in one row of four a half, do not leave.

Switch contacts outside the device model
   The switches' licon cuts were then simulated once, outside CI, in a scratch copy of the merged npath extraction with 0.143 ohm in series with each switch's drain and 0.139 ohm with its source: the drawn count of 36 cuts a stripe at Magic's 185 ohm, over 36 drain and 37 source stripes, held at that value at every corner (scratch runs /tmp/sc). The ``npath`` bench read 1.322 ohm at tt and 2.229 ohm at ss_hot (1.042 and 1.949 without), so both switch rows miss, and the transfer below fc 21.88 and 22.08 dB at tt and 17.70 and 17.95 dB at ss_hot (23.61, 23.84, 18.59 and 18.87 without). The ``rejection`` bench at ss_hot read 17.59 and 17.57 dB (18.13 and 18.28 without), and the ``system`` bench at tt -14.15 dBm and 62.74 mW, so the locked rows still hold there. The kit's own schematic symbols give each device nrd = nrs = 0.29/W, which with the model's rsh of 1 ohm adds under 0.001 ohm to these switches, so the kit adds no contact resistance beyond the model; whether its fitted rdsw already holds the contacts of the devices it was fitted on is not known here, so the contacts are not added to the design. A switch that meets its rows with them needs about 25% more width, which is the trade recorded in Filter transfer at ss_hot: 1050 and 1344 um switches, the wider one with 1.5 times the npath stages at 38.6 mW of quad_gen power against 24.

Edge offset with the drawn filter
   The same wiring delays the phases at the switches, which the DAC's clock path does not copy. With clk_lo2 8 ps after clk_fs, the edge offset moved from -20 to -42 ps at tt and from -29 to -61 ps at ss_cold (``retime`` bench), against the -50 to 0 ps window. clk_lo2 now leads clk_fs by 18 ps at the pins, which moves every offset about 26 ps toward the boundaries.

DAC edges inside a phase with the drawn quad_gen
   With quad_gen's merged extraction put into the ``system``, ``rejection`` and ``retime`` benches (clk_lo2 18 ps ahead of clk_fs at the pins), the carrier read -16.56 dBm at tt against -15 and the DAC edges fell +241.9 ps after the nearest phase boundary (``system`` bench, tt). The DAC's retiming clock came from a schematic copy of quad_gen's clock input, latches and drivers inside dac_cell, which the drawn quad_gen no longer matched. A probe deck put the delay from the clk_lo2 pin to the clock pair at 398, 793, 580 and 274 ps on the extraction against 220, 370, 328 and 150 ps on the schematic (tt, ss_cold, ss_hot, ff_cold), so no pin skew could serve every corner. These runs were made on a branch in an earlier session, and their folders are gone.

   The DAC register now sits in quad_gen on the divider's own clock pair. Each code rail has a flip-flop for each ck edge and a select latch, which is the divider latch with a second input pair, so that the register's output leaves through one latch after a ck edge as a divider output does. From there to the switch stages the path copies the phase path in the drawing as in the schematic: polarity buffers loaded by a spare gate input, the light stages and the 1.5 mm runs. dac_cell keeps only the decode, a capture register on the falling clk_fs edge from a second copy of quad_gen's drawn clock input, and the two stages at the switches. On the schematic the edges then lay 18.7 ps (tt) and 25.6 ps (ss_cold) ahead of the boundaries (``retime`` bench, schematic quad_gen). A first drawing of a lighter register, two holding latches and the select, put them at -3.4 ps at tt but 157 ps off at ss_cold (branch of the earlier session, extracted), because a holding latch opened late was still settling when the select passed it.

   Drawn and extracted, the flip-flop register brought the tt carrier back to -14.10 dBm with the edges 16.5 ps ahead (``system`` bench, tt), but at ss_cold the clock input no longer divided. Its 1.5/3 um sense inverters, AC-coupled at their threshold, reached only about 1.1 V into the new 4/8 um stages and the drawn wiring at 867.84 MHz, so ck never rose (probe deck on the ``retime`` deck at ss_cold). Sense inverters of 3/6 um were not enough. Sense inverters of 4/8 um into 2.5/5 um stages swing fully. The clock input still takes about 30 ns at ss_cold for its coupling to settle after the clocks start (the clock pair's halves moved from 466 and 676 ps at 19 ns to within 2 ps of their final 564 and 588 ps at 35 ns, probe deck), so the ``retime``, ``quad_gen``, ``dac`` and ``dac_mismatch`` decks now measure from 36 to 43 ns. The remaining 24 ps of duty error came from unequal wiring on ck and ckb (122.1 and 136.7 fF extracted) and on the chains' ga and gb, which the drawing now equalises (131.0 and 131.4 fF).

   The register's setup then read 56 ps at ss_cold and 101 ps at ss_hot against 100 (``retime`` bench, extracted), because the codes reach the register late in the window at the slow corners. The flip-flops now run on a copy of the clock pair delayed by two inverters. Their outputs wait half a period for the select, so this moves their sampling later without moving the DAC edges. In a scratch copy of the extraction with the flip-flops moved onto such a pair (20 fF standing in for its wiring), the setup read 187.5 ps and the hold 303.8 ps at ss_cold. In the drawing the flip-flops left ck and ckb, whose wiring fell to 88.5 and 88.4 fF. The first of the two switch stages in dac_cell then got a stronger pull-down (60 against 30 um), with the dummy load beside it cut by the same width so that the run's load stays that of the first npath stage. This moves the DAC edges about 13 ps earlier at tt and ss_cold (scratch runs of the ``retime`` deck).

   Drawn with 1/2 and 2.5/5 um inverters, the delayed pair put the edges at ss_cold 5.4 ps after the boundaries against -28.3 ps at tt (``retime`` bench, extracted). A faster delayed pair (3/6 um inverters in both stages) brought ss_cold to -16.3 ps ahead of the boundaries, with the register's setup at 209.5 ps and its hold at 299.6 ps there (``retime`` bench, extracted), because with the slower pair the select at ss_cold passed a flip-flop output that was still settling. In the clean-clone run of commit a10bf8f the DAC edges lie 15.2 to 33.9 ps ahead of the boundaries over the four corners (``system`` bench), the carrier reads -13.87 dBm at tt, and the capture and the register keep at least 210 ps of setup and 267 ps of hold (``retime`` bench), all with quad_gen extracted.

   The DAC halves under mismatch at ss_cold no longer hold their rows. In four of six samples of the ``dac_mismatch`` bench their current steps lie between 1.89 and 3.40 ns after their clk_fs edge, varying from step to step, so the skew reads -17.2 to +1361 ps and one sample's mismatch 1.68% (single run at ss_cold, extracted quad_gen as the DAC's clock and code source). The six samples at tt hold (skew -1.48 to +3.53 ps, mismatch -0.20 to +0.06%). Both rows stood in ``signoff/pending``, and the cause was traced later ("Clock pair short of swing at ss_cold"). The phase swap planted in ``signoff/rfdac.toml`` reverses capacitor y in both of its phases, which leaves the filter's output as it was (carrier -13.87 dBm at tt with it, ``system`` bench), so only the hand-over rows catch it, and they already fail on the extraction. It stands in ``signoff/pending`` too.

Clock pair short of swing at ss_cold
   A whole-circuit run at ss_cold with two fixed-seed mismatch samples (both blocks extracted) read -16.31, -17.42 and -30.17 dBm of carrier, against -20 dBm in the second sample, where the phases overlapped by about 200 ps. quad_gen's clk_lo2 input no longer gave a full-swing, complementary clock pair. On the ``quad_gen`` bench at ss_cold ck and ckb sat above half the supply for only 39.8% and 41.0% of each period without mismatch, and for 7.9% and 23.0% in the worst of six samples, whose swing fell to 58% of the supply (extracted). A scratch deck, with the extraction's clk_lo2 input swapped for its schematic and its wiring lumped, traced the cause to the second pair of the input. With 5.4 kohm loads its outputs swung only 0.65 V at ss_cold against 0.79 V at tt, because its bias falls at low supply and its loads are slow at 867.84 MHz. The sense inverters then saw 0.49 V at their inputs and reached only 1.30 V at their outputs, and their mismatch against the replica and the light stages shortened both clocks' high times together.

   Cross-coupled inverters between the two sense outputs latched and stopped the divider at half the sense inverters' size, and at an eighth of it left the high times at 38.5 to 48.8% over eight seeds (scratch deck). The second pair now has twice the tail current (20 um in four fingers) and half the loads (2.7 kohm), so its swing stays at the same level with twice the bandwidth, 0.88 V at ss_cold. In the scratch deck the high times then lay within 47.4 and 53.1% over eight seeds at ss_cold. The drawing follows, and with quad_gen extracted the clock pair swings 105% of the supply at ss_cold with high times of 50.3% and 50.1%, 46.1 to 52.6% over six samples (``quad_gen`` bench). The carrier at ss_cold reads -16.15 dBm, and -16.94 and -16.85 dBm in two samples (``system`` bench, single runs). The two inputs take 0.54 mW more at tt.

   The phases at ss_cold now rise late as at the other corners, with hand-overs of +37.4 to +46.2 ps (``quad_gen`` bench, extracted). Before the change these read -3.8 to +15.7 ps, because both clocks sat low for a fifth of each period and the divider's latches then passed data early. The DAC halves at ss_cold still miss their skew row in four of six samples. In ss_cold sample 3 the b code reached its master latch in the DAC register 231 ps before that latch closed on the delayed clock, 54 ps later than in sample 1, which holds, and the flip-flop's output moved 0.89 ns after its clock edge instead of 0.31 ns (scratch rerun of the two ``dac_mismatch`` samples with more probes).
