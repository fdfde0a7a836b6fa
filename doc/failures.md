# Design failures

Each entry is a failure met while the first transistor-level cut was brought up, with its cause and the fix that went in.

## Gain stage

**Loads carried 23 % less than Ib/2.** The CMFB sense copies and the load replica were single narrow fingers, while the loads were two wide fingers. The pfet_01v8 threshold depends on finger width, so the "1/8 copies" were not 1/8. Fix: every load, sense and replica device is built from the same 1.25 um finger.

**H sat near ground, with little loop gain.** With 2/1 trims the loop needed a Vsg of 1.4 V on the trims at 1.62 V, so H fell to 0.15 to 0.25 V and the NMOS fold output left saturation. Fix: wider trims (16/4), so H sits at 0.3 to 0.9 V over the corners.

**CMFB loop gain fell below unity at ss, 70 C, minimum gain.** The 2/4 fold devices carried up to 15 uA there and the H node lost its impedance. Fix: 8/4 fold devices.

**CMFB phase margin fell to 38 deg.** Giving the loads a smaller share of Ib raised the sense share and the loop gain. Fix: trims at L = 4 um and a larger H capacitor (4 pF in stage 1, 2 pF in stage 2).

**Input noise 13.5 nV/rtHz.** The stage-1 pair (100/0.5, 50 um2) was dominated by flicker noise at 1 MHz, and the stage-1 Miller capacitance took 2.5 dB off the input coupling at maximum gain. Fix: a 250/1 stage-1 pair (stage 2 became its own cell, `vga_stage2`, with a small pair), and 10 pF with 1.2 Mohm at the input.

**HD3 at the 20 dB point was -27.5 dBc.** Stage 2 dominates. Its pair in weak inversion compresses and its square-law loads expand, and the two cancel where the pair-to-load current ratio is about 1.63. The 20 dB point lay far from that null. Giving the loads a share 1/beta of Ib/2 (with the sinks and CMFB reference scaled alike) moves the null to Ia/Ib = 1.63/beta without changing the load overdrive, and raises the stage gain there. The sizings tried, with the HD3 at tt and at ss 1.62 V 0 C:

| Sizing | tt | ss 1.62 V 0 C |
|---|---|---|
| beta = 1 in both stages | -27.5 dBc | -30.8 dBc |
| beta = 2 in both stages | -32.4 dBc | not run |
| beta = 2 in stage 1, 4 in stage 2 | -33.9 dBc | not run |
| beta = 4 in stage 1, 2 in stage 2, stage-2 pair 50/0.5 | -41.1 dBc | -35.2 dBc |
| beta = 6 in stage 1 | -45.3 dBc | -38.8 dBc |
| as above, stage-1 loads at L = 0.7 um | -46.3 dBc | -41.3 dBc |

The last sizing went in. At ss 1.62 V 0 C stage 1's own HD3 (about -44 dBc) limits the depth of the null, which is why the longer stage-1 loads helped there.

**Gain-reset recovery grew past its 5 us target at the slow corners.** After the load-share change the tgc reset case settles within 1 dB in 4.2 us at tt but 7.7 us at ss, 1.62 V, 0 C. The interstage time constants and the vicm replica's settling were the first places to look. After the control input was scaled by 1/3, the reset settles in 0.7 to 1.2 us on the schematic (tgc bench at tt, both ss corners and ff 1.98 V 70 C). The likely reason is that the control amplifier no longer rails at vc = 0.3 V; no separate run isolated it.

**HD3 under mismatch missed 29 of 30 once the control stage was scaled.** With the stage-2 share of five 1.25/0.75 fingers, hd3_mc at ss 1.62 V 0 C gave -42.1 dBc nominal and 22 of 30 samples at -40 dBc (sigma 1.5 dB). At that corner stage 1's own HD3 (-44.6 dBc at 125 mVpp) sets the floor, and the stage-2 share could not move the null below it: four, five and six fingers at L = 0.75 um gave -41.6, -42.1 and -41.5 dBc. Longer stage-2 fingers moved the null. The sizings tried (hd3_mc nominal at ss 1.62 V 0 C, tt and ff 1.98 V 0 C; gain span and linear span at ff 1.98 V 70 C):

