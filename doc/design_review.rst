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
     - Row group_delay (CI). At the starting values it missed at four corners on the extracted netlist until the bias repairs (rows G1 to G5) gave the sinks their full current. Since commit 1f3ffbc it is met at all nine, worst 9.91 ps at fast_m40, with 0.09 ps to spare.
   * - 4
     - The intrinsic VBIC values predicted 19.1 GHz against 9.9 GHz simulated.
     - high
     - Terminal values from two-port admittances of the lone subcircuit.
     - ``bin/elavi characterise`` (nine corners, in ``make`` and CI). At Nx 4, 3 mA and tt_27 the terminal gm is 55.07 mS against the intrinsic 90.17 mS, and fT 278.6 GHz against 410.8 GHz from the intrinsic values (design notes of the engine). tests/hand.test checks gm, fT, Cmu and Ccs at 1 mA against hand runs, and test ft-intrinsic shows the intrinsic route missing the current-gain run. ``bin/elavi compare`` on commit dd84cdd puts the extended model's bandwidth within 9.6 % under to 5.9 % over the schematic's at all nine corners, and the paper's two-pole model 0.7 to 12.8 % over (design notes of the engine, comparison). ``make compare`` runs in CI.
   * - 5
     - 10 fF more on ``in`` took slow_125 below 7.5 GHz; 2 fF from ``in`` to F cost 0.55 GHz.
     - medium
     - Parasitic budget, with base and collector of the input pair on different metals.
     - The extracted capacitances of ``in`` against the budget, in the design notes of tia, and row bandwidth at slow_125 on the extracted netlist (CI).
   * - 6
     - The emitter_cut fault could not fail the noise row and could not be drawn as two halves.
     - high
     - The engine's noise comparison catches it, the copy draws each input device whole.
     - The fault emitter_cut (tests/faults/emitter_cut.patch, T1 and T2 whole at Nx=1, DRC and LVS clean) against row noise in CI. As the review expected, it is not caught: 12.45 pA/sqrt(Hz) at worst (slow_125) against 15, listed as ``tia:faults:emitter_cut`` with its figures. Row noise itself is met at all nine corners, worst 9.47 pA/sqrt(Hz) at slow_125 (CI). The second entry, emitter_cut_compare, applies the same patch and runs ``make compare``, which predicts from the sizing record (Nx=4) and must print an unlisted noise miss (CI; its figures in the design notes of tia).
   * - 7
     - RF shorted gave 12 dBOhm at 177 degrees and a void run.
     - medium
     - benches/ac.sp prints the in-phase part of the transimpedance, floored at 0 dBOhm, and prints a bandwidth of 0 when there is no -3 dB crossing.
     - tests/bench_ac.test, case ac-swapped (swapped outputs print 0 dBOhm), and the fault rf_shorted_layout against lvs and row transimpedance (CI).
   * - 8
     - With no start-up device the cell started in 7 ns; the planned ratio could not fail.
     - medium
     - Row startup measures the settling time after the ramp; a broken-loop bench shows the loop gain.
     - Row startup by benches/startup.tcl at nine corners (CI), which also fails when the cell starts with ``su`` held low, and the fault startup_weak. The loop gain itself is not measured, pending row ``bench:loop_gain``.
   * - 9
     - At a 400 uA peak T1 soft-saturates (VCE 0.40 V at slow_125).
     - medium
     - The engine reports VCE(T1) at the peak; the 400u eye rows show the cost.
     - The vce bench prints the worst VCE of every device, T1 included, in its run log. Eye rows not built, pending row ``tia:bench:eye``.
   * - 10
     - The lowest sink node was stated at the wrong corner.
     - low
     - The plan names the tail (0.91 V) and the output (0.81 V) at slow_125.
     - benches/sinks.tcl, through the stretch row sink_headroom and its goal (CI). The tail node and the output under 400 uA at slow_125 are the lowest drains, as the plan now states.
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

Cases found while drawing
-------------------------

D1 was found while the bias cell was simulated. D2 to D4 come from a review of the bias-cell change by a helper that had no part in it and was given the specification, the plan and the change. D5 was found comparing the extracted run with the schematic run, and D6 while reading the change again.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the helper's collector on a diode stack or a divider, ngspice's operating point of the whole block diverged above about 70 C at every corner (NaN in the HBT thermal node), with or without nodesets.
     - high
     - RH (rppd 0.5u x 400u) from the helper's emitter to vss, MP4 at twice the reference leg, and a weaker start-up (MPU 0.5u/8u, MND 1u/2u, MSU 0.5u/2u).
     - Rows transimpedance, bandwidth, group_delay and supply_current, whose runs need the operating point at all nine corners and in 30 mismatch samples (CI).
   * - D2
     - At 125 C nb reached 2.4 V and the tail and output sinks at l=1u left saturation (MT: VDS 0.64 V against vdss 0.96 V at slow_125); the tail copied 14 % less than its ratio.
     - medium
     - Sinks and MN at l=0.5u and twice the width. A hand run gave every sink at least 0.11 V inside saturation with no input at slow_125.
     - benches/sinks.tcl with its stretch row and goal (CI). M5 at slow_125 with 400 uA left saturation once the sinks' current was restored, and is mended by row G7.
   * - D3
     - RH makes the zero-current state stable (the loop gain near zero is below 1, with an unstable threshold near 1 uA), so the start-up alone starts the cell; a DC sweep of vdd at tt_125 folds between 1.05 and 1.10 V.
     - medium
     - Kept, because RH is what lets the operating point converge. The startup and loop-gain benches must show it.
     - Row startup (CI): the cell stays dead at all nine corners while ``su`` is held low, with or without the bench's leakage. The loop gain itself stands on the pending row ``bench:loop_gain``.
   * - D4
     - A 1 ms or 100 ns ramp of vdd, or a release from a held dead state, aborts ngspice at 125 C with "Timestep too small" while the cell snaps on.
     - low
     - The startup bench prints a failing settle figure when a transient aborts. Its transients run backward Euler at reltol 1e-5 with a 100 ns step bound (rows S1 and S2), and no run aborts.
     - Row startup at all nine corners on the 10 us ramp, the 1 ms ramp and the release (CI), and tests/startup.test, case log-aborted.
   * - D5
     - The extracted block draws 0.95 mA less than the schematic at tt_27 (11.78 against 12.73 mA), although its sink and load node voltages agree within 3 %.
     - medium
     - Found to be the wiring (rows G1 to G5), mended in the layout.
     - The split of the supply current in the design notes of tia. The extracted block now draws 1.3 % less than the schematic at tt_27, most of it RP's contact resistance as Magic books it.
   * - D6
     - The ac bench's decade sweep from 1 MHz has no point at 100 MHz, so its reference, the bandwidth search and the group-delay range started at 101.9 MHz. Taken at 100 MHz, the group-delay variation of the extracted block rises by up to 0.4 ps (slow_m40, 9.86 to 10.26 ps).
     - medium
     - The sweep is split at 100 MHz, and the part above runs at 200 points a decade.
     - tests/bench_ac.test, case ac-reference.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The models lack the leakage that can hold the PTAT cell dead, so a start-up device left out, wired off or weaker than that leakage still passes the startup row.
     - high
     - The startup bench adds a stated leakage that holds the cell at zero without the device, and requires dead without it and started with it at every corner, on a slow ramp too.
     - Row startup by benches/startup.tcl with 30 nA into ``pg``, 100 times the worst junction of the kit's models at 125 C (CI), and the fault startup_weak against it (CI).
   * - C2
     - A 50 Ohm S22 port with no DC block draws about 12 mA from T5 and measures its output resistance at the wrong bias.
     - medium
     - A DC block between each 30 Ohm resistor and its port, and a check that the outputs' operating point equals the dc bench's.
     - Not built. Pending row ``bench:s22`` states the rule.

