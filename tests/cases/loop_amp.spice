* two-stage amplifier in inverting feedback, for open_loop
.subckt amp vdd vss inp out
xr1 inp sum vss sky130_fd_pr__res_high_po_0p35 l=100
xr2 sum out vss sky130_fd_pr__res_high_po_0p35 l=100
xn1 mirror sum tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58   ; inverting input
xn2 first ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw sum vss 5f
.ends amp

.subckt other a b
r1 a b 1k
.ends other