| Stage-2 load, k | ss 0 C | tt | ff 0 C | ff 70 C span / linear |
|---|---|---|---|---|
| 5 x 1.25/0.75, k = 2.5 | -42.1 | -45.3 | -42.5 | 47.8 / 42.6 dB |
| 3 x 1.25/1.0, k = 2.5 | -46.2 | -51.5 | -47.3 | 44.6 / 39.1 dB |
| 4 x 1.25/1.0, k = 2.5 | -45.2 | -46.3 | -43.3 | 45.5 / 40.0 dB |
| 4 x 1.25/1.25, k = 2.5 | -44.9 | -44.3 | -41.9 | 44.8 / 39.5 dB |
| 4 x 1.25/1.0, k = 3, scale 0.36 | -45.8 | -44.0 | -41.4 | 47.5 / 41.5 dB |

A smaller stage-2 share deepens the null but flattens the bottom of the law, and the fast hot corner has little span to give, because vc = 0.3 to 1.4 V covers only x = -0.8 to 0.8 there. Output capacitance on stage 2 also costs null depth, about 0.23 dB for each 10 fF. Fix: k = 3 (six PMOS units into the replica), which widens the window at ss 1.62 V 0 C from 0.65 to 0.69 V, so the scale could rise to 0.36, and stage-2 loads, sense copies and reference on a short 1.25/0.6 unit with a share of 7/32 of Ib. hd3_mc then gives -43.8 dBc at ss 1.62 V 0 C, -47.5 at tt, -44.1 at ff 1.98 V 0 C, -48.7 at ss 1.62 V 70 C and -44.7 at ff 1.98 V 70 C, holds -40 dBc in 30 of 30 samples at ss 1.62 V 0 C (worst -40.1 dBc, sigma 1.4 dB), and leaves 48.5 dB of span and 43.1 dB of linear span at ff 1.98 V 70 C, all on the schematic.

**The stage-2 share first tried for the scaled control stage missed HD3 at ff 1.98 V 0 C.** The 1.25/0.6 unit at a share of 17/64 of Ib, centred with the unscaled control stage, gave -39.4 dBc there once k and the scale changed. Fix: the reference copy at 14 of 16 fingers, which is the share above.

**Longer load units cut HD3 instead of helping it.** Stage 1 on a 1.25/1.4 unit with four loads and stage 2 on a 1.25/1.0 unit with eight halved the share sigma, but HD3 at ss 1.62 V 0 C moved to -37.8 dBc, and no stage-2 share brought it below about -41 dBc. The extra gate area on the stage-2 output was the cause. Fix: a short stage-2 unit with fewer load fingers.

**A stage-2 share above about 2.6 times its input current left the trim without range.** Twelve and thirteen reference fingers gave identical results. That range is not used.

**A longer stage-2 pair (50/1, 50/0.7) cost bandwidth.** Bandwidth fell to 5.85 and 6.09 MHz. Not used.

**A stage-1 unit of 1.25/1.4 with three loads slowed the gain reset.** Recovery at ss 1.62 V 0 C grew to 10.2 us, because the load Vsg steps further. Fix: the 1.25/1.05 unit, which keeps W/L at 3.57. A 5 or 6 pF stage-1 H capacitor raised the CMFB margin to 57 and 61 deg but lengthened the recovery, so it stays at 4 pF.

**Stage-2 vicm replica tail for the reset (second attempt at the recovery target).** The stage-2 xmrt at 1/5 instead of 1/4 keeps the stage-2 tail out of triode when the stage-1 common mode drops at a reset, and brought recovery within 5 us at every corner with the earlier control stage (4.7 us at ss 1.62 V 0 C), for about 1 dB of maximum gain at ss. 1/6 cost 2 to 3.5 dB and 1/8 9 to 13 dB of maximum gain, so they were not used.

## Control stage

**A series PMOS drain limit could not be built.** With |Vtp| at 1.0 to 1.1 V its gate would have had to sit below ground at ss, 1.62 V. Fix: the limit compares a copy of each branch current with a sink and clamps the M1 or M2 gate.

**Mirror ratios were off by up to 20 %.** A 10/2 pfet copy of a 4/2 diode gave 2.0 instead of 2.5 (narrow-width threshold shift), and an nf = 8 nfet was 9 % off an nf = 1 unit. Fix: every ratio is built from one unit device.

**The inverting amplifier output folded back near vc = vdd.** The feedback current through 2 x 100 kohm exceeded the 8 uA output sink, so Ib rose again. Fix: 200 kohm per resistor.

