control step: settling of the Ia and Ib copies of vga_ctrl after vc steps, fed by vga_bias

vsup vdd 0 {vdd}
xdut vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* CONTROL STEP
* vc rises from 0.3 to 1.4 V at 1 us and falls back at 31 us, with 100 ns edges, through 1 kohm.
vstep vc_drive 0 pwl(0 0.3 1u 0.3 1.1u 1.4 31u 1.4 31.1u 0.3)
rvc vc_drive vc 1k

* BIAS
xbias vdd 0 i0_feed i0_buf i0_test vga_bias
vi0 i0_feed i0 0
xbuf_in i0_buf i0_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; buffer's I0 input diode
vi0_test i0_test 0 0.4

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
save i(va1) i(va2) i(vb1) i(vb2) v(vc)
+ v(xdut.gate_a) v(xdut.gate_b) v(xdut.limit_a) v(xdut.limit_b) v(xdut.diode_a) v(xdut.diode_b)
+ v(xdut.vc_inv) v(xdut.first) v(xdut.sum) v(xdut.tap) v(xdut.vmid) v(xdut.bias_p) v(xdut.tail)

* The 30 us after each edge hold the slow tail of the rising step at ss 1.62 V 0 C, which lasted
* about 11 us, with room to spare.
tran 5n 61u 0 5n
let edge_up = 1e-6
let edge_down = 31e-6
let end_up = 31e-6
let last_up = floor(length(time) * mean(time lt end_up) + 0.5) - 1

* SETTLING
* Each copy's final value is its value at the end of its window. The settling time is the last
* time, counted from the start of the edge, at which the copy is more than 1 % off that value.
let up = (time ge edge_up) and (time lt end_up)
let down = time ge edge_down
let ia_settle_up_us = 0
let ia_settle_down_us = 0
let ib_settle_up_us = 0
let ib_settle_down_us = 0
foreach copy va1 va2
  let current = i($copy)
  let final_up = current[$&last_up]
  let final_down = current[length(time) - 1]
  let off_up = up * (abs(current - final_up) gt 0.01 * abs(final_up))
  let off_down = down * (abs(current - final_down) gt 0.01 * abs(final_down))
  let ia_settle_up_us = max(ia_settle_up_us, (vecmax(time * off_up) - edge_up) * 1e6)
  let ia_settle_down_us = max(ia_settle_down_us, (vecmax(time * off_down) - edge_down) * 1e6)
end
foreach copy vb1 vb2
  let current = i($copy)
  let final_up = current[$&last_up]
  let final_down = current[length(time) - 1]
  let off_up = up * (abs(current - final_up) gt 0.01 * abs(final_up))
  let off_down = down * (abs(current - final_down) gt 0.01 * abs(final_down))
  let ib_settle_up_us = max(ib_settle_up_us, (vecmax(time * off_up) - edge_up) * 1e6)
  let ib_settle_down_us = max(ib_settle_down_us, (vecmax(time * off_down) - edge_down) * 1e6)
end
echo "ia_settle_up_us = $&ia_settle_up_us"
echo "ia_settle_down_us = $&ia_settle_down_us"
echo "ib_settle_up_us = $&ib_settle_up_us"
echo "ib_settle_down_us = $&ib_settle_down_us"
let settle_us = max(max(ia_settle_up_us, ia_settle_down_us), max(ib_settle_up_us, ib_settle_down_us))
echo "settle_us = $&settle_us"

* RECORD
* The copies and the stage's inner nodes, for reading the cause of a slow settling.
set wr_singlescale
set wr_vecnames
wrdata ctrl_step.txt v(vc) i(va1) i(vb1) v(xdut.gate_a) v(xdut.gate_b) v(xdut.limit_a) v(xdut.limit_b)
+ v(xdut.diode_a) v(xdut.diode_b) v(xdut.vc_inv) v(xdut.first) v(xdut.sum) v(xdut.tap) v(xdut.vmid)
+ v(xdut.bias_p) v(xdut.tail)
.endc
.end
