* vga_ctrl block: square-law currents against vc

vsup vdd 0 {vdd}
vc vc 0 0.7
xdut vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* BIAS
* The bias cell has its own supply source, so that the control stage current is read alone.
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 i0_feed bias_buf bias_test vga_bias
vi0 i0_feed i0 0
xbbuf bias_buf bias_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vbtest bias_test 0 0.4

* STAGE INPUT DIODES
* Each is a stage input diode as drawn (four 2/2 fingers), so the mirror drains sit where the stages hold them.
va1 ia1 da1 0
vb1 ib1 db1 0
va2 ia2 da2 0
vb2 ib2 db2 0
xda1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xda2 da2 da2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb2 db2 db2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* TEST PIN
vta ia_test 0 0.4
vtb ib_test 0 0.4

.control
set num_threads=1

* SWEEP
* The block is read through node voltages and source currents alone, so that the same deck
* runs on the extracted cell, whose devices are renumbered.
op
let vdd_v = v(vdd)
dc vc 0 $&vdd_v 10m
let ia = i(va1)
let ib = i(vb1)
let ia0 = ia[0]
let ib0 = ib[length(ib) - 1]
let balance = ia - ib
meas dc vc_centre when balance=0
meas dc ia_mid find i(va1) at=$&vc_centre
meas dc ib_mid find i(vb1) at=$&vc_centre
meas dc vmid_v find v(xdut.vmid) at=$&vc_centre
meas dc gate_mid find v(xdut.gate_a) at=$&vc_centre
let k_a = ia_mid / ia0 - 1
let k_b = ib_mid / ib0 - 1
let k_eff = (k_a + k_b) / 2

* X = +-1 FROM THE CURRENTS
let ia_top = ia0 * (1 + 4 * k_a)
let ib_top = ib0 * (1 + 4 * k_b)
meas dc vc_top when i(va1)=$&ia_top rise=1
meas dc vc_bottom when i(vb1)=$&ib_top fall=1
meas dc gate_top find v(xdut.gate_a) at=$&vc_top
let vc_per_x_v = (vc_top - vc_bottom) / 2
let u_v = gate_top - gate_mid
let scale = u_v / vc_per_x_v

* LAW ERROR INSIDE X = +-1
let x = (v(vc) - vc_centre) / vc_per_x_v
let ideal = (1 + k_eff * (1 + x)^2) / (1 + k_eff * (1 - x)^2)
let err = abs(20 * log10((ia / ib) / ideal))
let inside = (x ge -1) and (x le 1)
let law_err_db = vecmax(err * inside)

* BOUNDS AND MONOTONIC LAW
* A slope of -10 nA/V or worse anywhere on the sweep counts as a fold in the law.
let ia_max_ua = vecmax(ia) * 1e6
let ib_max_ua = vecmax(ib) * 1e6
let law_monotonic = (vecmin(deriv(ia)) gt -1e-8) and (vecmax(deriv(ib)) lt 1e-8)

echo "vmid_v = $&vmid_v"
echo "vc_centre_v = $&vc_centre"
echo "vc_per_x_v = $&vc_per_x_v"
echo "u_v = $&u_v"
echo "scale = $&scale"
echo "k_eff = $&k_eff"
echo "law_err_db = $&law_err_db"
echo "ia_max_ua = $&ia_max_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "law_monotonic = $&law_monotonic"

* HEADROOM AT X = 1
* Saturation margins are taken against the overdrive, with the threshold read from the replica
* as Vmid - u. Overdrive is above vdsat, so the margins err low.
let vth_v = vmid_v - u_v
alter vc dc = $&vc_top
op
let m1_sat_margin_mv = (v(xdut.diode_a) - v(xdut.gate_a) + dc1.vth_v) * 1000
echo "m1_sat_margin_mv = $&m1_sat_margin_mv"

* AMPLIFIER TAIL OVER THE CONTROL RANGE
set tail_margin = 1
foreach level 0.3 $&dc1.vc_centre 1.4
  alter vc dc = $level
  op
  let margin = v(xdut.tail) - v(i0) + dc1.vth_v
  if margin < $tail_margin
    set tail_margin = "$&margin"
  end
end
let tail_margin_mv = $tail_margin * 1000
echo "tail_margin_mv = $&tail_margin_mv"

* SUPPLY AT VMID
alter vc dc = $&dc1.vc_centre
op
let ictrl_ua = (-i(vsup) - i(va1) - i(vb1) - i(va2) - i(vb2)) * 1e6
let i0_ua = i(vi0) * 1e6
let ia_test_ratio = -i(vta) / (2 * i(va1))
let ib_test_ratio = -i(vtb) / (2 * i(vb1))
echo "ictrl_ua = $&ictrl_ua"
echo "i0_ua = $&i0_ua"
echo "ia_test_ratio = $&ia_test_ratio"
echo "ib_test_ratio = $&ib_test_ratio"
.endc
.end
