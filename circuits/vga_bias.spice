.subckt vga_bias vdd vss i0_ctrl i0_buf i0_test

* BETA MULTIPLIER
xmn1 n_gate n_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit, moderate inversion at I0
xmn2a p_gate n_gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; four units, ratio 4
xmn2b p_gate n_gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c p_gate n_gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d p_gate n_gate degen vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 degen vss vss sky130_fd_pr__res_high_po_0p69 l=19.8   ; about 10 kohm, sets I0 = 8 uA at tt
xmp1 n_gate p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; wide for low Vsg at ss 1.62 V 0 C
xmp2 p_gate p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* The pull-up is two long PMOS in series, so it draws well under 1 uA once the loop runs.
xms3a start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3b start vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 start n_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; outruns the pull-up once n_gate is up
xms1 p_gate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pulls p_gate down while start is high

* I0 COPIES
xmp3 i0_ctrl p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp6 i0_buf p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3 i0_test n_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
cw1 i0_ctrl vss 20f   ; wire load estimate
cw4 i0_buf vss 20f    ; wire load estimate
cw5 i0_test vss 20f   ; wire load estimate
.ends
