Design review of tia
====================

The plan was reviewed before any drawing. Its ten findings and two open budget questions are kept here with the run or test that now covers each, or the pending row that stands until one exists. Later cases are added below them. A run named "CI" is the whole ``signoff run signoff/tia.toml`` that ``make test`` makes; its figures are in the design notes of tia.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - slow_125 with a steady 400 uA into ``in`` put VCE(T3) at 1.54 V and VCE(T5) at 1.49 V.
     - high
     - R3, R4 (130 Ohm) in the feedback followers' collectors, R5, R6 (50 Ohm) with D5, D6 in the output followers'.
     - Row vce at ipp 0, 15u and 400u at all nine corners, by benches/vce.tcl on every npn13G2 of the netlist (CI).
   * - 2
     - The beta helper held Q1 at two VBE (1.53 to 1.61 V at -40 C), and Q2 under the pmos diode sat at up to 2.3 V.
     - high
     - DH between the helper's base node and Q1's collector, MC (sg13_hv_nmos) between Q2 and the pmos diode. The helper's collector sits on a two-diode stack (h2) so that it too stays at about one VBE.
     - Row vce at tt_m40, slow_m40 and fast_m40, which includes Q1, Q2, QH, DH, DS1 and DS2 (CI).
   * - 3
     - Group-delay variation of 10.2 ps at slow_m40 on the schematic at the starting values.
     - high
     - The sizing engine is to size on group delay at every corner.
     - Row group_delay (CI). It misses at fast_m40 on the starting values, so it stands on signoff/pending until the engine sizes the block.
   * - 4
     - The intrinsic VBIC values predicted 19.1 GHz against 9.9 GHz simulated.
     - high
     - Terminal values from two-port admittances of the lone subcircuit.
     - Not built. Pending row ``engine:characterise``.
   * - 5
     - 10 fF more on ``in`` took slow_125 below 7.5 GHz; 2 fF from ``in`` to F cost 0.55 GHz.
     - medium
     - Parasitic budget, with base and collector of the input pair on different metals.
     - The extracted capacitances of ``in`` against the budget, in the design notes of tia, and row bandwidth at slow_125 on the extracted netlist (CI).
   * - 6
     - The emitter_cut fault could not fail the noise row and could not be drawn as two halves.
     - high
     - The engine's noise comparison catches it, the copy draws each input device whole.
     - Not built. Pending rows ``tia:fault:emitter_cut`` and ``tia:spec:noise``.
   * - 7
     - RF shorted gave 12 dBOhm at 177 degrees and a void run.
     - medium
     - benches/ac.sp prints the in-phase part of the transimpedance, floored at 0 dBOhm, and prints a bandwidth of 0 when there is no -3 dB crossing.
     - tests/bench_ac.test, case ac-swapped (swapped outputs print 0 dBOhm), and the fault rf_shorted_layout against lvs and row transimpedance (CI).
   * - 8
     - With no start-up device the cell started in 7 ns; the planned ratio could not fail.
     - medium
     - Row startup measures the settling time after the ramp; a broken-loop bench shows the loop gain.
     - Not built. Pending rows ``tia:spec:startup`` and ``tia:bench:loop_gain``.
   * - 9
     - At a 400 uA peak T1 soft-saturates (VCE 0.40 V at slow_125).
     - medium
     - The engine reports VCE(T1) at the peak; the 400u eye rows show the cost.
     - The vce bench prints the worst VCE of every device, T1 included, in its run log. Eye rows not built, pending row ``tia:bench:eye``.
   * - 10
     - The lowest sink node was stated at the wrong corner.
     - low
     - The plan names the tail (0.91 V) and the output (0.81 V) at slow_125.
     - Not shown yet: the vce bench saves only collector and emitter nodes. Pending row ``tia:bench:sink_headroom``.
   * - B1
     - CI time was not shown.
     - open
     - Time the first whole run.
     - The CI time in the design notes of tia.
   * - B2
     - The supply-current budget (20.6 mA at fast_125) and the noise budget were not shown.
     - open
     - Measure them.
     - Row supply_current (CI). Noise: pending row ``tia:spec:noise``.
