.subckt vga_test vdd vss t_short t_ia t_ib t_i0 t_cm1 t_cm2 trst_n g1p g1n vicm1 ia ib i0 cm1 cm2 atest

* ENABLE BUFFERS
xis1 short_b t_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 short_b t_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xis2 en_short short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 en_short short_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xia1 ia_b t_ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xja1 ia_b t_ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xia2 en_ia ia_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xja2 en_ia ia_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xib1 ib_b t_ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjb1 ib_b t_ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2 en_ib ib_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjb2 en_ib ib_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xi01 i0_b t_i0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj01 i0_b t_i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi02 en_i0 i0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj02 en_i0 i0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xic11 cm1_b t_cm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjc11 cm1_b t_cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic12 en_cm1 cm1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjc12 en_cm1 cm1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xic21 cm2_b t_cm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjc21 cm2_b t_cm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xic22 en_cm2 cm2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjc22 en_cm2 cm2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT SHORT
* Body tied to source stands for an isolated p-well, which keeps the threshold low at 0.8 V.
xsp g1p en_short vicm1 vicm1 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; off capacitance near 7 fF on the stage-1 gates
xsn g1n en_short vicm1 vicm1 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CURRENT ROUTES
* Each route is a transmission gate. With atest held at 0.4 V the NMOS half carries the current,
* and the PMOS half, on the complementary enable, carries the upper part of the pin's range.
xsia atest en_ia ia vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; under 100 mV at 25 uA, ss 1.62 V 0 C
xqia atest ia_b ia vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsib atest en_ib ib vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqib atest ib_b ib vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi0 atest en_i0 i0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqi0 atest i0_b i0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMMON-MODE ROUTES
xsc1 atest en_cm1 cm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; meter load only, still conducts at 0.7 V
xqc1 atest cm1_b cm1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc2 atest en_cm2 cm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqc2 atest cm2_b cm2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET PULL-DOWN
* Sixteen long devices in series hold the pull-down near 300 nA at 1.98 V. Their channels draw charge
* from trst_n as vdd rises, so the MIM capacitor holds the pin low during power-up. L stays at 19 um
* because 20 um devices stopped the slow-corner operating point from converging.
xpd1 trst_n vdd stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 stack1 vdd stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 stack2 vdd stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 stack3 vdd stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd5 stack4 vdd stack5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd6 stack5 vdd stack6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd7 stack6 vdd stack7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd8 stack7 vdd stack8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd9 stack8 vdd stack9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd10 stack9 vdd stack10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd11 stack10 vdd stack11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd12 stack11 vdd stack12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd13 stack12 vdd stack13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd14 stack13 vdd stack14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd15 stack14 vdd stack15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd16 stack15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcr trst_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; about 1 pF

* WIRE LOADS
cw1 atest vss 50f   ; wire load estimate
cw2 g1p vss 5f      ; wire load estimate
cw3 g1n vss 5f      ; wire load estimate
.ends