**The branch-limit loops oscillated.** They had three poles within 50 dB of loop gain (phase margin -93 to -106 deg). Fix: 0.5 pF Miller capacitor from each limit node to its clamp gate.

**The control amplifier's tail stayed in triode with a 16/1 input pair.** Scaling the control input left the amplifier's inputs at Vmid (0.69 V), and a 4/1 or 16/1 pair needed 0.60 V of Vgs with the body effect, so the 2/4 tail units sat at 99 mV against a vdsat of 106 mV at ss, 1.62 V, 0 C. A 64/1 pair alone gave 141 mV, still under the 50 mV margin. Fix: a 64/1 pair in weak inversion and every I0 unit of the cell at 4/4 instead of 2/4, which lowers the tail's vdsat to 79 mV. The margin is now 55 to 70 mV over the corners, read from node voltages.

**The branch limits rang once the amplifier stopped railing.** With the clamp on the string tap and 0.5 pF Miller capacitors, the limit loops of the scaled stage had margins of -7 to 45 deg (ctrlamp bench, tt and ss 1.62 V 70 C), because each clamp now pulled a node inside the amplifier's feedback network, and at high frequency the Miller capacitor turned the clamp into a diode with a loop gain near 1.6. Larger Miller capacitors helped one loop and not the other. Fix: each control gate is fed from its node through its own 112 kohm resistor, so a clamp no longer reaches the amplifier, and each limit node has 2 pF to ground as its dominant pole. The limit margins are 85 to 103 deg over the corners, taken with the loop opened at the control device's own gate.

**The centre of the law was a trade between two rows at ff, 1.98 V, 70 C.** u is 0.23 V there against 0.14 V at ss, 1.62 V, 0 C, so the law spans 1.4 V of vc at the fast hot corner, more than the control range. With the centre at Vmid (no shift) the linear span there fell to 38.7 dB. With three stacked units (centre 0.13 V above Vmid) it was 44.8 dB, but vc = 1.4 V reached only x = 0.8 and the input noise at maximum gain rose to 12.05 nV/rtHz. Fix: five stacked units, centre 75 mV above Vmid, which gives 42.6 dB and 11.69 nV/rtHz there. Both margins are thin, and the u spread that causes them waits for the PTAT-cancelled bias.

**The Ia copies took 11.8 us to settle after a 0.3 to 1.4 V control step at ss 1.62 V 0 C.** The Ia limit tripped inside the control range there (17.4 I0c against a trip at 16 I0c), and its node, resting near ground, was charged to the clamp's threshold (0.52 V) by about 0.2 uA of excess copy current on 4 pF. The clamp's current through the tap also moved Ib by 1.3 % (9.4 us). A smaller limit capacitor was not tried, because 4 pF sets the limit loop's margin at vc = vdd. Fix: three sink units on each limit instead of two, so the trip (24 I0c) lies above the control range at every corner and the copies settle in 0.97 us worst (`ctrl_step` bench). The supply current at vc = vdd rises by about 30 % (`idd` bench, 0.67 mA at tt), and a step beyond the trip still takes 12 us at ss 1.62 V 0 C.

