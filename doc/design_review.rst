Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added S1 and S2, and a review of the first transistor-level cut added R17 to R24. The revised control stage was then reviewed again before it was drawn (T1 to T5, below), and the drawn core with the plan for the model, the controller and the datasheet after that (R25 to R28 and P1 to P5, below). The table keeps each finding, its severity, what was done, and the run that covers it now. Figures come from ``signoff run signoff/vga.toml`` with ``vga_ctrl`` and ``vga_stage`` extracted from their layouts and the other cells as schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Common-mode loop at vc = 1.4 V latched with the loads cut off, because the sensed current drove H directly (positive feedback).
     - Serious
     - The sensed load current is folded once through an NMOS mirror and compared at H with a PMOS copy of the reference.
     - ``cmfb`` bench: H started at each rail at vc = 0.3 V, Vmid and 1.4 V, both stages, every corner. Planted fault ``cmfb_no_fold``, now in ``vga_stage2``, which stays a schematic: gain_linear falls to 15.2 to 36.5 dB over the corners.
   * - R2
     - A model built on the Ia/Ib law is 7 to 13 dB off the transistors.
     - Serious
     - The model's stage gain is gm_pair(Ia/2)/gm_load(load current) with the EKV interpolation, and the law is fitted to the block (P2).
     - ``model`` bench and ``model_agreement`` row, 0.17 to 0.25 dB over the corners.
   * - R3
     - M1 at an overdrive of 2u had no drain headroom under its PMOS mirror diode.
     - Serious
     - u is 0.14 to 0.25 V and the mirror diodes are 16 units of 10/1.
     - ``ctrl_headroom`` row (M1 margin at x = 1 against its overdrive, read from node voltages): 261 mV worst (ss 1.62 V 0 C), and 158 mV at ss with low resistors (crossings run).
   * - R4
     - The control amplifier's phase margin was planned at vc = 0.3 and 1.4 V, where it is railed.
     - Serious
     - With the scaled control input (R17) the amplifier no longer rails anywhere in the control range, so the margin is taken at vc = 0, 0.3 V, the law's centre, 1.4 V and vdd; recovery from 0.3 and 1.4 V is checked by a step.
     - ``ctrlamp`` bench and ``ctrl_amp_phase_margin`` row, 61.8 deg worst (ff 1.98 V 0 C), by double injection (T2).
   * - R5
     - Bandwidth at maximum gain near 4.9 MHz, extracted, at ss 70 C.
     - Serious
     - I0 = 8 uA; stage 2 is its own cell with a 50/0.5 pair to unload the stage-1 output.
     - ``bandwidth`` row, 6.28 MHz worst (ss 1.62 V 70 C) with both drawn blocks extracted.
   * - R6
     - A gain reset starved the stage-2 tail for several microseconds.
     - Serious
     - Interstage couplings of 2 pF and 1 Mohm (about 2.4 us); vicm from a replica at the actual Ia.
     - ``tgc`` bench reset-and-burst case: the envelope settles within 1 dB in 0.7 to 1.2 us (``envelope_recovery_us``), and with the output baseline counted (R28) in 4.7 to 9.2 us (``recovery_us``).
   * - R7
     - Load headroom at minimum gain and HD3 at the 20 dB point could not both hold at ss 1.62 V 0 C.
     - Serious
     - Each stage's loads carry a share of Ib/2 (1/6 in stage 1, 7/16 in stage 2, see R18), which places the stage-2 HD3 null near the 20 dB point without cutting headroom.
     - ``hd3`` row (-43.4 dBc worst, ss 1.62 V 0 C), ``gain`` rows at ss_1v62_0c, crossings run below.
   * - R8
     - Transmission gates at mid-supply passed a tenth of the test current.
     - Serious
     - Currents read with ``atest`` at 0.4 V, where the NMOS half conducts; input short in an isolated p-well. The routes are now transmission gates (R23).
     - ``test_route_drop`` row (testmode bench, 26.8 mV worst at 22 uA).
   * - R9
     - 200 mVpp cannot be delivered at maximum gain.
     - Serious
     - Made known: the ``hd3`` bench prints the output level for -40 dBc at maximum gain, and the ``tgc`` tone stays inside it.
     - ``hd3.vout40_mvpp``, 97 to 132 mVpp over the corners.
   * - R10
     - A 1.25 times series limit drooped the law by 0.7 to 2.6 dB.
     - Minor
     - The limit acts on the M1 and M2 gates, first at about 1.45 times the x = 1 current and, since R30, at 24 I0c, above the branch current at vc = 1.4 V at every corner.
     - ``ctrl_block`` prints ``law_err_db`` (0.56 to 1.45 dB; the review of the revised stage found the limits bend the law by under 0.001 dB, so this is the square law itself).
   * - R11
     - The trim had no authority at minimum gain.
     - Minor
     - Sources at 7/8 of Ia/2 and sinks above the load current, so the nominal trim is part of both.
     - ``cmfb`` bench reports H off its rails at vc = 0.3 V at every corner.
   * - R12
     - Supply current was undercounted.
     - Minor
     - Counted at vc = 0 to vdd by a transient.
     - ``supply_current`` row, 0.52 mA at tt.
   * - R13
     - The controller had no defined state at power-up.
     - Minor
     - On-chip pull-down on ``trst_n``.
     - ``trst_powerup`` row (0.45 V worst); controller rows not yet built.
   * - R14
     - Pair mismatch at maximum gain exceeded its budget.
     - Minor
     - Stage-1 pair 250 um2 per device; stage 2 is AC-coupled and smaller (25 um2) to keep the stage-1 output node light.
     - ``mismatch_yield`` row, 30 of 30 at ss 0 C and 70 C.
   * - R15
     - The MIM plate orientation saves little.
     - Minor
     - Bottom-plate capacitance is counted as a marked estimate in each coupling cell.
     - ``response`` bench with ``vga_stage`` extracted, 6.28 MHz worst.
   * - R16
     - The input coupling's noise line implied an unbudgeted area.
     - Minor
     - 10 pF and 1.2 Mohm per side, R C^2 = 1.2e-16 at typical and above 1e-16 with low resistors.
     - ``noise`` row, 11.4 nV/rtHz worst (ss 1.62 V 70 C).
   * - R17
     - The gain control was too steep (147 to 224 dB/V) and its window moved with the corner, so only 0.21 V of vc was linear at all five corners.
     - Serious
     - vc reaches the control pair through a resistor string, scaled by 0.36 about a centre 60 mV above Vmid that a small sink at the tap sets. The inverting amplifier holds the summing node at Vmid, so the two gates stay symmetric about Vmid exactly. k rose from 2.5 to 3, which widens the window at the slow cold corner. The u spread over temperature (0.14 to 0.23 V) remains and waits for the PTAT-cancelled bias.
     - ``gain_window`` row, 0.65 V worst (ss 1.62 V 0 C) and 0.89 V at ff 1.98 V 70 C; slopes 50 to 76 dB/V. Stretch row ``gain_drift`` 2.97 to 3.35 dB (6.5 dB before), still over its 3 dB.
   * - R18
     - HD3 failed under mismatch at ss 1.62 V 0 C: 4 of 8 samples missed -40 dBc, with the load share resting on single 1.25 um fingers.
     - Serious
     - The loads, sense copies and reference of each stage are built from one unit finger (1.25/1.05 in stage 1, 1.25/0.6 in stage 2), the input mirrors, tail and sinks from a 2/2 unit, and the stage-2 share re-centred (7/32 of Ib). A scratch bench that read device currents in 30 samples at ss 1.62 V 0 C gave a share sigma of 7.0 % in stage 1 and 5.4 % in stage 2, before the last share change, not the 2 % aimed for. The rest of the spread follows the control stage's Ia/Ib at fixed vc. The -46 dBc design target holds at tt and ss 1.62 V 70 C (-47.3 and -48.4 dBc), not at ss 1.62 V 0 C, ff 1.98 V 0 C and ff 1.98 V 70 C (-43.4, -44.0 and -44.7 dBc). Later the stage-2 reference pair went to L = 2 um, each sense copy to a whole load with a 2:1 fold, the buffer followers to body on source in isolated p-wells (buffer gain 0.84 to 0.98) and the share to 3/16 of Ib. The -46 dBc target then holds at every corner but ff 1.98 V 0 C (-49.0 at tt, -47.0 at ss 1.62 V 0 C, -50.9 at ss 1.62 V 70 C, -45.4 at ff 1.98 V 0 C and -46.4 dBc at ff 1.98 V 70 C).
     - ``hd3_mismatch`` row, 30 of 30 samples at ss 1.62 V 0 C extracted (worst -43.1 dBc) and with ``vga_ctrl`` as a schematic (worst -44.0 dBc), on commit dc80d10. ``hd3`` row -45.4 dBc worst, extracted.
   * - R19
     - Wiring capacitance on the stage outputs moves HD3 across its limit (+20 fF gave -39.8 dBc).
     - Serious
     - The layout keeps the output tracks short and apart, and the read-out resistors sit at the far end of the output spines. The 10 fF target is missed: each output carries about 54 fF, half of it from the pair's own drain stripes.
     - ``hd3`` row extracted, -43.4 dBc worst. The wiring target stays in the pending list with its three layouts.
   * - R20
     - The loop benches found devices by schematic name, which an extracted netlist does not keep.
     - Serious
     - Each loop is broken at the gates on a labelled net, found by connection (H for the CMFB, the summing node for the control amplifier, the control gates for the limits), and every probed net is labelled in the layout. M1's margin and the amplifier tail's margin are read from node voltages.
     - ``cmfb``, ``ctrlamp`` and ``ctrl_block`` rows at every corner on the extracted cells.
   * - R21
     - The control amplifier's tail was in triode at every corner (59 to 105 mV against a vdsat of 106 to 164 mV).
     - Serious
     - A 64/1 input pair in weak inversion and every I0 unit at 4/4, which lowers the tail's vdsat to about 80 mV.
     - ``ctrl_amp_tail_headroom`` row, 78 mV worst, extracted. The row takes vdsat as the overdrive estimated from Vmid and u, so it errs low.
   * - R22
     - The stage-2 tail had 46 mV of saturation margin at ss 1.62 V 0 C, vc = 0.3 V, with its vicm replica tail in triode.
     - Minor
     - The stage-2 replica tail is 1/5, and the stage mirrors sit on a 2/2 unit.
     - ``stage2_tail_headroom`` row, 78 mV worst.
   * - R23
     - The test routes were NMOS switches, not the transmission gates that the specification names.
     - Minor
     - Each route has its PMOS half on the complementary enable.
     - ``test_route_drop`` row, 26.8 mV worst at 22 uA.
   * - R24
     - Gain-reset recovery took 7.7 us at ss 1.62 V 0 C against a 5 us target.
     - Minor
     - The stage-2 vicm replica tail at 1/5 brought it to 4.7 us with the earlier control stage. With the scaled control stage the control amplifier no longer rails at vc = 0.3 V.
     - ``tgc`` bench, ``envelope_recovery_us`` 0.7 to 1.2 us over the corners, extracted. The bench resolves one tone period (0.5 us). With the baseline counted (R28) the target is missed at three corners and stays in the pending list.
   * - S1
     - u and the mirror diodes sized at ss 1.62 V 0 C with high resistors; with low resistors I0 rises and M1 could lose saturation.
     - Serious
     - Checked, no change needed: at ss 1.62 V 0 C with low resistors, on the final design with both drawn blocks extracted, I0 is 9.6 uA, u is 0.20 V, M1 keeps 158 mV of margin and the gain curve holds 43.1 dB within 1.5 dB.
     - Crossings run (``make crossings``), recorded below.
   * - S2
     - The bit order of the serial test code was not defined, so a tester and a controller could disagree.
     - Serious
     - Bit 3 is shifted in first, with an example sequence in the test-mode note.
     - ``ctrl_tb`` drives the pins in that order and holds its own reference (``ctrl_bench`` row, 0 failures in 8602 checks). Planted fault ``ctrl_lsb_first`` (least significant bit first) is caught by it.

