control law at 0 and 70 C: Ia/8 and Ib/8 copies of vga_ctrl against vc, fed by vga_ref

vsup vdd 0 {vdd}
vc vc 0 0.8
xdut vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* LAW CURRENT
* One reference cell drives the control stage's I0 input through an ammeter, so the law runs on
* I_u at today's level and density.
xref vdd 0 iu_feed iref vga_ref
viu iu_feed i0 0
xref_load iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* STAGE INPUT DIODES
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* COLD
option temp=0
op
let iu_0c_ua = i(viu) * 1e6
echo "iu_0c_ua = $&iu_0c_ua"
destroy all
dc vc 0.2 1.6 20m
let vc = v(vc)
let ia = i(va1)
let ib = i(vb1)
wrdata law_0c.txt vc ia ib
destroy all

* HOT
option temp=70
op
let iu_70c_ua = i(viu) * 1e6
echo "iu_70c_ua = $&iu_70c_ua"
destroy all
dc vc 0.2 1.6 20m
let vc = v(vc)
let ia = i(va1)
let ib = i(vb1)
wrdata law_70c.txt vc ia ib
.endc
.end
