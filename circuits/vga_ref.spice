.subckt vga_ref vdd vss iu iref

* PNP PAIR
* One unit and eight units, each its own instance so that the 3 x 3 array can be drawn with the
* single unit in the middle.
xq1 vss vss emitter_one sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT CORE
* I_PTAT = dVBE / R1 in both branches, held by the first amplifier.
xpp1 emitter_one gate_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; four units of I_PTAT/4
xpp2 ptat_top gate_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; four units of I_PTAT/4
xr1 ptat_top emitter_eight vss sky130_fd_pr__res_high_po_0p35 l=50   ; R1, one unit bar

* CTAT BRANCH
* The second amplifier holds the top of R2 at VBE of the single unit, so I_CTAT = VBE / R2.
xpc ctat_top gate_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9   ; nine units of I_CTAT/9, near 0.5 uA each
xr2a ctat_top ctat_1 vss sky130_fd_pr__res_high_po_0p35 l=50   ; R2, three unit bars in series
xr2b ctat_1 ctat_2 vss sky130_fd_pr__res_high_po_0p35 l=50
xr2c ctat_2 vss vss sky130_fd_pr__res_high_po_0p35 l=50

* AMPLIFIER BIAS
xpb bias_n gate_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2   ; I_PTAT/2
xnb bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; four units of I_PTAT/8

* PTAT AMPLIFIER
* Out = gate_ptat rises with ptat_top - emitter_one, which lowers the core current.
xnt1 tail_ptat bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4   ; I_PTAT/2
xni1p mirror_ptat ptat_top tail_ptat vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; weak inversion, large for offset
xni1n gate_ptat emitter_one tail_ptat vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpl1d mirror_ptat mirror_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; same density as the core units
xpl1o gate_ptat mirror_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp1 gate_ptat vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20   ; 0.8 pF, dominant pole

* CTAT AMPLIFIER
* Low tail current, because R2 gives this loop a gain near 20 from gate to input.
xnt2 tail_ctat bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; I_PTAT/8
xni2p mirror_ctat ctat_top tail_ctat vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xni2n gate_ctat emitter_one tail_ctat vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpl2d mirror_ctat mirror_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2o gate_ctat mirror_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 gate_ctat vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; 3.2 pF, dominant pole (1.8 pF left 46 deg at tt)

* START-UP
* The pull-up is two long PMOS in series, so it draws well under 1 uA once the core runs.
xms3a start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3b start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 start bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; outruns the pull-up once the core runs
xms1 gate_ptat start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; weak, so the core starts without a large overshoot (135 uA peak at l = 4, ff 0 C)

* CTAT CATCH
* Conducts only while R2 sits a threshold below VBE, so the CTAT gate is pulled down at once
* instead of slewing on the amplifier's small tail; off in operation.
xmc gate_ctat emitter_one ctat_top vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LAW CURRENT
* Nineteen CTAT units less ten PTAT sinks of I_PTAT/8, I_u = I_TI - m I_PTAT, so I_u falls about
* 26 % from 0 to 70 C. With a control stage that scales the stage currents by I_ref / I_u this holds
* the gain at fixed vc within 0.3 dB over 0 to 70 C. The law's fitted u then falls about 12 %,
* because the law's shape and the stages' inversion levels move with temperature as well as K1.
xpuc iu gate_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=19 mult=19
xnsub iu bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10   ; copies of the I_PTAT/8 units of xnb

* REFERENCE CURRENT
* Two CTAT and three PTAT units, so I_ref follows a res_high_po bar of the kit.
xprc iref gate_ctat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xprp iref gate_ptat vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* DUMMIES
* The array's outer ring of PNP cells with their emitters on their bases, and the end units of
* the transistor rows.
xqd vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40 m=16 mult=16
xnd vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9
xpd vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
.ends