**HD3 under mismatch fell to 28 of 30 samples after the R30 mend.** The mend added two sink units to the drawn control stage, which shifted the order in which the extracted devices draw their mismatch, and two samples then gave -38.5 and -38.9 dBc at 20 dB gain, ss 1.62 V 0 C. With `vga_ctrl` as a schematic, both before and after the mend, the same 28 of 30 come out, so the mend changed nothing physical and the earlier 30 of 30 was a fortunate draw. A record of the two misses puts the third harmonic in stage 2 (-38.3 dBc at 125 mV peak differential on its output, against -48 to -50 dBc at stage 1's output). Mended in stage 2's common-mode reference and sense copies and the buffer's followers (see the note on re-centring the stage-2 share below).

## Layout

**Every device came out empty in the first vga_ctrl drawing.** A helper procedure in the script named `snap` replaced Magic's own `snap` command, which the kit generators call. Fix: the script's procedures have names of their own.

**Via overlap errors at every strap.** Magic's directional overlap rule does not count the metal1 inside the generated cells. Fix: the script paints a metal1 pad around each via it places.

**The control-stage resistors extracted as res_generic_po.** The GDS was written after `drc style drc(full)`, whose CIF output style dropped the rpm implant. Fix: the GDS is written before the full DRC runs.

**MIM capacitors over 30 um could not be one device.** The generator clamps w and l to 30 um without a message, so the 45 by 45 um limit capacitors came out small, and an array from the generator is centred on the box and joined only within a column. Fix: 3 by 3 arrays of 15 um units placed by the script and tapped on every column, merged by area in LVS.

**Fingers came out nf times too wide in the first vga_stage drawing.** The generator's w is per finger, so rows overlapped and every port shorted to the substrate. Fix: the script passes w/nf.

**The drawn control amplifier lost 15 deg of phase margin.** The first drawing took the margin at tt from 68.9 to 53.6 deg (schematic of that time, ctrlamp bench on the extracted cell). Removing the extracted capacitors net by net showed that the mirror, first, sum and tail nodes carried most of it. Regrouping the amplifier, quiet tracks between its high-impedance nets and a 0.7 um track pitch gave back 3.5 deg, and the lead capacitor across the feedback resistor brought the margin to 65 deg at tt and 61.8 deg worst (ff 1.98 V 0 C), extracted. The input pair, drawn as separate fingers, still has twice the schematic's drain area.

**Each stage-1 output carries about 54 fF of wiring, against a 10 fF target.** Three layouts were extracted: 70 fF per output with a strap along every pair stripe, 51 fF with each stripe strapped only where its track crosses and the outputs kept apart, and 54.5 fF after the merged load row grew. Extracting the pair row alone gives 24.7 fF per output, from its own drain stripes against its gate and the tail, so no routing takes the wiring under about 25 fF. Contacts on 30 % of the pair stripes would bring the pair row to 18.8 fF, at a source and drain resistance that a capacitance-only extraction does not show, so it was not done. The rows that the target guards hold extracted: HD3 -43.4 dBc and bandwidth 6.28 MHz at their worst corners. The target stays open in the pending list.

## Bias and test access

**Start-up latch at ss, 1.62 V, 0 C.** The start-up device tied the PMOS gate to the NMOS gate, and the loop sat at 0.56 uA with start-up still on, because Vsg + Vgs at I0 exceeds 1.62 V. Fix: the start-up device pulls the PMOS gate to vss, and the sense device was enlarged.

**trst_n was pumped high during power-up.** As vdd rises, the long pull-down channels draw charge from trst_n, so four devices gave 0.36 V and eight gave 0.8 V. Fix: sixteen 0.42/19 devices (about 300 nA at 1.98 V) and a 1 pF MIM capacitor on the pin.

**The test-mode bench did not converge at the ss corners.** With 20 um pull-down devices both the operating point and the first transient step returned NaN, and a floating g1p node in the bench added to it. Fix: 19 um devices, and the coupling resistors to vicm1 in the bench.

## Benches

**The hd3 and tgc transients stopped with "timestep too small".** A vector computed after an `ac` run was destroyed with that plot before the `alter` that used it, so the tone amplitude became garbage. Fix: alter the source before `destroy all`, and carry values across plots in `set` variables.

**The startup bench read 5 % low on the fast ramp.** Under the trapezoidal rule the ammeter current kept an offset while the other ramp was still moving. Fix: `option method=gear` in that deck.

**`meas` does not work on a noise analysis.** Fix: the noise bench reads the spectrum at its 1 MHz point by index and prints the frequency it read.

**A bare `>` in a control-language expression is redirection.** The input-short line of the testmode bench compared the two gate levels with `>`, so ngspice wrote an empty file named after the second operand. Fix: `gt`. The printed short resistance did not change (267.9 ohm at tt).

**A scalar made after `ac` vanished with its plot.** The first regula falsi for the 20 dB point kept its bracket in vectors created after each `ac`, and `destroy all` took them away. Fix: the bracket vectors are made before the first analysis and written by index.

## Test controller

**The co-simulation first left the controller in reset.** After the reset pulse the tester held `trst_n` low, so no load reached the registers. Fix: `trst_n` goes high, low and high again with real edges before the first load.

**A first `ctrl_tb` never reset the controller.** `trst_n` started at 0 and was driven 0 again, so there was no falling edge and the outputs stayed X. Fix: the testbench starts `trst_n` high and pulls it low after time 0.

## Model

**The plain EKV law missed the gain by up to 0.32 dB at tt.** Its Ia/Ib ratio was off by 0.09 dB with a slope factor n of 0.64 to 1.04, and the two stages multiply a ratio error by about 3.8 in gain. Fix: EKV with a mobility-reduction term, which fits Ia and Ib within 0.02 dB with n of 1.07 to 1.25 and brings the tt error to 0.21 dB. A square-law fit over 0.3 to 1.37 V was 0.73 dB off in current and was not used.

**A rectangular grid of stage currents put stage 2 where its common-mode loop runs out of trim.** At high Ia with high Ib the output conductance fit was 10 % off. Fix: the grid follows the law, with Ib at 0.7, 1 and 1.4 times its law value, and the stage-2 fit is within 1.0 to 6.6 %.

## Recovery and supply

**The differential output sits 31 to 46 mV off zero 1 us after a gain reset.** In the reset record the burst starts with the fall of vc, so its first 100 ns pass at high gain, limit the stages and charge both interstage couplings differentially; the couplings then decay with 2 to 2.4 us. Without the tone and with matched devices the shift is 0.2 mV, and with mismatch alone 1.2 to 9.9 mV. Not mended in the circuit: the recovery figure now waits for the baseline (4.7 to 9.2 us, against the 5 us target), and the datasheet advises resetting the gain before the transmit pulse.

**After a 20 mV burst at maximum gain the baseline is 184 to 434 mV off 1 us later and settles in 13 to 19 us.** Hard limiting charges the couplings. Not mended; stated in the datasheet.

**Supply rejection under mismatch falls to 36.7 dB referred to the input at ss 1.62 V 0 C.** Mismatch turns ripple on vdd into a differential signal, and the output common mode follows vdd almost one to one. Not mended; stated in the datasheet.

## Reference cell

**The first law current was half of I0.** Twelve CTAT and three PTAT units gave 3.79 uA at tt, sized for two cells in parallel on the control stage's eight-unit I0 input, which ran the law at twice the replica density of a single four-unit input. Fix: one cell drives the I0 input in `ref_law`, and the law current has thirteen CTAT units at 0.5 uA and six PTAT units at 0.27 uA, 8.07 uA at tt against the 8.02 uA of today's I0 (`law` bench at tt).

**The CTAT loop rang.** With R2 of six bars and 1.8 pF a 2 nA step into the CTAT gate overshot by 48 %, because the loop gain through R2 is near 20 beyond the amplifier and the second pole sits at R2 with the amplifier's input pair. Fix: R2 of three bars instead of six, which doubles the CTAT current and moves that pole up, and 3.2 pF on the gate. The broken loop (`ref_loop`) gives 46 degrees at tt with 1.8 pF and 52 to 63 degrees over the five corners with 3.2 pF.

**The CTAT gate slewed for 30 to 50 us after a 1 us supply ramp.** The gate rides up with vdd through its capacitor and the PMOS gates, and the amplifier's tail of I_PTAT/8 pulls it down at about 25 mV/us. A catch NMOS from the gate to the top of R2 first sat in series with R2 and carried only about 1 uA at a W/L of 4. Fix: the catch at 8/0.5, whose gate is VBE and whose source is the top of R2, so it conducts only while R2 sits a threshold below VBE. I_u is within 5 % 7.8 to 13.3 us after vdd reaches 1.62 V at the five corners, against 32 to 50 us without it (`ref_startup`).

**The fast ramp drew 135 uA at ff 1.98 V 0 C.** The start-up pull-down of 0.42/4 took the PTAT gate 200 mV below its level before the amplifier caught it. Fix: 0.42/16, which halves the peak (71 uA at ff 1.98 V 0 C, 45 uA at tt) and adds about 1 us to the settling.

## Temperature-flat law: scaler and centre converter

The notes of this section and the next are of the scaled control stage, which is built and drawn on the work branch `int` and is not yet part of the amplifier.

**The centre converter's follower ran out of headroom.** An NMOS follower drove R'' from a PMOS diode, so its gate needed Vmid plus a body-raised Vgs and its drain sat 1.2 V below vdd. The amplifier railed at vdd even at tt, and Vc0 moved by -116 mV from 0 to 70 C (`law_temp`, tt). Fix: a PMOS source of four 4/2 units drives R'' from the amplifier's output, with the inputs swapped for the new sign and a 1 pF Miller capacitor with a 60 kohm nulling resistor. Vc0 then moves by -1 mV from 0 to 70 C.

**With I_ref into the tap one to one, the centre sat at 0.644 V.** R'' is 357 kohm at tt and the reference delivers 1.8 uA. Fix: I_ref is copied 5 to 4 into the tap, which puts Vc0 at 0.809 V (`law`, tt).

**The scaler's shared cascode gate put X's cascode in triode.** Near the floor at 70 C the X gate falls to 0.41 V and its cascode kept 30 mV of drain-source voltage, so X and W stood at drain voltages 18 mV apart and barrier lowering at L = 0.7 um left a loop error of 1.6 % that grew towards the floor. No single cascode gate serves X from floor to limit over 0 to 70 C, because X and its cascode both move by nUT ln 15 over the branch range. Fix: X and Y are plain diodes with a level-shift diode on top, which gates the cascode of W and Z.

**A Y and Z at the density of X at the limit left the error one-sided.** The kit's subthreshold slope is not the body factor, so the common-gate pairs X, W and Y, Z, whose sources differ by UT ln(I0/2I_u), give errors that grow with the density gap between X and Y: 1.2 % at the floor and 0.4 % at the limit at 70 C. Fix: Y and Z sit inside X's range of density.

**Stacked quarter units fed Y and Z with a ratio that moved with temperature.** Four stacked 4/4 units copied I_u/16 and I0/32 at 0.94 to 0.96 of the ideal, rising with the falling density of I_u and falling with the rising density of I0, 3.3 % between 0 and 70 C. Fix: single-unit copies of I_u/4 and I0/8, with Y and Z at 64 units.

**The level-shifted W cascode lost its drain margin at ss 1.62 V 0 C.** W stood at the X gate level, about 0.65 V near the limit, while the scaled PMOS diode sat at 0.58 V. Fix: the level shift runs at a quarter of the cascode's density, the base resistor is halved and the scaled diode is two units, which leaves the cascode 114 mV at vc = 1.3 V.

**The gain still drifts by 2.3 dB from 0 to 70 C at tt.** The law itself flattens when hot: the fitted u moves by -1.6 % but Ia/Ib at vc = 0.4 V moves 1.5 dB, because the draft reference's I_u falls 12.9 % from 0 to 70 C while the kit's K1 falls 22 to 28 %. A bench-only I_u falling 0.38 %/C lowered the drift over 0.6 to 1.05 V to 1.6 dB. The rest was a rise of the whole curve, about 1 dB at the centre, because the stage level followed I0, which rises 20 % from 0 to 70 C. Fix: I_u of nineteen CTAT units less ten PTAT sinks (a 26 % fall) and the scaler's level from I_ref, nearly flat, in place of I0. The drift is then at most 0.30 dB from vc = 0.4 to 1.3 V at tt, ss 1.62 V and ff 1.98 V (`drift_v`), and the law's fitted u falls 12 %, so a flat u and a flat gain cannot both hold in this chain.

**The scaler_block bench read the scaler 3.35 % off at tt.** Its twin ran at I0 = 2 I_u, the balanced point while Y was fed I_u/4. Since Y is fed I_u/8, that twin puts Z at twice the density of Y and brings its own loop error into the reference, 5.5 % from floor to limit at 0 C. Fix: the twin runs at I0 = I_u and each copy is held against the twin's copy times I0/I_u, which gives 0.52 % at 0 C and 0.73 % at 70 C at tt (`scaler_block`, tt).

## Scaler settling

The control step takes 9.8 us at tt and 12.1 us at ss 1.62 V 0 C (`ctrl_step`). The 1/16 copies of the diode currents that feed the scaler settle within 1 % 0.55 us (tt) and 0.65 us (ss 1.62 V 0 C) after the edge starts, so the scaler and its output mirror have about 0.35 us. With 51 nA in X at the floor at ss 1.62 V 0 C, that asks for a time constant near 60 ns, which any node charged by the signal current alone reaches only under about 0.1 pF. The attempts below were run with the `ctrl_step` and `scaler_block` decks on variant netlists.

**A follower on the X and W gates left the step at 8.8 us at tt.** An NMOS follower from the top of the level shift drove the X and W gates, biased by a short diode on the same gate at about 24 times X's current so that its pole tracks the branch. The gate node then settled in about 2 us, but the slow node is the scaled PMOS mirror: its two-unit diode carries Ib_s/16 (72 nA at the floor at tt) and holds the gates of 82 units of 10/1, about 3 pF, with a time constant near 1.4 us. Fix tried next: a smaller output mirror.

**Quarter-width output units brought the step to 3.0 us at tt.** Output units of 2.5/1, the X level shift and the W cascode at four units and one, and the loop devices at L = 0.35 um (scaler error 0.47 % at 0 C and 0.67 % at 70 C) still left the mirror node decaying with about 0.45 us at the floor. Fix tried next: a two-step mirror.

**A two-step output mirror brought the step to 1.45 us at tt and 1.22 us at ss 1.62 V 0 C.** W fed a two-unit diode whose eight-unit copy drove an NMOS fold, and the fold drew 8 I_W through a 16-unit diode on the output gates, with the level shifts and cascodes at one unit (four for Y and Z). The followed gate node then limits the step, decaying with about 0.3 us at the floor, because the follower passes only about 1/(n + 1) of the loop gain and the level-shift node above it still carries about 0.3 pF. The variant draws 34 uA more at vc = 1.4 V at tt and its scaler error rose to 1.11 % at 70 C. Not kept.

The attempts below were judged on two scratch decks as well as `ctrl_step`. The first sweeps vc at 0 and 70 C and holds the copy into the stage against its ideal, 64 I_X I_ref / I_u, with I_X read by an ammeter at the input of X, so it takes in the loop, the feeds and the output mirror. The clean design reads 2.01 to 2.55 % at 0 C and 1.53 to 3.32 % at 70 C at tt, a spread of 1.8 %. Until it was rebuilt, the `scaler_block` bench could not give this figure, because its twin ran the same scale factor as the stage under test once the level came from I_ref, so it printed the ratio I0/I_u as an error (21.5 % at 0 C, tt) and a bend of 0.04 %. The twin is gone and `scaler_block` now holds all four copies against 64 I_X I_ref / I_u, with I_X the drain current of X. It reads 2.60 % worst (spread 0.59 %) at 0 C and 3.50 % (spread 1.93 %) at 70 C at tt (`scaler_block`, tt).

**Loop devices at L = 0.15 um held the scaler error only to 4 to 11 %.** Keeping W/L and cutting L from 0.7 to 0.15 um took the X and W gate node from about 8 us to about 2 us, and `ctrl_step` at tt to 8.9 us, where the scaled mirror was left as the slow node. But the end-to-end error spread to 4.4 to 8.7 % at 0 C and 5.0 to 10.7 % at 70 C, because barrier lowering and the short device's subthreshold slope no longer cancel around the loop. At L = 0.35 um the spread is 2.30 to 3.06 % at 0 C and 1.77 to 3.73 % at 70 C, close to the clean design, but its gate node is only about four times faster.

**A two-step output mirror of small devices settled in 1.01 us at tt but bent the copy by 7 %.** W fed a two-unit PMOS diode whose four-unit copy drove a two-unit NMOS fold, and the fold's eight-unit copy drew 8 I_W from a 16-unit diode on the output gates, a diode share of 1/6, with the outputs at a quarter of their area. With 2/0.5, 1/0.5 and 5/0.5 devices on the L = 0.15 um loop, `ctrl_step` gave 1.01 us at tt, and 1.23 us with 2/1, 1/2 and 5/1. Each copy in the chain stands at another drain voltage than its diode, and in weak inversion at the floor that moves the ratio, so the mirror alone added 7.1 % at the floor and 0.0 to 0.2 % at the limit (0 C, tt). On the L = 0.35 um loop the step took 2.27 us. A mirror that is both fast and flat needs the copies' drain voltages matched at the floor, which the cascodes of this supply leave no room for at ss 1.62 V.

**The sink loop had 26 deg of phase margin at ss 1.62 V 0 C.** The loop was broken at the gate of xfs with a 1 GH inductor and driven through 1 F, at vc = 0.4, 0.8 and 1.2 V. With 1 pF alone on loop_force, crossover at 2 MHz lay on the second pole of the source node, and a step of 9 nA into loop_force (1 % of the Z feed) overshot by 83 % at ss 1.62 V 0 C, vc = 0.8 V. Fix: 2 pF with about 55 kohm in series, a zero near 1.4 MHz. The margin is then at least 80 deg at every corner (79.8 deg at ff 1.98 V 0 C, vc = 0.8 V), crossover stays at 1.0 to 2.7 MHz and the step overshoots by 8 %. 3 pF alone gave 60 deg with crossover at 0.85 MHz, and 1 pF with 100 kohm gave 50 deg.

**A standing current at the scaler's inputs brought the step only to 2.2 us at tt.** Each X was fed Is = I_ref/2 (two units off the I_ref/2 diode, about 15 times X's floor current at tt) on top of Ia/16, and a third branch of X, W, level shift, cascode and two-unit PMOS diode, fed Is alone on the shared source node, was copied one to one into an NMOS diode whose 16-unit sinks took 16 k Is from each stage copy (8 k Is from each test fold). `ctrl_step` at tt gave 2.54 us, 2.55 us with Is = I_ref and 2.09 us with Is = 2 I_ref, and 2.19 us with Is = I_ref/2 and the base resistor cut to l = 20 so that the base sits near 0.1 V again. The nodes are fast, but at the floor the copy is the difference of two currents 15 times larger, so the W gate-source voltage must settle within about 25 uV. The base node (the base resistor with every X and Y source on it) creeps for about 2 us after the edge and the source node follows it through the sink loop, leaving W's gate-source voltage 0.14 mV (6 % of the floor copy) from its final value 1 us after the edge. With 2 I_ref the standing sink's gate moved 0.3 mV under the drains of its 160 units and pulled the floor copy 1.5 % below its final value. The same variant (Is = I_ref/2, l = 20) reads 2.84 % worst with a spread of 3.08 % at 0 C and 5.19 % with 6.23 % at 70 C at tt (`scaler_block` with I_X less Is), draws 0.700 mA against 0.634 mA (`idd`, tt), and its copies read up to 10.7 uA with I_u and I_ref at zero, which was not traced. Its mismatch is worse still: the Is copies, W of the third branch against W, and the three mirrors of the subtraction each land 15 times larger at the floor, so a copy of σ 0.5 % becomes 7.5 % of Ib there. Not kept.