Review of the revised control stage
-----------------------------------

The scaled control stage was reviewed before it was drawn, by a reviewer who had no part in it and had only the specification and the revised netlist with its intent. The reviewer measured loop gains by double injection at the break, which keeps the loading of both sides, and checked the method on a linear two-pole loop and against small-step transients.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The control amplifier's real phase margin was 37 to 47 deg over the corners (34 deg at ff 1.98 V 0 C, vc = vdd), because the input pair's gate put a pole near 3.5 MHz on the 170 kohm summing node, at the crossover.
     - Serious
     - A 0.4 pF lead capacitor across the feedback resistor (sum to vc_inv).
     - ``ctrl_amp_phase_margin`` row at vc = 0, 0.3 V, the centre, 1.4 V and vdd: 61.8 deg worst (ff 1.98 V 0 C), extracted.
   * - T2
     - The ctrlamp bench reported 67 to 75 deg where the loop had 34 to 47 deg. Moving a gate onto the injected port took its capacitance off the returned node.
     - Serious
     - The loop benches break each loop by double injection (a series voltage source and a shunt current source at the break), so the gate capacitance still loads the returned signal. The CMFB bench uses the same method.
     - ``vgameas.loop`` tests: a loaded two-pole loop, where voltage injection alone reads the unloaded gain. ``ctrlamp`` and ``cmfb`` rows.
   * - T3
     - The M1 limit loop had 43 to 47 deg at ff and ss 1.98 V 0 C, vc = vdd, and rang with a damping ratio near 0.38.
     - Minor
     - 4 pF on each limit node.
     - ``ctrlamp`` bench ``limit_pm_deg``, 53.1 deg worst (ff 1.98 V 0 C), extracted.
   * - T4
     - vga_ctrl carried no wire-load estimates, and 20 fF on eleven nodes cost the amplifier 2.5 to 3.5 deg.
     - Minor
     - The cell is now drawn, and the benches simulate its extracted wiring, so no estimate is added.
     - ``ctrlamp`` row on the extracted cell.
   * - T5
     - The comment on the tap sink said I0/28 where 3 stacked units gave I0/25.6, and the crossover comment said 2.5 MHz where it was 3 to 5 MHz.
     - Minor
     - Comments corrected for the final sizes (five stacked units).
     - Read of the netlist.