Cases from the review of the changes after the first landing
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first whole run used about 107 minutes of CPU time, most of it in the vce bench (57 runs, each settling a 10 us ramp of vdd at a 1 ns step), so a two-core machine could not end CI within 60 minutes once the remaining benches and faults were added.
     - high
     - The vce bench starts its transient from the operating point and runs only the burst (7.4 s a run against 45.6 s in the two-core runs). The design notes of tia keep a CPU budget for two cores that every later bench and fault is charged to.
     - The two-core run of ``bash .ci/run`` on commit 4ee7a78 (489 s against 2602 s on 7b38fa0), in the design notes of tia (CI time and CPU budget).
   * - R2
     - The startup bench could not tell a dead cell from a started one. A 1 ms ramp aborted ngspice at 125 C, so a clean block failed the slow ramp at the hot corners, and with RH the dead state is a DC solution too, so a reference taken from an operating point on the dead root would let a dead transient settle at once.
     - high
     - The transients run backward Euler at reltol 1e-5 with a 100 ns bound, and no run aborts. A run counts as started only when v(rs) ends above half its value at the operating point, and the reference operating point is refused when v(rs) is below 50 mV. Its supply current lies within 0.07 % of the dc bench's idd_ma at every corner.
     - Row startup at nine corners (CI), the fault startup_weak (CI), and tests/startup.test, cases for a dead reference, a run that stays dead and a run that starts with ``su`` held.
   * - R3
     - The extended model holds the parasitic budget's lumped capacitors and the schematic holds none, so a comparison of the two measures the budget (about 10 % of bandwidth at slow_125) rather than the model.
     - medium
     - The model without the budget is compared with the schematic, and the model with the budget with the extracted figures of the last signoff run. The budget alone moves the model's bandwidth by 7.5 to 8.8 %.
     - ``bin/elavi compare``, both tables, on commit dd84cdd (design notes of the engine), tests/model.test, case report-budget, and CI through ``make compare``.
   * - R4
     - fT depends on Cpi + Cmu only (about 25 fF at Nx 4 and 1 mA), so Cpi and Cmu swapped still pass an fT check, and the collector admittance with base and emitter grounded (12.7 fF) holds Cmu as well as Ccs (3.1 fF).
     - medium
     - Cmu is checked on its own from a common-emitter stage's input capacitance at two loads, and Ccs against the AC current in the substrate lead with the collector driven. The engine takes Ccs from that lead too.
     - tests/hand.test: cmu-miller and its wrong input cmu-swapped, ccs-substrate and its wrong input ccs-collector, and ft-blind-to-swap, which shows the fT check passing with the two swapped.

Cases from the review of the changes after the first landing, continued
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The plan patched RF in sizing.tcl for rf_tripled while the build reads only tia.sch, so the patched copy kept its RF and the fault could not be caught. Once ``make`` writes the schematic, a patched schematic could be rewritten from sizing.tcl and emitter_cut undone.
     - medium
     - One source for each value in each phase: the build reads tia.sch, the engine reads design/tia/sizing.tcl, and tests/sizing.test holds them equal. Faults of the drawn block patch tia.sch and tia_start.spice, never sizing.tcl (fault table in the design notes of tia).
     - tests/sizing.test (netlist-equal, schematic-equal and their changed copies), and every fault entry caught in CI or listed with its figures.

Cases from the review of the vce bench
--------------------------------------

A helper with no part in the new vce bench was given its requirements and the bench, and worked cases on the schematic and extracted netlists at several corners and mismatch samples. It found the figures within 2 mV of the old bench on every device, and the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - V1
     - On the schematic at slow_27 with ipp 400u and on six mismatch samples, ngspice printed "Dynamic gmin stepping failed" and then completed true gmin stepping. The bench took the word "failed" for an error and refused a valid operating point.
     - medium
     - The bare word is no longer an error. A run that ngspice gives up prints "Error" and "simulation(s) aborted", which still fail it.
     - tests/vce.test, cases log-gmin-recovered and bench-aborted.
   * - V2
     - An npn13G2 inside a subcircuit placed in tia was skipped, so a hierarchical netlist passed with devices unchecked.
     - medium
     - The parser expands every instance of a subcircuit that the netlist defines, maps its ports to the parent's nets, and probes inner nets below the instance.
     - tests/vce.test, cases parse-nested and bench-nested.
   * - V3
     - An npn13G2 line ending in a ``;`` comment lost its model name and was skipped.
     - low
     - Comments are stripped as ngspice strips them, and a line that names npn13G2 without being an npn13G2 instance fails the run.
     - tests/vce.test, cases parse-comment and parse-hidden.
   * - V4
     - The tests passed on copies of the bench with the photocurrent reversed, fed into ``inr``, or without the source capacitance.
     - low
     - The deck test checks the source and load lines, and a known case has a VCE equal to the photocurrent through 1 kOhm.
     - tests/vce.test, cases deck-probes and bench-follow.

Cases from the bias repairs
---------------------------

