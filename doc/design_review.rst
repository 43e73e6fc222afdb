Design review findings
======================

The plan was reviewed before design work. Each finding below is named by its number in that review, with the fix that the design carries and the bench or test that covers it. Benches named here are in ``signoff/rfdac.toml`` and run at tt, ss_cold, ss_hot and ff_cold.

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
     - The DAC clock path in ``dac_cell`` is built from the same stage types as ``quad_gen``'s, and the clk_lo2 skew at the pins is given with the top-level ports.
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
     - Whole-circuit decks save only the nodes their figures need. The extracted core will be simulated with merged devices once it is drawn.
     - CPU time of the system bench at tt, recorded with the results. The layout is still to come.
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