## Stage-2 HD3 under mismatch

**Re-centring the stage-2 share could not buy the mismatch margin.** A scratch copy of `hd3_mc` at ss 1.62 V 0 C shifted the threshold of one stage-2 or buffer device at a time by twice its mismatch sigma, found the 20 dB point again and took the third harmonic as a phasor against the fundamental. The nominal phasor is 0.0013 - 0.0066j of the fundamental, so its quadrature part (-43.6 dBc) is the floor and mismatch moves the in-phase part. Per sigma, the reference copy xmph moves it by 0.0010, its diode xmpr and each sense copy by 0.0009, each load by 0.0006 and the Ib input by 0.0005. All of them set the load current that the common-mode loop holds. The pair, the sources, the sinks, the trims and every buffer device move it by less than 0.0001, so the spread of vb and of the output common mode in the misses does not cause them. Stage 2's own devices add up to 0.0022 per sigma and the 30 samples spread by 0.0028, and the misses are the samples with the least load current (stage-2 common mode 0.497 V against 0.480 to 0.486 V). A larger share moves the null towards ss 1.62 V 0 C, and 15 or 16 of 16 reference fingers give -44.1 dBc there. But the null of ff 1.98 V 0 C lies on the other side (in-phase part -0.0062), and that corner falls from -43.9 to -42.3 and -40.8 dBc.

