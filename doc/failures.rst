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
