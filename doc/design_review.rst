Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added S1 and S2. The table keeps each finding, its severity, what was done, and the run that covers it now. Figures come from ``signoff run signoff/vga.toml`` on the schematic unless the row says otherwise.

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
     - ``cmfb`` bench: H started at each rail at vc = 0.3 V, Vmid and 1.4 V, both stages, every corner. Planted fault ``cmfb_no_fold`` (gain_linear falls to 25 to 40 dB over the corners).
   * - R2
     - A model built on the Ia/Ib law is 7 to 13 dB off the transistors.
     - Serious
     - The model's stage gain will be gm_pair(Ia/2)/gm_load(load current) with the EKV interpolation.
     - Not yet built (model bench, ``model_agreement`` row).
   * - R3
     - M1 at an overdrive of 2u had no drain headroom under its PMOS mirror diode.
     - Serious
     - u is 0.14 to 0.23 V and the mirror diodes are 16 units of 10/1.
     - ``ctrl_headroom`` row (M1 saturation margin at x = 1, at least 355 mV over the corners and 278 mV at ss with low resistors).
   * - R4
     - The control amplifier's phase margin was planned at vc = 0.3 and 1.4 V, where it is railed.
     - Serious
     - Margin taken at Vmid - u, Vmid and Vmid + u from the replica at each corner; recovery from 0.3 and 1.4 V checked by a step.
     - ``ctrlamp`` bench and ``ctrl_amp_phase_margin`` row (85.6 deg worst).
   * - R5
     - Bandwidth at maximum gain near 4.9 MHz, extracted, at ss 70 C.
     - Serious
     - I0 = 8 uA; stage 2 is its own cell with a 50/0.5 pair to unload the stage-1 output.
     - ``bandwidth`` row, 6.7 MHz worst on the schematic; extracted not yet built.
   * - R6
     - A gain reset starved the stage-2 tail for several microseconds.
     - Serious
     - Interstage couplings of 2 pF and 1 Mohm (about 2.4 us); vicm from a replica at the actual Ia.
     - ``tgc`` bench reset-and-burst case, ``recovery_us``: 4.2 us at tt, 1.7 to 7.7 us over the corners, so the 5 us target is missed at ss 1.62 V (5.2 us at 70 C, 7.7 us at 0 C). Listed in the pending file.
   * - R7
     - Load headroom at minimum gain and HD3 at the 20 dB point could not both hold at ss 1.62 V 0 C.
     - Serious
     - Each stage's loads carry a share 1/beta of Ib/2 (6 in stage 1, 2 in stage 2), which places the stage-2 HD3 null near the 20 dB point without cutting headroom. The margin is thin: 1.3 dB at ss 1.62 V 0 C.
     - ``hd3`` row (-41.3 dBc worst), ``gain`` rows at ss_1v62_0c, crossings run below.
   * - R8
     - Transmission gates at mid-supply passed a tenth of the test current.
     - Serious
     - NMOS switches; currents read with ``atest`` at 0.4 V; input short in an isolated p-well.
     - ``test_route_drop`` row (testmode bench, 27 mV worst at 22 uA).
   * - R9
     - 200 mVpp cannot be delivered at maximum gain.
     - Serious
     - Made known: the ``hd3`` bench prints the output level for -40 dBc at maximum gain, and the ``tgc`` tone stays inside it.
     - ``hd3.vout40_mvpp``, 100 to 135 mVpp over the corners.
   * - R10
     - A 1.25 times series limit drooped the law by 0.7 to 2.6 dB.
     - Minor
     - The limit acts on the M1 and M2 gates at about 1.45 times the x = 1 current.
     - ``ctrl_block`` prints ``law_err_db`` (0.85 to 1.6 dB, from the weak-inversion tail of M1 and M2, not from the limit).
   * - R11
     - The trim had no authority at minimum gain.
     - Minor
     - Sources at 7/8 of Ia/2 and sinks above the load current, so the nominal trim is part of both.
     - ``cmfb`` bench reports H off its rails at vc = 0.3 V at every corner.
   * - R12
     - Supply current was undercounted.
     - Minor
     - Counted at vc = 0 to vdd by a transient.
     - ``supply_current`` row, 0.49 mA at tt.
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
     - ``response`` bench; extracted not yet built.
   * - R16
     - The input coupling's noise line implied an unbudgeted area.
     - Minor
     - 10 pF and 1.2 Mohm per side, R C^2 = 1.2e-16 at typical and above 1e-16 with low resistors.
     - ``noise`` row, 10.9 nV/rtHz worst.
   * - S1
     - u and the mirror diodes sized at ss 1.62 V 0 C with high resistors; with low resistors I0 rises and M1 could lose saturation.
     - Serious
     - Checked, no change needed: at ss 1.62 V 0 C with low resistors I0 is 9.6 uA, u is 0.176 V, M1 keeps 278 mV of margin and the gain curve holds 43.5 dB within 1.5 dB.
     - Crossings run (``make crossings``), recorded below.
   * - S2
     - The bit order of the serial test code was not defined, so a tester and a controller could disagree.
     - Serious
     - Bit 3 is shifted in first, with an example sequence in the test-mode note.
     - Not yet built (controller and its bench).

Crossings
---------

The shortest bench of each block was run once outside CI at four crossings that the specification's ranges allow, with ``crossings/vga_crossings.toml``. Every figure held its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Linear span (dB)
     - HD3 (dBc)
     - Bandwidth (MHz)
     - CMFB margin (deg)
     - M1 margin (mV)
     - I0 (uA)
   * - ss, low R and C, 1.62 V, 0 C
     - 43.5
     - -41.7
     - 11.7
     - 50.3
     - 278
     - 9.59
   * - ff, high R and C, 1.98 V, 70 C
     - 46.3
     - -44.9
     - 6.1
     - 67.4
     - 777
     - 7.25
   * - ff, low R and C, 1.62 V, 70 C
     - 44.0
     - -47.8
     - 11.0
     - 55.4
     - 328
     - 11.0
   * - ss, high R and C, 1.98 V, 0 C
     - 45.9
     - -43.4
     - 6.4
     - 61.7
     - 704
     - 6.38
