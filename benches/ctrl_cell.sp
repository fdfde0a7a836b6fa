* vga_ctrl cell: current ratio across the control range

vsup vdd 0 {vdd}
vc vc 0 0.3
xdut vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* I0 FEED
iref pref 0 8u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi0 i0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

dc vc 0.3 1.4 10m
let ratio = i(va1) / i(vb1)
let last = length(ratio) - 1
let ratio_low_db = 20 * log10(ratio[0])
let ratio_high_db = 20 * log10(ratio[last])
let law_span_db = ratio_high_db - ratio_low_db
echo "ratio_low_db = $&ratio_low_db"
echo "ratio_high_db = $&ratio_high_db"
echo "law_span_db = $&law_span_db"
.endc
.end