Headroom, the branch limits (then 1.39 to 1.47 times the x = 1 current, moved to 24 I0c by R30; under 0.001 dB of bend inside x = +-1), start-up from the rails and the offset budget held in the review. The reviewer did not check noise, HD3, layout, mismatch of the loop margins, or the test folds. In one initial-condition transient the bench ammeter on I0 read 5.0 to 5.5 uA while the nodes matched the 6.18 uA operating point; this was not looked into further.

Review of the drawn core and of the plan for the model, controller and datasheet
---------------------------------------------------------------------------------

The drawn core was read as layout scripts, extracted netlists and the figures of a clean-clone CI run. The plan's sections for the model, the test controller, the planted faults and the datasheet were then reviewed, before they were built, by a reviewer who had no part in them and had only the specification, the plan and the built design. The reviewer ran short schematic simulations and small Icarus and ``d_cosim`` tests, nothing extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - A clean-clone ``.ci/run`` took 53 minutes on 8 cores of a slower machine (384 CPU-minutes), where the README stated 16 minutes. The 111-point gain sweep, with a fresh operating point at every point, took about half of it over its 65 runs.
     - Serious
     - Each bench sized to the points that its figure needs. ``gain`` sweeps 23 points in 50 mV steps and fits its line on a 10 mV shape-preserving cubic interpolation (``vgameas.interp``). At ss 1.62 V 0 C this gives the same span (58.609 dB), linear span (46.687 dB) and window (0.40 to 1.05 V) as the 111-point sweep, and at ff 1.98 V 70 C the 111-point record resampled the same way moves the linear span by 0.001 dB. ``hd3`` and ``hd3_mc`` find 20 dB by regula falsi in five to seven AC points instead of a 23-point sweep (ss 1.62 V 0 C: vc 0.69877 to 0.69884 V, HD3 -43.392 to -43.380 dBc). ``ctrl_block`` sweeps in 10 mV steps (M1 margin at tt 416.97 to 416.93 mV), and ``ctrlamp`` finds the law's centre with a 10 mV sweep over the control range (identical margins). No corner, sample or row was dropped.
     - Clean-clone ``.ci/run`` of commit 6a4ad89 with an empty HOME on this 8-core machine: 10 min 4 s, with the model, the law rows, the controller's benches and flow and the co-simulation added. The CI of the last landing before them took 15 min 29 s.
   * - R26
     - ``vga_couple_in`` said its 10 pF is eight times the stage-1 Miller input, which is 1.1 pF at vc = 0.4 V and 3.9 pF at 1.4 V.
     - Minor
     - Comment corrected. The divider's loss, measured from the pins to the stage-1 gates, is 0.92 to 1.21 dB at vc = 0.3 V and 2.87 to 3.96 dB at 1.4 V over the corners, more than the 2 dB estimated, and the datasheet states it. The model carries it (P1).
     - ``hd3_curve`` bench (``input_loss_db``) at the five corners in ``make datasheet``.
   * - R27
     - ``stage_cell`` left the stage outputs unloaded behind an ideal 20 pF and 1 Mohm input, and ``ctrl_cell`` loaded the Ia and Ib copies with 4/1 diodes.
     - Minor
     - ``stage_cell`` drives the stage from the 200 ohm source through ``vga_couple_in`` and loads it with ``vga_couple``, ``vga_stage2``, the buffer coupling, ``vga_buffer`` and 2 pF, and reads the gain from the stage's own gates. ``ctrl_cell``, ``ctrl_block`` and ``ctrlamp`` load the copies with the stage input diodes as drawn (four 2/2 fingers).
     - ``stage_gain`` in ``signoff/vga_stage.toml``: 33.3 to 34.5 dB over the corners (at least 26). ``ctrl_law_span`` in ``signoff/vga_ctrl.toml``: 39.8 to 44.0 dB (at least 30). ``ctrl_headroom`` 261 mV and ``ctrl_amp_tail_headroom`` 78 mV worst. All from the CI run of R25.
   * - R28
     - One microsecond after a gain reset the differential output sat 25 to 34 mV off zero for 2 to 3 us, while ``recovery_us`` counted the tone's envelope alone.
     - Serious
     - ``recovery_us`` now runs until the envelope is within 1 dB and the per-period mean within a tenth of the settled tone. The shift is set by the burst that starts with the fall of vc: its first 100 ns pass at high gain, limit the stages and charge both interstage couplings differentially, which then decay with 2 to 2.4 us. Without the tone the shift is 0.2 mV with matched devices and 1.2 to 9.9 mV in three mismatch samples at tt. The circuit was not changed; the datasheet advises resetting the gain before the transmit pulse.
     - ``tgc`` in the CI run of R25: ``recovery_us`` 4.7 to 9.2 us (9.2 at ss 1.62 V 0 C), ``envelope_recovery_us`` 0.7 to 1.2 us, ``baseline_1us_mv`` -30.5 to -46.1 mV. The 5 us target is missed at tt and at ss 1.62 V (0 and 70 C) and stays in the pending list. ``tests/test_tgc.py``.
   * - P1
     - A model whose couplings are pure high-passes reads 1.6 to 3.8 dB high, because each coupling drives the next pair's Cgs + Cgd (1 + A).
     - Serious
     - Each model stage carries Cgs to ground and Cgd to the output as ``ddt`` terms, taken from the stage's own input admittance (slope Cgd, intercept Cgs + Cgd) with the stage loaded by its next stage. Stage 1: Cgs 1.01 to 1.08 pF, Cgd 75 to 79 fF.
     - ``model`` bench and ``model_agreement`` row in the CI run of R25: 0.17 to 0.25 dB over the corners (design target 0.5 dB). At tt the model's bandwidth reads 7.64 MHz against 7.36 MHz and its input noise 10.17 against 10.12 nV/rtHz.
   * - P2
     - The law's constants read at their physical meaning miss Ia/Ib by 1.5 dB.
     - Serious
     - The ``law`` and ``model`` benches fit the EKV charge law with a mobility-reduction term to the port currents of the extracted ``vga_ctrl``, over the control range. k is printed as fitted (2.82 to 2.88), never the mirror ratio.
     - ``law`` bench rows in the CI run of R25: k 2.82 to 2.88, fit error 0.015 to 0.021 dB. ``tests/test_lawfit.py``.
   * - P3
     - A slip inside a block that the model characterises moves the model with the transistors, so ``model_agreement`` cannot catch it.
     - Serious
     - Bounded project rows on I0, k, u, the law's centre and the fit error, set from the clean design's spread with margin. Planted fault ``bias_copy_half`` (the I0 copy to the control stage at half width) is aimed at ``law_i0``.
     - Fault run of the CI run of R25: ``bias_copy_half`` caught by ``law_i0`` (3.21 to 5.88 uA against 5.2 to 13.1 uA, outside at four corners).
   * - P4
     - Under ``d_cosim`` a reset held low from t = 0 is never seen, and outputs that stay X sit at the bridge's low level, so a controller never reset passes.
     - Serious
     - ``testmode_logic`` drives ``trst_n`` high, low and high with real edges through a source resistance before its first check, takes the bridge levels from vdd with the undefined level at vdd/2, and counts any enable between 10 % and 90 % of vdd as a route error. The undriven power-up case stays in ``ctrl_reset`` and ``trst_powerup``.
     - ``ctrl_routes`` row: 0 route errors at every corner, and ``ctrl_reset`` 0 unknown outputs, in the CI run of R25. ``tests/test_testmode_logic.py``.
   * - P5
     - The stock flow's reports hold one worst slack over both corners.
     - Serious
     - ``ctrl_flow`` runs OpenSTA on the final database once per corner with that corner's Liberty alone and the same SDC with a 5 % derate, and reads route violations from the detailed-route DRC report. The slow view is ``ss_n40C_1v60`` (1.60 V) and the fast one ``ff_100C_1v95`` (1.95 V), since the kit has no 1.62 V slow or 1.98 V fast view.
     - ``ctrl_route`` 0 violations, ``ctrl_slack_slow`` 0.91 ns and ``ctrl_slack_fast`` 0.30 ns (both set by hold), in the CI run of R25. ``tests/test_ctrl_flow.py``.


