.subckt vga_ctrl vdd vss vc i0 ia1 ib1 ia2 ib2 ia_test ib_test

* Ratioed devices are repeated units of one size, given as m= with the same mult= so the kit scales
* their mismatch by area. Units of different widths do not ratio in this kit (narrow-width shift).

* I0 INPUT AND COPIES
xni0 i0 i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8   ; 1 uA per unit at I0, W = 4 um for a low Vdsat in every copy
xnca diode_a i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; I0c = I0/8
xncb diode_b i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; I0c = I0/8
xnrf bias_p i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; I0c for the replica feed
xnla limit_a i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3   ; trips at a diode current of 24 I0c
xnlb limit_b i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3   ; trips at a diode current of 24 I0c
xntl tail i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; I0/2 tail
xnsk vc_inv i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8   ; I0, above the feedback current at vc = vdd

* VMID REPLICA
xprb bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2   ; two units
xprf vmid bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6   ; six units, k = 3
xmr vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; copy of M1 at k I0c

* CONTROL PAIR
xm1 diode_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; long for square law and matching, W for u near 0.18 V
xm2 diode_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; same as M1

* IA MIRROR
xpda diode_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; low Vsg leaves M1 headroom at x = 1
xpa1 ia1 diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; Ia/8
xpa2 ia2 diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; Ia/8
xpta fold_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8   ; half, to the test fold
xpla limit_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; 1/8, to the limit comparison

* IB MIRROR
xpdb diode_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; same as the Ia diode
xpb1 ib1 diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; Ib/8
xpb2 ib2 diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   ; Ib/8
xptb fold_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8   ; half, to the test fold
xplb limit_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   ; 1/8, to the limit comparison

* TEST FOLDS
* An unselected test sink has no path at its drain and draws nothing.
xnfa fold_a fold_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; fold diode
xnta ia_test fold_a vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4   ; Ia/4, saturated at 0.2 V up to the limit
xnfb fold_b fold_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; fold diode
xntb ib_test fold_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4   ; Ib/4, saturated at 0.2 V up to the limit

* CONTROL SCALING
* vc reaches the pair through a resistor string: 1.78 units to the tap, one unit on to the summing
* node, which the amplifier holds at Vmid, and one unit back to vc_inv. So tap - Vmid = 0.36 (vc - Vc0)
* and vc_inv - Vmid = -(tap - Vmid) exactly, whatever the current pulled at the tap. The sink at the
* tap sets Vc0 = Vmid + 2 R Ish, which centres the law in the control range. Each gate hangs on
* its node through its own resistor, so a clamp moves its gate without reaching the amplifier.
xrs1 vc scale vss sky130_fd_pr__res_high_po_0p35 l=200   ; unit, about 225 kohm
xrs2 scale tap vss sky130_fd_pr__res_high_po_0p35 l=156   ; short, so the scale is 0.36
xrs3 tap sum vss sky130_fd_pr__res_high_po_0p35 l=200   ; unit
xrs4 sum vc_inv vss sky130_fd_pr__res_high_po_0p35 l=200   ; unit, feedback
xcf sum vc_inv sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; 0.4 pF lead, cancels the pole of the input pair's gate on the summing node
xrga tap gate_a vss sky130_fd_pr__res_high_po_0p35 l=100   ; clamp feed, no current unless the clamp acts
xrgb vc_inv gate_b vss sky130_fd_pr__res_high_po_0p35 l=100   ; clamp feed, no current unless the clamp acts
xns1 tap i0 shift_1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; five stacked units, Ish near I0/48, so Vc0 sits about 60 mV above Vmid
xns2 shift_1 i0 shift_2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 shift_2 i0 shift_3 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 shift_3 i0 shift_4 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns5 shift_4 i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BRANCH LIMITS
* When the 1/8 copy of a mirror diode current exceeds its reference sink, the limit node rises and
* its clamp pulls that gate down. Beyond x = 1 the other device is below threshold, so its branch
* stays low. The trip sits above the branch current at vc = 1.4 V at every corner (17.4 I0c at ss
* 1.62 V 0 C), because a limit that acts takes about 10 us to settle: its node rests near ground and
* only the small excess of the copy charges the 4 pF up to the clamp's threshold.
xnka gate_a limit_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; clamp
xnkb gate_b limit_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; clamp
xcka limit_a vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   ; 4 pF, limit node dominant
xckb limit_b vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45   ; 4 pF, limit node dominant

* INVERTING AMPLIFIER
* The device on the summing node drains into the mirror diode, which makes it the inverting input.
xnin mirror sum tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=41.28 ps=51.6   ; weak inversion, so the tail keeps its drain margin at Vmid
xnip first vmid tail vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=41.28 ps=51.6   ; same as the inverting input
xpld mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; load unit
xplo first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; load unit
xpout vc_inv first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; four load units, I0 at balance
xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=20   ; 20 kohm nulling resistor
xcm comp vc_inv sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, crossover 4 to 7 MHz with the lead capacitor
.ends