Fix: the set point and the swing are cut together. The reference pair is at L = 2 um (sigma 1.7 to 0.7 mV), and each sense copy is a whole load (4.8 to 3.4 mV) with a 2:1 fold into H, so the loop gain stays. The buffer's followers and their replica carry the body on the source, in isolated p-wells on deep n-well, which lifts the buffer gain from 0.84 to 0.98 (`model` bench, `buffer_gain`). Stage 2 then swings 102 mV peak instead of 122 mV for the same output, every stage-2 term falls with the square of that swing, and the quadrature floor drops to 0.0045. The share re-centres at 12 of 16 reference fingers (3/16 of Ib), between the nulls of ss 1.62 V 0 C and ff 1.98 V 0 C. `hd3_mc` at ss 1.62 V 0 C gives 30 of 30 samples extracted (worst -43.1 dBc, sigma 1.42 dB) and 30 of 30 with `vga_ctrl` as a schematic (worst -44.0 dBc, sigma 1.19 dB), against 28 of 30 (-38.5 dBc, 1.79 dB) and 28 of 30 (-39.2 dBc, 1.74 dB) before. The `hd3` row is -45.4 dBc worst (ff 1.98 V 0 C) instead of -43.4 dBc, and the bandwidth falls from 6.28 to 6.08 MHz at ss 1.62 V 70 C, mostly because the follower's output conductance loses gmb and the buffer's pole there moves from 45 to 37 MHz (`model` bench, `buffer_pole_mhz`).