Review of the complete design and of the plan for the later phases
-------------------------------------------------------------------

The complete design was reviewed against the plan for a temperature-flat law (a PTAT-cancelled bias, scaled stage currents and a centre placed from a reference) and for fast recovery, by a reviewer who had no part in either and had only the specification, the plan and the built design. R29 and R30 are faults of the built design, L1 to L5 faults of the first plan for the later phases, corrected in the plan before any of it was built. L2 and L3 belong to the recovery phase and are not yet covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R29
     - At the kit's sf 1.62 V 0 C and fs 1.98 V 70 C corners the clean design's fitted centre is 0.731 V and 0.861 V, outside the ``law_centre`` row's 0.75 to 0.84 V, which was set from the five corners' spread alone.
     - Serious
     - Every bounded law row is set from the ``law`` bench at the five corners and six crossings (the four of ``make crossings`` and the two skewed corners, ``make law-range``), with margin: I0 6.00 to 11.78 uA in 5.2 to 13.1 uA, k 2.795 to 2.882 in 2.6 to 3.1, u 130.4 to 229.7 mV in 115 to 255 mV, the centre 0.731 to 0.861 V in 0.71 to 0.88 V, the fit error at most 0.021 dB against 0.1 dB. The reason for each bound is written beside the row.
     - ``make law-range`` on commit 7e59f9a, run outside CI. The law rows in CI at the five corners.
   * - R30
     - After a 0.3 to 1.4 V control step the output settles in 1.7 us at tt but 8.2 us at ss 1.62 V 0 C, where the Ia copies of ``vga_ctrl`` sit 10 mV above their final level for about 11 us.
     - Serious
     - The Ia limit tripped inside the control range at ss 1.62 V 0 C (17.4 I0c at 1.4 V against a trip at 16 I0c), and its node, resting near ground, was charged to the clamp's threshold by 0.2 uA of excess copy current on 4 pF. The trip is moved to 24 I0c (three sink units instead of two), above every corner's branch current at 1.4 V. The supply current at vc = vdd rises to 0.67 mA at tt (0.86 mA at ff 1.98 V 70 C).
     - ``ctrl_step`` bench and ``ctrl_settle`` row (at most 1 us at every corner): 0.97 us worst, Ib after the rising step at ss 1.62 V 0 C, extracted. The cause is traced node by node in ``doc/r30_note.md``.
   * - L1
     - With u flat, Vmid falls 57 mV from 0 to 70 C, so a centre referred to Vmid moves by 3.6 dB, and an amplifier referred to a reference instead of Vmid moves k from 2.2 to 4.0.
     - Serious
     - The gates stay symmetric about Vmid, and a converter sinks a copy of I_ref at the tap and feeds Vmid / R'' back through a copy R'' of the 1.78 string units, so Vc0 = 1.25 I_ref R''. Its amplifier drives a PMOS source, after an NMOS follower ran out of headroom.
     - ``law_temp`` on the scaled control stage (work branch ``int``, commit 8ae4a21, not in the amplifier): Vc0 moves -1.0 to -1.9 mV from 0 to 70 C and spans 0.807 to 0.810 V over the corners. Converter loop 70 to 94 deg. Its mismatch is V3.
   * - L4
     - The scaler's sizing rule missed its own 1 % and the 1 us step.
     - Serious
     - X and W at an inversion coefficient of 0.007 at the branch limit, L = 0.7 um, level-shift diodes that set the cascode gates so that the loop's drain voltages match, Y and Z fed by single units. With I_u at zero the copies stay under 1 nA and the block draws 8 to 15 uA.
     - ``scaler_block`` at tt (work branch ``scl``, commit 95cc56b, level still from I0): loop error 0.52 % at 0 C and 0.73 % at 70 C, spread from floor to limit 0.80 and 1.03 %. With the level from I_ref the spread is 1.8 % (V6). The step is not met (V1).
   * - L5
     - The PTAT coefficient m is not 1.5.
     - Serious
     - m was first fitted to the law's own u (13 CTAT and 6 PTAT units, I_u falling 13.4 %): u then moves -0.2 to -2.7 % from 0 to 70 C, but the gain at fixed vc still drifts 2.2 to 2.4 dB, because the law's shape and the stages' inversion levels move with temperature as well as u. m is now fitted to the gain itself: nineteen CTAT units less ten PTAT sinks (I_u falling 26 %), with the stage level taken from I_ref instead of I0.
     - ``drift_v`` (the gain's change at ten control voltages) on work branch ``int``, commit 8ae4a21: at most 0.30 dB over 0.4 to 1.3 V at tt, 0.26 dB at ss 1.62 V and 0.30 dB at ff 1.98 V. u then falls 12.2 % at tt (``law_temp``). ``ref_iu_fall`` holds the drawn reference's fall.

Review of the scaled control stage before it is drawn
-----------------------------------------------------

The control stage with the scaler and the centre converter, fed by ``vga_ref``, was reviewed by a reviewer who had no part in it and had only the specification, the plan of the temperature-flat law and the circuits of work branch ``int`` (commit 18f0ef2, the reference still summing 13 CTAT and 6 PTAT units). The reviewer ran the project's benches and decks of their own on schematics. A drawing of the stage made on the same branch at the same time passes LVS there and is not part of the amplifier. Only V2 is mended since, so the stage stays off the amplifier, and ``signoff/pending`` lists the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - ``ctrl_step``: the copies settle in 9.83 us at tt, 12.12 us at ss 1.62 V 0 C, 11.42 us at ss 1.62 V 70 C, 8.29 and 7.98 us at ff 1.98 V, against the ``ctrl_settle`` row's 1 us. The copy that ends near the branch floor creeps with a single time constant of 1.4 to 2.2 us.
     - Serious
     - Not mended. The slow node is the scaled PMOS mirror's two-unit diode, which carries Ib_s/16 (72 nA at the floor) into the gates of 82 units of 10/1, and the X/W gate node behind it. Seven attempts, in ``doc/failures.md``, among them a follower on the X/W gates (8.8 us), a two-step output mirror (1.45 us at tt, 1.22 us at ss 1.62 V 0 C, 34 uA more), a small two-step mirror on short loop devices (1.01 us at tt with a 7 % bend of the copy) and a standing current subtracted at the output (2.1 us at tt, worse error and mismatch).
     - Pending ``scaled-control-stage``.
   * - V2
     - The scaler's source-node sink loop, broken at the gate of ``xfs``: 28.7 deg at ss 1.62 V 0 C, vc = 0.8 V; a 1 % step of its feed overshoots by 64 %.
     - Serious
     - 2 pF on ``loop_force`` with about 55 kohm in series, a zero near 1.4 MHz (work branch ``int``, commit acedab1, drawn at a1fb1bf).
     - The loop broken at the gate of ``xfs`` at vc = 0.4, 0.8 and 1.2 V: at least 79.8 deg at every corner (ff 1.98 V 0 C), and a 1 % step overshoots by 8 % at ss 1.62 V 0 C. Schematic only; no row yet.
   * - V3
     - 12 mismatch samples at tt: the law's centre spans 0.770 to 0.834 V, sigma 18.9 mV (I_ref 13.3 mV, the control pair and amplifier 12.8 mV, the converter 1.8 mV), about 1.2 dB of gain at fixed vc against the plan's 0.5 dB.
     - Serious
     - Not mended: more area in the reference's output units and its amplifier inputs, and in M1 and M2, held by a 30-sample row.
     - Pending ``fixed-vc-mismatch``.
   * - V4
     - The sink ``xfs`` is in triode at ff 1.98 V 70 C (vds 63 mV against vdsat 75 mV), and the loop error spans 1.37 % over vc there.
     - Minor
     - Not mended: a lower saturation voltage for ``xfs`` and cascoded scaler input feeds.
     - Pending ``scaled-control-stage``.
   * - V5
     - The output cascodes ``xkwa`` and ``xkwb`` are in triode at the branch limit at ss 1.62 V 0 C (37 to 40 mV against 43 to 44 mV); inside vc 0.3 to 1.4 V they keep at least 60 mV.
     - Minor
     - Not mended: one more unit in ``xpsa`` and ``xpsb``.
     - Pending ``scaled-control-stage``.
   * - V6
     - The ``scaler_block`` bench read 3.2 to 3.35 % of error because its ideal twin ran at I0 = 2 I_u after the Y feed moved to I_u/8.
     - Minor
     - The twin ran at I0 = I_u from commit 95cc56b, but once the level came from I_ref the twin ran the stage's own scale factor, so the bench no longer measures the scaler. A copy held against 64 I_X I_ref / I_u, with an ammeter at X's input, reads 2.01 to 2.55 % at 0 C and 1.53 to 3.32 % at 70 C at tt, a spread of 1.8 % against the 1 % of L4.
     - ``scaler_block`` rebuilt on that comparison (work branch ``int``, commit 922f462), with the copies held against 64 I_X I_ref / I_u at 0 and 70 C: 1.63 to 4.33 % at the five corners against the 1 % of L4, not yet met.

Held in the review: the control amplifier (70.8 to 81.9 deg), the reference's loops (PTAT 71 to 73 deg, CTAT 53 to 59 deg), the converter loop (70 to 77 deg), the reference's start-up (I_u within 5 % 8.6 to 13.7 us after the supply reaches 1.62 V), the whole stage from 1 us and 100 us supply ramps (bounded, supply at most 298 uA), at least 856 mV of margin at the reference's outputs at 1.62 V, and the control amplifier's tail margin (50.36 mV at ff 1.98 V 70 C against 50 mV). Not run in the review: an extracted stage, the kit's skewed corners and the whole-amplifier benches.

Crossings
---------

The shortest bench of each block was run once outside CI at four crossings that the specification's ranges allow, with ``crossings/vga_crossings.toml`` and both drawn blocks extracted (the benches of ``make crossings``, run in parallel by hand, one folder per crossing). Every figure held its row. The linear span at ff with low R and C, 1.62 V, 70 C has the least margin, 0.8 dB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Linear span (dB)
     - HD3 (dBc)
     - Bandwidth (MHz)
     - CMFB margin (deg)
     - Control amplifier margin (deg)
     - M1 margin (mV)
     - I0 (uA)
   * - ss, low R and C, 1.62 V, 0 C
     - 43.1
     - -42.8
     - 10.1
     - 52.4
     - 59.1
     - 158
     - 9.59
   * - ff, high R and C, 1.98 V, 70 C
     - 47.4
     - -48.7
     - 5.96
     - 60.9
     - 70.4
     - 676
     - 7.25
   * - ff, low R and C, 1.62 V, 70 C
     - 40.8
     - -46.8
     - 9.65
     - 59.0
     - 63.2
     - 198
     - 11.0
   * - ss, high R and C, 1.98 V, 0 C
     - 47.9
     - -45.6
     - 5.99
     - 58.6
     - 66.7
     - 606
     - 6.38

The limit margin at ss, high R and C, 1.98 V, 0 C, the case of T3, is 53.1 deg with 4 pF on each limit node.