The first six come from runs on the extracted and schematic netlists at tt_27 with the layout at commit 7b38fa0, made for the review of the changes after the first landing. Each was checked again before it was mended. G7 and G8 were found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - G1
     - About 11 mA of sink current returned through the bias cell's rail and two 2 um Metal3 risers. The ground ends of RT and RS3 to RS6 sat 25 to 28 mV above the port and RR's at 6.6 mV, so the sinks carried 7 to 8 % less than their ratio to MN.
     - high
     - The sinks' rail meets vss only at a star under MT, and a TopMetal1 strap takes the sink current to the vss port at the PTAT cell. RR's foot reaches the rail under RT on a Metal4 line that carries RR's current alone. The two rails touch nowhere else.
     - The dc runs at tt_27 on commit 1f3ffbc (sink grounds 5.5 to 6.7 mV above the port, RR's at 4.7 mV) and the split of the supply current in the design notes of tia. Row supply_current (CI).
   * - G2
     - The wire from Q2's emitter to RP's head was 16.3 Ohm, 9 Ohm of it a single Via1 cut, in series with RP.
     - medium
     - Four Via1 cuts on a widened head, a wider Metal2 wire, and Metal3 over Q2's emitter strip.
     - The extracted netlist of commit 1f3ffbc (9.6 Ohm left, which is RP's own contacts and metal) and the split of the supply current in the design notes of tia.
   * - G3
     - In the extracted netlist Q1's emitter landed on the ideal vss port while RP's foot sat 2.26 mV up the bias rail, which took about 4 % off the PTAT current in the extraction only.
     - medium
     - The vss port sits on the TopMetal1 strap where Q1's emitter and RP's foot land side by side on the bias rail, so the two share one point in the layout and in the extraction.
     - The stand-in copy in the design notes of tia (wire resistance at the HBTs), which lands Q1 on the rail node 0.27 Ohm from the port and moves the supply current by 0.007 mA at tt_27.
   * - G4
     - A 21 Ohm wire ran from T2's base to CR, while the photodiode sees T1's base directly.
     - low
     - CR's via stack lands on T2's base strip, 27 cuts a level.
     - The extracted netlist of commit 1f3ffbc (4.0 Ohm from CR to T2's base).
   * - G5
     - MN's source reached RR's head through two single-cut drops and a bias-channel track, 71.5 Ohm in series with RR.
     - medium
     - MN's source goes to RR's head on Metal2 with four cuts at each end, and the sinks' gate bus takes nb from MN on a riser that carries no current.
     - The extracted netlist of commit 1f3ffbc (13.8 Ohm, most of it RR's contacts) and the split of the supply current.
   * - G6
     - The 30-sample dc run gave a supply-current sigma of 1.09 mA (8.6 %) on the schematic and 0.67 mA on the extracted netlist, and the cause was not known.
     - low
     - None needed. The area draw of Q1 and Q2 is about 95 % of the variance, and the two netlists differ by chance, because the same seed draws different areas for them.
     - Runs with one device group mismatched and 200-sample runs, in the design notes of tia (supply-current spread under mismatch).
   * - G7
     - With the sinks' current restored, M5 left saturation at slow_125 with 400 uA steady into ``in`` (VDS 21 mV below vdss on the extracted netlist, 2.8 mV on the schematic).
     - high
     - RR and every sink resistor at 0.7 of their value, which lowers every sink's source by about 0.1 V at slow_125.
     - benches/sinks.tcl at nine corners with no input and with 400 uA, through the stretch row sink_headroom and a goal on its least margin (CI). Least margin 74 mV, M5 at slow_125 with 400 uA.
   * - G8
     - Magic extracts no wire resistance at an npn13G2's terminals. The hand estimate then found one Via2 cut and two Via1 cuts (16.8 Ohm) between f1 and T5's base, and the same at T6.
     - medium
     - Four cuts on each of those vias. The extraction's gap stays open on the pending list as a 'tool:' row, with the stand-in's figures.
     - Pending row ``check:hbt_wires`` and the stand-in copy in the design notes of tia, ac and dc at tt_27 and slow_125.

Cases found while building the startup bench
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the trapezoidal rule, the release of ``su`` at full supply stopped ngspice with "Timestep too small" 10 to 30 ns later at tt_27, tt_125, slow_125 and fast_125 on the extracted netlist, with a NaN in an HBT's thermal node. It did so without MND, without self-heating, with KLU, and with other gmin, rshunt, cshunt and itl4 settings.
     - high
     - Backward Euler (``method=gear``, ``maxord=1``) for the transients.
     - Row startup at nine corners (CI).
   * - S2
     - With MND at 1u/2u the start-up let go when MN carried about 1 % of its live current, close to the cell's own regeneration point. A slow ramp met a fold in the DC curve there, and at tt_m40, slow_27 and slow_m40 a relaxation oscillation of 37 to 136 cycles before the cell started. At the default reltol, or with a step bound of 200 ns or more, ngspice stopped at the fold on ramps of 1 to 2 ms.
     - medium
     - reltol 1e-5 and a 100 ns step bound, which pass ramps of 1.0 to 2.0 ms at the three 125 C corners. MND at 4u/2u and CSU on ``su`` (row X1) leave 3 to 7 crossings of 0.5 V at the 125 C corners on the schematic.
     - Row startup on the 1 ms ramp at nine corners (CI). The remaining cycles are named on the pending row ``bench:loop_gain``.
   * - S3
     - The weakest MSU the kit's PCell draws (0.3u/10u) still sinks 6.1 to 16.8 uA at full supply, 200 to 560 times the 30 nA leakage and more than the 1 to 3 uA the cell needs, so a fault that only shrinks MSU cannot fall below the leakage.
     - medium
     - startup_weak moves MSU's drain from ``pg`` to vss in the schematic and the layout, so nothing pulls ``pg`` against the leakage.
     - The fault startup_weak against row startup (CI).

Cases from the review of the startup bench
------------------------------------------

A helper with no part in the startup bench was given its requirements and the plan, and worked cases on the extracted netlist of commit ce72113: copies with the start-up removed, wired off, weakened or made late, pulls from ``pg`` to vss, a stand-in ngspice with aborted, cut and interrupted runs, and 22 one-line mutants of the bench. It checked the settle times against its own script and found them within 1 ns. The faults it found are below. The reruns named in the last column used the review's netlist copies with the bench of commit 537ccae.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The fault startup_weak was neither built nor on the pending list.
     - high
     - Built (row S3).
     - The fault startup_weak against row startup (CI).
   * - U2
     - With MSU's drain through 1 GOhm, the operating point landed on the dead state at slow_125 and fast_125 and the bench stopped with an error, which signoff counts as no catch.
     - high
     - The reference starts from nodesets taken from an operating point with 10 uA pulled from ``pg``. A reference that still cannot be found live prints the failing figure.
     - The rerun prints 1000 us at both corners. tests/startup.test, cases deck-kick, deck-reference and reference-kick-dead.
   * - U3
     - With MSU removed or its gate on vss, the bench stopped with "net su is not the gate of an sg13_hv_nmos (MSU)", so the start-up's two commonest faults were not caught.
     - high
     - ``su`` is no longer checked. ``pg`` and ``rs`` still are, because the leakage and the floor need them.
     - The reruns print 1000 us at slow_125 and fast_125. tests/startup.test, cases nets-su-free, nets-label-pg and nets-label-rs.
   * - U4
     - The reference was not checked against the dc bench's idd_ma.
     - medium
     - The bench also solves the dc bench's circuit without the leakage from the same nodesets and fails when the two differ by more than 0.5 %.
     - tests/startup.test, cases reference-dc-past-high, reference-dc-past-low and reference-dc-within. The CI figures in the design notes of tia.
   * - U5
     - A transient that ngspice reported as aborted by its iteration limit, or whose waveform stopped short, was judged as complete.
     - medium
     - "simulation(s) aborted", "simulation interrupted" and an analysis's iteration limit count as aborts, and a waveform must reach its stop time.
     - tests/startup.test, cases log-aborted-line, log-interrupted, ends-early, bench-aborted and bench-cut.
   * - U6
     - On a copy with 10 MOhm from ``pg`` to vss, which still starts, the 1 ms ramp stops with "Timestep too small" at slow_125 when the cell snaps on (366.7 us, at D1), so the bench prints 1000 us for a working cell. Gear of order 2 on the slow ramp passes that copy but stops on the clean block at tt_125 (314.8 us, again at D1), and backward Euler at a 50 ns bound passes it at twice the cost. The cause at the snap-on, near a NaN in the HBTs' temperature limiting, is not found.
     - medium
     - Not mended. The clean block passes at all nine corners.
     - Open: pending row ``bench:startup_fold``. Listed as a miss, not run in CI.
   * - U7
     - The bench's comment called 30 nA "100 times MP1's drain junction at fast_125", and the design notes stated no leakage or margin.
     - medium
     - The design notes give the junction at the reverse bias that ``pg`` reaches and the margin, and the comment names the diode's saturation current.
     - The design notes of tia (start-up).
   * - U8
     - Nine of the 22 mutants survived the tests, among them a 100 us slow ramp, the held state judged on its last sample, the abort branch removed, and the largest v(rs) taken as the final one.
     - medium
     - Tests of the three runs' timing, a held cell that peaks and falls back, a cell that starts and collapses, whole-bench runs through stand-in ngspice scripts that abort and cut, and wire-piece cases for ``pg`` and ``rs``.
     - tests/startup.test. The mutants of the held check, the final value, the cut waveform and a 100 us slow ramp were run again on commit 537ccae, and each fails a test.
   * - U9
     - A cell that rose to 49 % of its live v(rs) with ``su`` held would have passed as dead.
     - low
     - The held cell is judged against 5 % of its live v(rs).
     - tests/startup.test, cases held-just-past and held-just-within.

Cases from the failed CI run of commit 6f83682
-----------------------------------------------

CI failed on commit 6f83682 although a two-core run of a fresh clone had passed. CI shows only the end of its output, so the run was repeated on a second fresh clone in an emptied environment (no PDK, PYTHON_EXE or user PATH), which failed the same way: the sinks bench gave no figure at slow_125, so the goal on ``sink_headroom`` had nothing to judge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The command benches ran ngspice with standard output and standard error in one file. ngspice buffers the first and not the second, so a note on standard error ("Starting dynamic gmin stepping", from the second operating point at slow_125) landed inside a printed line, ``sinks_devic`` + note + ``e 0 29 ...``, and the bench found no values for sink 29. Where the note lands follows the byte count of the output, which follows the length of the paths in the log, so one clone passed and another with a shorter folder name failed. The startup bench's operating-point lines and the ac bench's test read a merged stream too.
     - high
     - ``vce::run`` writes standard output to NAME.log and standard error to NAME.err; the values are read from the first, and errors and aborts are looked for in both. The ac bench's test keeps the two apart in the same way.
     - tests/sinks.test, cases bench-split-line (fails on the merged stream) and bench-stderr-error; tests/startup.test, case bench-aborted-stderr; CI.

Cases found while building the engine's characterisation
---------------------------------------------------------

E1 to E4 were found while the characterisation was built and run. E5 to E9 come from the helpers that wrote the kit and ngspice steps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At the three 125 C corners the deck of 460 devices found its operating point only through dynamic gmin stepping, with singular-matrix warnings on the way, so the runner refused it. One device biased by a fixed VBE at 125 C already sent VBIC's thermal node to NaN on the first iteration.
     - high
     - Nodesets at one VBE on each emitter and at the self-heating rise on each thermal node. The runner takes a singular matrix inside a dynamic gmin stepping that completes as part of ngspice's search, and any other, or one in a stepping that fails or never ends, as an error.
     - ``bin/elavi characterise`` at nine corners (CI). tests/spice.test, cases singular-in-search, singular-before-search, singular-in-failed-search, singular-in-open-search, singular-after-search and error-in-search, and op-singular, which keeps a truly singular circuit an error.
   * - E2
     - gm at Nx 4, 1 mA and tt_27 is 8.8 % under IC/(VT + IC re), against 5 %, because the intrinsic gm is already 11 % under IC/VT there (high-injection knee at 9 mA, nf 1.018, 2.7 K of self-heating).
     - medium
     - The textbook case stays as a listed miss, and a second check puts the intrinsic gm in series with re, which agrees within 0.01 % and refuses gm without re.
     - tests/hand.test, gm-textbook (listed miss, row ``test:hand:gm-textbook``), gm-operating and gm-operating-without-re.
   * - E3
     - Ccs from y22 less Cmu, after the fit's rb correction, gave 2.0 fF at 1 GHz and moved with frequency, against 3.1 fF in the substrate lead, because one rb cannot place VBIC's split base-collector capacitance.
     - medium
     - Ccs from the substrate lead of copy b in the same AC run. The collector admittance stays in the table as cout.
     - tests/hand.test, ccs-substrate and ccs-collector.
   * - E4
     - ``ac lin 2 1e9 10e9`` gave one point in ngspice 45, and a second AC run solved the operating point a third time (72 s more at 125 C).
     - low
     - One ``ac dec 1 1e9 10e9``, read at indices 0 and 1.
     - tests/hbt.test, extract-known (the extraction reads both frequencies), and tests/hand.test against independent decks.
   * - E5
     - ``echo "name = $&x"`` writes six digits whatever numdgt says, and only the real part of a complex vector, so a deck that echoes its values passes with lost precision.
     - low
     - Every deck of the engine writes its values with ``print``.
     - Open as a rule, not a test: the runner cannot see it.
   * - E6
     - A values file cut exactly at a line end looks complete.
     - low
     - Every run of the engine names the values it expects.
     - tests/hbt.test, stub-truncated; tests/spice.test, values-expect-absent.
   * - E7
     - A deck's own ``.options`` line after the runner's overrides its seed and iteration limits, and ngspice ignores unknown option names without a word.
     - low
     - None yet. The engine's decks carry no ``.options`` line but the peak probe's retry, which adds ``rshunt`` alone after the runner's line.
     - Open.
   * - E8
     - The engine loads the nominal sections only, while signoff's mismatch samples load the ``*_mismatch`` sections, so the engine's figures match signoff's nominal corner runs only.
     - low
     - None needed until the engine characterises mismatch.
     - Open.
   * - E9
     - .ci/run did not install tcllib or check for Python's tomllib, which the kit step needs.
     - medium
     - .ci/run installs tcllib and python3 and stops when ``package require json`` or ``import tomllib`` fails.
     - CI.

Cases from the review of the engine's characterisation
-------------------------------------------------------

A helper with no part in the engine was given the work order, the plan's sizing engine section, findings 4 and R4 and the paper's half-circuit equations, and worked cases on commit 89f8968. It ran the full characterisation on three cores, the hand checks at tt_27, slow_125 and fast_m40 and at 3 mA, AC sweeps of its own from 0.1 GHz to 1 THz at six points (the engine's fit reproduced at the 1 and 10 GHz pair), a linear network rebuilt from the operating point, copies of the model card with self-heating, ikf and nf taken out one by one, and an out-of-range vector index. It found the admittance signs, ports and indices, the hybrid-pi algebra, the Cmu check, the kit lines and the failure handling sound, and the cases below. Its first finding, that the design notes of the engine and rows 4 and R4 did not exist, was true of that commit; they came in commit d72f064.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The Ccs hand check ran the engine's own circuit and expression (the substrate lead's current) in a deck of its own, so it agreed to the last digit and could not catch a wrong Ccs route.
     - medium
     - A second route in the same hand deck: the collector admittance that a substrate following the collector in AC removes. Both are kept, the first because the work order names it.
     - tests/hand.test, ccs-follow and its wrong input ccs-follow-collector (3.1175 fF on both routes at 1 mA).
   * - V2
     - The terminal rb is not rbx + 1/gx: 17.82 against 24.14 Ohm at tt_27 and 1 mA, and at fast_m40 13.95 Ohm, below 1/gx alone (15.01 Ohm). It is Re(1/y11) at high frequency, because cbeo, cbco and cbep sit in front of rbi or rbx. The check command's label suggested that the terminal rb adds rbx.
     - medium
     - The design notes of the engine say what rb is, that it serves the input pole, and that the noise step must not take 4kT rb from it without a check against ngspice's noise.
     - The extended model takes the base's thermal noise from rbx, rbi and re, not from the terminal rb (row M1), and its noise power lies 6.6 to 10.9 % under ngspice's at all nine corners on the schematic (``bin/elavi compare`` on commit dd84cdd, design notes of the engine). ``make compare`` in CI.
   * - V3
     - Without ``--workers`` the engine starts one ngspice per core the process may use, eight here, and the summary printed the core count rather than the runs at once.
     - medium
     - The summary prints the runs at once. The default stays at the cores the process may use, because CI's ``taskset`` sets it to two and ``make bench-engine`` is meant to use the machine.
     - ``make bench-engine`` (8 at once) and CI (2 at once).
   * - V4
     - The gm checks took re at its typical value at every corner, so at fast_m40 the check with the intrinsic gm came out at 1.048, and the textbook check passed there only for that reason.
     - low
     - re from the corner's vbic_re in the kit's HBT library and VBIC's temperature exponent. The check with the intrinsic gm now gives 1.0006 at fast_m40 and 0.9990 at slow_125.
     - ``bin/elavi check --corner fast_m40`` and ``--corner slow_125`` (design notes of the engine). Not a test.
   * - V5
     - The collector current sat below the grid by the base current (0.08 to 0.84 %, 0.16 % from the 1 % stop at slow_125, Nx 2, 6 mA, 1.1 V).
     - low
     - A CCCS adds the base current to the forced emitter current.
     - tests/hand.test, hand-bias (within 0.01 %), and the table in the design notes of the engine (every IC 1.000 or 3.000 mA).
   * - V6
     - An AC vector read past its end is clamped by ngspice with a warning and exit 0, and the runner took it.
     - low
     - The runner's error patterns include "limit ... should be".
     - tests/spice.test, index-past-end.
   * - V7
     - The nodeset comment claimed that the nodesets stop the NaN at 125 C; the NaN and singular matrices remain, inside a gmin stepping that completes. The three points named in the warnings agreed to ten digits when run alone without nodesets.
     - low
     - The comment and the design notes say what the nodesets do.
     - tests/spice.test, the singular cases of row E1.
   * - V8
     - make's stamp was tt_27.tsv, the first table written, which ``characterise --corner tt_27`` alone also refreshes.
     - low
     - bin/elavi writes build/elavi/npn13G2/complete last, and only after every corner and the whole grid.
     - Makefile, target engine. Not a test.
   * - V9
     - The hybrid-pi built from the table's own columns puts Im(y22)/omega at 14.2 fF where the device shows 12.7 fF, so Ccs from the lead plus the hybrid-pi's rb gm Cmu term overstates the collector's loading.
     - low
     - The design notes tell the model step to load the collector with cout.
     - halfcircuit.tcl sets the collector's substrate capacitance so that the stamped device alone shows cout. tests/model.test, substrate-cout and substrate-short.
   * - V10
     - The textbook gm check misses on the right input and on the wrong one alike, so it separates nothing; the check with the intrinsic gm does the work.
     - low
     - Kept as a listed miss, as the work order asks for it.
     - tests/hand.test, gm-textbook (listed miss) and gm-operating.

Cases found while building the noise bench
------------------------------------------

N1 and N2 were named by a review run before the bench was written and checked with probe decks on the bench's one-resistor case. N3 was found while writing the bench's tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A ``noise ... dec`` sweep stops at its last whole step below the stop frequency: 13.80 GHz at 100 points a decade and 12.59 GHz at 10 for a 14 GHz stop, where ``ac`` ends on 14 GHz. A band taken to the last point reads low, by 2.1 % at 14 GHz on a density that rises as f.
     - medium
     - The sweep runs to 20 GHz (last point 19.95 GHz), each band edge is cut at the density interpolated there, and the deck refuses a sweep that does not start on 1 MHz or end above 14 GHz.
     - tests/bench_noise.test, noise-rising-edges (0.3 %), noise-stop-past, noise-stop-short and noise-start-late.
   * - N2
     - ngspice's own inoise_total on a flat 4kT/R density read 8.6 % above the exact integral to 14 GHz at 10 points a decade and 0.5 % above it at 100, and 21 % and 2.0 % above the integral to the sweep's last point.
     - medium
     - The deck integrates the square of inoise_spectrum with trapezoids and does not read inoise_total.
     - tests/bench_noise.test, the resistor, halves and rising cases within 2 % of hand integrals.
   * - N3
     - A netlist line that ngspice cannot read is dropped with a warning and the run goes on. On the bench's garbled case (a resistor of no value, the only noise source) the deck printed in_avg_pa = 0, which meets a row with a lone maximum. Outputs with no gain gave no number either.
     - medium
     - The deck refuses a run whose noise power in either band is zero or not a number. The bench tests judge ngspice's output by the engine runner's error rules, which fail a dropped line. The command benches' runner (vce::log_errors) does not have that rule yet, and the one runner of the engine's benches is to bring it (pending ``bench:one_runner``).
     - tests/bench_noise.test, noise-garbled, noise-dead and noise-dropped-line.

Cases from the review of the engine's model and comparison
-----------------------------------------------------------

A helper with no part in the model was given the work order, the plan and the change at commit 2474dfe, and worked cases with its own scripts: the paper's model by hand at tt_27, a hand-worked nodal case with feedback and a transconductance, the tt_27 half circuit written out as a linear ngspice netlist (noise equal at every frequency to 3.5e-7), ngspice's per-device noise breakdown of the schematic, copies with both faults planted, a listed row that is met, bad values files, tables and netlists, the Makefile's remakes, and fourteen one-line mutants of the model. It found the factor of 2, the signs, the solver and the comparison's rules sound, and the cases below. Its finding that the design notes lacked the comparison table, the review rows and the CPU figures was true of that commit and was met by commits 9c783ae and d672020.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt_27 the model put T1's collector shot noise at 8.28 pA^2/Hz against 3.50 in ngspice's breakdown, because 2q IC sat at the terminals against the terminal gm while in the device it sits behind re, and its base resistance noise at 4.81 against 8.47 (re, rbx and rbi). The errors cancelled to a 5 % agreement. The overstatement grows at small Nx (3.9 to 4.4 at Nx 2), which would bias the sizing against small input devices.
     - medium
     - The collector shot noise is reduced by the square of the terminal over the intrinsic gm, and the base's thermal noise is taken from rbx (model card at the corner), rbi (1/gx) and re (1/gm less the intrinsic 1/gm) as a voltage in series with the base. Now 3.24 and 7.71 at tt_27.
     - tests/model.test, hbt-noise, hbt-no-re and rbx-card; ``bin/elavi compare`` on commit dd84cdd (noise power 6.6 to 10.9 % under ngspice's, most of it rbp's noise, which the model leaves out).
   * - M2
     - Mutants that the tests missed: the extracted table predicted without the budget, the F budget capacitor moved to the output, base shot noise from IC, rb noise as 4kT rb, Eq. 11 without 1/rpi^2, Eq. 13 without RF's noise, group delay taken past the crossing, no output load.
     - medium
     - Tests of each noise density, of Eq. 11 to 13 at a point worked by hand, of the budget's six capacitors and the loads, of the report's two tables with the budgeted model in the extracted one only, and of the count of delay points below the crossing.
     - tests/model.test, hbt-noise, noise-paper-hand, budget-nodes, report-budget and ac-single-pole.
   * - M3
     - A listed ``_extracted`` row counted as met when no extracted comparison was made (no values.csv), so ``make compare`` failed. signoff empties its build folder at the start of a run, so a fault copy may have none.
     - low
     - The report returns every key it compared, and a listed row counts as met only when it was compared.
     - tests/model.test, judge-met.
   * - M4
     - The model's ac grid stepped 10^(1/200) from 100 MHz, while ngspice lays out ``ac dec 200 100e6 50e9`` as 539 equal steps that end on 50 GHz, so the group-delay variation read 8.163 against 8.218 ps on the same linear circuit.
     - low
     - The grid is laid out as ngspice's.
     - tests/model.test, ac-single-pole (340 delay points below 5 GHz).
   * - M5
     - Eq. 10 as printed, with Reff, reads 6.9 to 8.3 times the exact -3 dB frequency, while the plan quotes 27 to 38 %.
     - low
     - Both readings are printed by ``bin/elavi model``, and the design notes of the engine say that the plan's figure fits the reading with RF.
     - ``bin/elavi model`` on commit dd84cdd.
   * - M6
     - Read literally, with Zpi1 as rpi against Cpi, Eq. 11 leaves the photodiode out of the collector noise, although the paper's Fig. 4 says it matters above 1 GHz, and gives 25 to 32 % less noise power than ngspice.
     - low
     - Kept as written and printed beside the extended model. The design notes give two other readings from probe runs, not kept: the photodiode added to Cpi (7.4 and 1.7 % under at tt_27 and slow_125) and the whole input node, rpi, RF and Cpi + Cp + Cmu (1.9 and 8.5 % over).
     - The design notes of the engine, noise.
   * - M7
     - The replica's probed value was never used, three lines of command.tcl ran to 760 characters, and tests/sizing.test leaves its run folder behind with a tcltest warning.
     - low
     - ``bin/elavi model`` prints the replica at each corner and the lines are wrapped. The run folder is kept, as in tests/hand.test, so that a failing run can be read.
     - ``bin/elavi model``.


Cases from the review of the sizing plan
----------------------------------------

The review of the sizing plan, before the sizing was built, found five cases (S1 to S5 there). S3, on crossings that miss a row, belongs to the writer and sign-off of the sized block and is not taken here. The rows below keep the review's numbers after a Z.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - Z1 (S1)
     - The group-delay misses come from the replica on ``inr``, which moves with the MIM corner while the photodiode stays at 100 fF. A model of one half, doubled, cannot see it: 4.23 ps under the schematic at fast_m40 on commit dd84cdd.
     - high
     - The extended model carries both halves joined through the tail: a differential and a common-mode half, with the replica's difference from the photodiode coupling them. The sinks' drain admittance is in it too. The replica's value is a choice of the sizing, judged at nine values for each candidate.
     - The comparison on commit dd11585: group delay within 1.35 ps under to 0.70 ps over at the nine corners. The proof of the sized record at fast_m40 (6.61 ps, model 5.46) and at the crossing with slow HBTs and fast passives (6.54 ps, model 5.30). tests/size/replica.test sweeps the drawn block's replica at fast_m40 and slow_m40 against ngspice, with two listed misses (design notes of the engine, sizing). tests/size.test, halves-replica-low (6.63 against 9.93 ps with the replica 10 % low) and halves-coupling.
   * - Z2 (S2)
     - A sizing that holds the VCE ceiling alone lets a larger tail lower every sink node below its floor at slow_125 with 400 uA.
     - high
     - Every sink node is worked out from the DC model with no input and with 400 uA at every case, each sink scaled at its current density, and the least sink margin must exceed the model's error. The rounds compare it with a probe run at 400 uA.
     - The proof of the sized record: sink headroom 0.305 V at slow_125, the least of eleven cases, from the sinks bench (design notes of the engine, proof). ``bin/elavi prove`` fails on a sink headroom below 0 (review row Y3).
   * - Z4 (S4)
     - With RC fixed before the current search the written record is no longer the Bessel design, and a hand case against Eq. 10 would fail a correct engine.
     - medium
     - RC is solved for a damping of sqrt(3)/2 at tt_27 inside the search for each candidate. The report prints the exact two-pole -3 dB point beside 0.786 of the natural frequency and Eq. 10 in both readings, and the damping is held above 0.707 at every case (review row Y1).
     - tests/size.test, bessel-hand and bessel-solved. tests/size/written.test, written-damping: the written record's damping from ngspice's operating point at tt_27 (0.863 on commit 8285af2's record). The size report of commit dd11585: f-3dB is 36 to 39 % above Eq. 10 with RF, and 0.83 to 0.91 of damping over the eleven cases.
   * - Z5 (S5)
     - An odd or single input device cannot be drawn as the common-centroid quad and breaks the emitter_cut fault.
     - medium
     - The input Nx is searched over even values from 2 up, and the candidate list refuses any other.
     - tests/size.test, candidates-odd, candidates-zero and candidates-default. tests/size/written.test, written-even. The sized record has Nx 2, whose emitter_cut copy (Nx 1 drawn whole) belongs to the writer's issue.

Cases from the review of the sizing
-----------------------------------

A helper with no part in the sizing was given the work order, the plan's sizing and crossing sections and the change, and worked cases with its own scripts on commit 8285af2: the damping of the chosen record and of 48 others across the list at every case, the signs of every margin rule and of the replica's coupling, the DC model at 400 uA against the vce bench, the confirm rounds with a stand-in, two schematic runs of its own, and a crossing added without its table. The rows below are its findings. A second helper, who wrote tests/size.test, found Y9 and Y10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - RC is solved at tt_27 only, and nothing bounds the damping at the other cases. The chosen record ran from 0.833 (slow_125) to 0.905 (fast_m40_low_supply) and the 48 records from 0.824 to 0.928, never near 0.707, so no row missed.
     - low
     - The damping of Eq. 3 at each case's predicted point must stay at or above 0.707.
     - tests/size.test, margin-damping and checks-figures. The size report's damping column.
   * - Y2
     - The least current was not returned. After a round refused its choice the search restarted after it, so candidates of the same current listed before it were never searched again, and a refusal after the schematic run dropped the whole candidate, not the replica value that was run. Two 4.78 mA designs held every check after runs of their own, against 5.24 mA chosen.
     - high
     - A round's miss refuses only the replica value it ran, and each round searches from the top, skipping the candidates that earlier searches refused, since margins only grow.
     - tests/size.test, search-excluded-side. The sizing of commit dd11585 chose a 4.785 mA candidate after two rounds at the same candidate (design notes of the engine, sizing).
   * - Y3
     - The sink margin's, supply current's and 400 uA VCE's errors came from the drawn block's own probe, so the supply error was 0 by construction, and the rounds measured only the case with no input. The sized record's sink margin was 19.6 mV optimistic at slow_125 against a margin of 3 mV. The proof skipped sink_headroom because it is a stretch row.
     - medium
     - The rounds compare the sizing's own prediction, from the drawn block's probe scaled to the candidate, with the candidate's schematic, with no input and with 400 uA. ``bin/elavi prove`` holds sink_headroom as the goal of signoff/tia.toml does.
     - The size report of commit dd11585: the rounds widened the supply-current margin to 0.084 mA and the sink margin to 17 mV. The proof of the sized record (sink headroom 5 to 17 mV under the prediction).
   * - Y4
     - The noise margin was applied as the prediction times sqrt(1 + E), while a model that reads E low in power allows ngspice 1/sqrt(1 - E) times its figure. With E = 0.163 a prediction of 13.91 pA/sqrt(Hz) held where 15.20 could follow.
     - low
     - The prediction is divided by sqrt(1 - E).
     - tests/size.test, margin-noise-under, margin-values and margin-edges.
   * - Y5
     - At 400 uA T1 of half 1 sits at VCE 0.38 to 0.56 V, below the characterised 0.85 V, where the lookup holds the table's values, and T3's current falls to 0.106 mA at slow_m40, by the table's floor of 0.1 mA.
     - low
     - A current below the table's floor refuses the candidate. VCE(T1) at 400 uA is printed in the size report. It enters only the DC solution at 400 uA, whose errors the rounds measure.
     - The size report's VCE(T1) column (0.39 to 0.57 V on commit dd11585). Not mended: the characterisation has no VCE level near 0.4 V.
   * - Y6
     - With a crossing added to design/tia/crossings.tcl and no table for it, ``bin/elavi prove`` ran its five benches (36 s) before it stopped, and left the old proof.md.
     - low
     - ``bin/elavi prove`` reads the tables and runs its probes before any bench, and deletes proof.md first. ``bin/elavi size`` already stopped at once. make remakes every table when the crossings file changes.
     - Read again in lib/elavi/command.tcl. No test runs the command without a table.
   * - Y7
     - The size report printed Eq. 10 only with Reff, 483 to 631 % off, and the build's size.md came from older code.
     - low
     - Both readings are printed, with the departure from the reading with RF.
     - The size report of commit dd11585 (36 to 39 %).
   * - Y8
     - build/elavi/compare.tsv covers the nine corners only, so the crossings' errors enter through the rounds alone, and a refusal outside the characterisation was printed with no case.
     - low
     - The rounds run every crossing. Such a refusal is printed as outside the characterisation, at its record or at its case.
     - The size report of commit dd11585.
   * - Y9
     - A case where a candidate fell outside the characterisation was not moved to the front, unlike a case that refused it on a figure.
     - low
     - It is moved to the front too.
     - Read again in lib/elavi/size.tcl.
   * - Y10
     - ``bin/elavi size`` deleted the old record first but left the old size.md beside a failure.
     - low
     - Both are deleted first.
     - tests/size.test, command-limits, command-table, command-record, command-compare and command-netlist.

Cases from the review of the sizing objective and front
-------------------------------------------------------

One reviewer with no part in the plan read the requirements and the whole plan, worked cases on the objective and the front, and timed the engine's own procedures on the flat tables of its tests (Design review of the architecture, Review of the sizing objective and front). F3 and F4 are met by the engine's range, F1, F2, F5 and the low item by the front.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - F3
     - The characterisation had VCE levels of 0.85 and 1.1 V only, and the lookup held the values at 0.85 V below it, while T1 sits near 0.68 V idle at 125 C and near 0.40 V at 400 uA at slow_125. Its currents stopped at 8 mA, and half 2 of a steered pair fell towards the 0.12 mA floor of the DC solution.
     - medium
     - Levels from 0.3 to 1.4 V and currents to 10 mA (at most 2 mA per emitter below 0.55 V, 3 mA above), with the range in each table's header. A lookup outside it stops with the device, the case and the value. Two named checks at 400 uA, VCE(T1) at least 0.3 V and half 2 at least T2's least characterised current, each refusing with its name, the case and the figure.
     - tests/size/range.test (the tables reach the widest candidate's tail and sinks at every case, and 0.3 to 1.4 V). tests/model.test, lookup-vce-above, lookup-vce-below, lookup-current-above and lookup-current-below. tests/size.test, peak-vce-t1-inside, peak-vce-t1-past, peak-half2-inside, peak-half2-past, refusal-check and search-evaluator-check. tests/hbt.test, grid-cap-low, grid-cap-saturated and file-range. The size report of commit 47626a2: VCE(T1) at 400 uA 0.377 to 0.563 V, half 2's margin 0.17 to 1.15 mA, and 133 candidates refused by half 2's current.
   * - F4
     - A VCE row with no input sees no swing, so a model that drops Iin RF / 2 or books it on the wrong half passes it, and a margin taken from the burst would absorb its error.
     - medium
     - ``make compare`` holds each npn13G2 of both halves and each sink node against probes with no input and with 400 uA, and the largest VCE with no input against the vce bench's operating point, each within 30 mV. The burst's excess over the probes is a margin of its own, by class, in the sizing's rounds.
     - Faults swing_wrong_half, vce_largest_min and vce_t5_sum, each a ``make compare`` on a patched copy (CI, caught in the two-core run of commit 70c333a). tests/compare.test, target-device-peak, target-node, target-bench, target-largest and rows-swapped. tests/size.test, widen-burst-order and margin-peak-burst. On commit 47626a2 the drawn block's model lies within 15.2 mV of the probes at every corner (T5 at 400 uA at slow_125), and the sized choice's within 17 mV in its last round.
   * - F1
     - A front that judges every candidate can't run in CI: about 0.32 s of Tcl a case evaluation, and lists widened to RF 1.5 kOhm, tails from 2 fingers and a load-diode choice give some 128000 candidates, 14 hours.
     - high
     - Sets of input Nx, RF, tail and load diode screened with the noise model alone at the worst case, RC solved once a set, a set judged in full only when its screen beats the best sensitivity held at no more than its least current, its candidates held to the DC checks before any ac, and the sets shared among worker processes. RF ends at 1000 Ohm, the first step past the bound that the 400 uA swing sets.
     - tests/front.test, front-screen-count (37 of 100 stub sets judged, under the stated 50), front-screen-skip, front-screen-refused, front-cap and the pool tests. The sizing of commit 4fe1927 judged 2233 of 3240 sets in 384 s on eight cores, over the aim of 5 minutes on two (budget:size on the pending list). tests/size/bound.test (the DC model holds 950 Ohm and refuses 1000 Ohm, under the hand figure of 1035 Ohm). ``make bench-size`` prints the sets, the screened and judged counts and the wall time.
   * - F2
     - The 5 % window is narrower than the spread of the model's sensitivity error, so the model's order can pass over the point that ngspice ranks best.
     - medium
     - The noise bench runs at the worst case on the best point and on every point within 5 % and the spread of the best, and the rule is applied to those runs.
     - tests/front.test, window-spread, choose-five, choose-simulated-order, choose-unsimulated and choose-none.
   * - F5
     - The rounds judged only the choice again, so a widening that removes the front's best left a stale front and choice.
     - low to medium
     - Each judged set keeps its figures. After every widening the whole front is built again: a point whose kept figures still hold keeps its place, one that does not is judged again from its supply current on, pruned sets are screened against the new front, and the choice is taken again. The sizing ends when the choice is the record last confirmed and still holds.
     - tests/front.test, widening-moves, rejudge-held, rejudge-widened and rejudge-sensitivity.
   * - Low
     - Input Nx 2, a 2-finger sink and load-diode Nx 1 have no next step for a check to refuse.
     - low
     - A physical floor is a named reason for a choice on the low end of those lists. Every other end that the choice touches is probed one step past it, and an end whose next step holds stops the sizing.
     - tests/front.test, edges-floor, edges-best-end, edges-low-rf and edges-no-reason.

Cases from the project corner of fast transistors and slow passives
---------------------------------------------------------------------

X1 was found by a session's run of the startup bench outside CI at that crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 30

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - X1
     - mos ff, resistors and capacitors wcs, -40 C, 3.465 V: MND could not pull ``su`` below MSU's threshold, and mismatch samples rang.
     - high
     - MND at 4u/2u, CSU on ``su``.
     - Rows startup_release and startup_release_mismatch at fast_slow_passives_m40 (CI). The ring: open, bench:loop_gain.
