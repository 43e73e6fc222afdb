Design review findings
======================

The plan was reviewed before design work (R1 to R9), the first transistor-level landing was reviewed against it (R10 to R17), the revised plan was reviewed once more (R18 to R23), R24 was found in a whole-circuit run with quad_gen extracted, and R25 in one under mismatch at ss_cold. Each finding below is named by its number in that review, with the fix that the design carries and the bench or test that covers it. Benches named here are in ``signoff/rfdac.toml`` and run at tt, ss_cold, ss_hot and ff_cold; those in ``signoff/crossed.toml`` run at the six crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The filter folds the 9fs/4 image onto fc, so the carrier falls by up to 3 dB when the DAC edges sit mid-phase instead of on a phase boundary.
     - high
     - The DAC register sits in ``quad_gen`` on the divider's clock pair, and its path to the switch stages copies the phase path in the drawing and the schematic.
     - ``system.edge_offset_ps`` (project row ``edge_offset``, -50 to 0 ps) and the carrier rows.
   * - R2
     - A model stepping on the 576 ps phase grid puts every DAC edge on a boundary and reads the carrier 1.9 to 3.3 dB high.
     - high
     - The model will step at Ts/36 and place the DAC edges at the measured offset.
     - Still to come: the model, its known-answer tests and the agreement row are pending.
   * - R3
     - A transimpedance taken from the DAC port current leaves R_L out and reads the rejection 3 to 5 dB high.
     - medium
     - Rejection is H = V/D, with D the applied code spectrum held for Ts (``python/rfdac/spectrum.py``).
     - ``tests/test_spectrum.py`` (a linear network with a 50 ohm R_L where the two definitions differ), and the rejection rows.
   * - R4
     - The half-density pattern has strong lines at fs/8 and 3fs/8 that a broadband detector adds to its carrier reading.
     - high
     - The follower gates are AC-coupled through MIM capacitors with res_high_po bias, which sets a pass band around fc.
     - ``tests/test_spectrum.py`` (detector error with a two-line input) and the ``detector_error`` row.
   * - R5
     - NMOS switches conduct only above V_cm + Vth, so phases specified at 50% leave the outputs unshunted at every hand-over.
     - high
     - Hand-overs are set at the switches' conduction level, with fast final edges in ``quad_gen``.
     - ``quad_gen`` bench (project rows ``handover_12`` to ``handover_41`` and ``phase_edge``) and the rejection rows.
   * - R6
     - A beta multiplier with an NMOS core or in weak inversion lets I R_L rise about 32% from 27 to 125 C, and the common mode passes 0.5 V at ss_hot.
     - medium
     - The bias core is PMOS in strong inversion, and R_L and the bias resistor are both res_high_po.
     - ``bias`` bench (project row ``bias_temperature``), ``system.vcm_v`` (project row ``output_common_mode``) and the start-up rows.
   * - R7
     - The simulation cost was underestimated, and an extracted core with every finger would pass the run limit.
     - high
     - Whole-circuit decks save only the nodes their figures need, and the sequencer runs as logic in them (R23). The drawn core is simulated from its Magic extraction with parallel fingers and capacitor units merged into one instance each (``python/rfdac/merge.py``), which keeps npath at 28 devices.
     - CPU time of the system bench, recorded with the results in the README.
   * - R8
     - The noise-floor estimate was 17 dB optimistic.
     - low
     - The estimate is restated at about -103 dBc/Hz, and the dither and out-of-band gain are not raised (quarter-LSB dither, out-of-band gain 1.5).
     - Still to come: the ``noise_floor`` row on the model is pending.
   * - R9
     - The plan counted 2 pF per side of output capacitance, where the switches alone bring about 1.8 pF.
     - medium
     - Every MOSFET carries junction areas and perimeters, and the budgets use 3.5 pF per side.
     - The carrier rows, on schematics with ad, as, pd and ps.
   * - R10
     - The code transfer from the sequencer into the DAC's retiming flip-flops had no stated launch and capture edges and no margin row.
     - low
     - The sequencer launches on rising clk_fs edge k and the retiming captures on edge k+1. The ``retime`` bench runs the transistor-level sequencer into the DAC's clock path and retiming.
     - ``retime`` bench, project rows ``retime_setup`` and ``retime_hold`` (at least 100 ps) at every corner and crossing. The check against the routed clock tree waits for the flow.
   * - R11
     - A capacitance-only extraction with merged devices hides the metal resistance of the filter paths.
     - medium
     - Every strap and trunk segment of each path is a kit metal resistor, drawn with its marker layer, so the schematic, LVS and the extracted netlist all carry it. The switches stand in two rows with both output trunks between them and the pins in the middle, which keeps every path short.
     - ``npath_paths`` bench in ``signoff/core.toml`` on the extracted npath (project row ``path_metal``, at most 0.2 ohm at tt, ss_hot and ff_cold), and the ``npath`` bench's ``filter_path_metal`` row. Magic's resistance extraction of path 1 (``make path_resistance``, outside CI) measures what the straps leave out: 0.160 ohm at tt, so the drawn path holds 0.195 ohm at tt and about 0.30 ohm at ss_hot, which stands in ``signoff/pending`` (``path_metal_drawn``), as do the switches' diffusion contacts (``switch_contacts``).
   * - R12
     - Four separate filter capacitors pass a slow differential input, so the filter had pass bands at DC and 2fc as wide as the one at fc.
     - high
     - Two 400 pF capacitors, each connected in one phase and reversed in the opposite phase. The four-capacitor result is kept in the design failures.
     - ``npath`` bench transfer at 1 MHz and at 2fc relative to fc (project rows, at least 20 dB below fc).
   * - R13
     - Phase lines of 1.5 mm carrying the switch load cannot meet the 50 ps edge and the power row together.
     - high
     - The last two driver stages of each phase sit in ``npath`` beside their switch pair. Each 1.5 mm run from quad_gen is a light metal-3 line, drawn in the schematic as kit metal resistors with wire capacitance, and the DAC's clock path copies the light stage and the run.
     - ``quad_gen`` bench (``phase_edge`` at ss_cold and ss_hot) and ``supply_power`` at tt, with npath extracted. Both miss there and stand in ``signoff/pending``, with their figures in the README's results.
   * - R14
     - Each DAC half was one mismatch draw, because ``m`` copies without ``mult`` share one draw.
     - medium
     - Every ``m`` copy carries ``mult`` of the same value.
     - The mismatch rows of the DAC halves, the phases and the filter's rejection estimate, at six fixed-seed samples each.
   * - R15
     - The DAC stack and the clk_lo2 input buffer fail at crossed corners that the supply, temperature and passive ranges allow.
     - medium
     - The crossings are kept in ``signoff/crossed.toml`` with the dac, quad_gen, npath and retime benches and the rows that failed there.
     - Rows of ``signoff/crossed.toml``; the misses stand in ``signoff/pending``.
   * - R16
     - CI had too little time margin, and machines differ by three times in ngspice speed.
     - high
     - Shorter whole-circuit decks, the sequencer as logic in them (R23), and the CPU time of ``.ci/run`` and of the slowest bench recorded in the README at every landing.
     - CPU time of ``.ci/run``, printed at its end and recorded in the README.
   * - R17
     - The test-pin reading window was not a whole number of pattern periods.
     - low
     - Readings average over two periods of the half-density pattern (16 Ts).
     - ``detector_error`` row; ``benches/system_post.py``.
   * - R18
     - The switch could not be widened within the power row, because the phase drivers took 2.5 times the gate power.
     - high
     - Drivers moved to the switches (R13), quad_gen budgeted at 24 mW with its wiring.
     - ``quad_gen.quad_gen_mw`` and ``supply_power`` at tt.
   * - R19
     - The locked ss_hot has resistors and capacitors high, the filter's best case. Slow, hot and low is its worst and was run nowhere.
     - medium
     - The whole-circuit rejection bench runs at ss_hot_low in ``signoff/crossed.toml``.
     - ``rejection_low`` and ``rejection_high`` in ``signoff/crossed.toml``.
   * - R20
     - A CPU budget in minutes means little when machines differ by three times.
     - medium
     - The budget is stated against the time of the landed tt system run on the same machine, which the README records with the CPU time of ``.ci/run``.
     - The README's CI figures.
   * - R21
     - Path resistance cannot come from a capacitance-only extraction, and a narrowed strap passes DRC and LVS.
     - medium
     - As R11. A plate strap narrowed to 3 um in a trial moved its path from 0.066 to 0.111 ohm at ss_hot, still inside the budget, so the planted layout fault is a switch drawn onto the wrong plate.
     - ``path_metal`` row on the extracted npath; the fault ``wrong_plate`` in ``signoff/core.toml``, for lvs.
   * - R22
     - Pattern segments of 230 ns in the system bench broke the settling rule.
     - low
     - 290 ns for the full tone and for the half density, five time constants and twelve common periods. The zero code has no carrier window and runs 200 ns, five time constants and more than the test pin's 150 ns settling.
     - ``carrier`` and ``detector_error`` rows.
   * - R23
     - The sequencer at transistor level took four fifths of every whole-circuit run.
     - high
     - The whole-circuit benches run the gate netlist in d_cosim with Icarus on the bench's pins, then the analog blocks behind the kit's buffer cells on up and dn. The sequencer's function stays at transistor level in ``sequencer_gates`` at every corner, its timing in ``retime``, and its supply power in a short transistor-level deck that the system bench adds.
     - CPU time of the system and rejection benches; ``sequencer_gates``, ``retime_setup``, ``retime_hold`` and ``supply_power``.
   * - R24
     - Benches simulated quad_gen's schematic, so its drawing's slower clock path went unseen: DAC edges 242 ps into a phase, carrier -16.56 dBm at tt.
     - high
     - As R1. Every bench simulates quad_gen's extraction.
     - ``edge_offset`` and the carrier rows.
   * - R25
     - Under mismatch at ss_cold the clk_lo2 input lost swing and duty cycle: carrier -30.17 dBm in one sample.
     - high
     - The input's second pair has twice the current and half the load.
     - Clock pair rows at ss_cold, six samples; ``carrier_mismatch``.
