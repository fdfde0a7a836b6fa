* CONTROL STAGE WITH ITS BIAS AND LOADS
vsup vdd 0 {vdd}
vc vc 0 0.8
xdut vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* BIAS
* The bias cell feeds the control stage through an ammeter, so I0 is read at its port.
xbias vdd 0 i0_feed i0_buf i0_test vga_bias
vi0 i0_feed i0 0
xbuf_in i0_buf i0_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; buffer's I0 input diode
vi0_test i0_test 0 0.4

* STAGE INPUT DIODES
* Each copy feeds the input diode of a stage as drawn, through an ammeter.
va1 ia1 da1 0
vb1 ib1 db1 0
va2 ia2 da2 0
vb2 ib2 db2 0
xda1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xda2 da2 da2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb2 db2 db2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* TEST PINS
vta ia_test 0 0.4
vtb ib_test 0 0.4
