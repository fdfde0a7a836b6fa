vga_ref start-up after fast and slow supply ramps

* SUPPLIES
vfast vdd_fast 0 pwl 0 0 1u {vdd}
vslow vdd_slow 0 pwl 0 0 100u {vdd}

* FAST RAMP
xfast vdd_fast 0 f_iu f_iref vga_ref
vf_amm f_iu f_iu_load 0
xf_iu f_iu_load f_iu_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xf_iref f_iref f_iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* SLOW RAMP
xslow vdd_slow 0 s_iu s_iref vga_ref
vs_amm s_iu s_iu_load 0
xs_iu s_iu_load s_iu_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xs_iref s_iref s_iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

.control
set num_threads=1

* Use Gear integration, because the trapezoidal rule leaves an offset of several percent on the
* ammeter currents while the other ramp is still moving.
option method=gear
save i(vf_amm) i(vs_amm) i(vfast) i(vslow) v(vdd_fast)
tran 20n 300u 0 50n uic

* INSTANTS
* Each ramp reaches 1.62 V at its own share of the ramp time; the final value is taken at 300 us.
let vdd_v = v(vdd_fast)[length(v(vdd_fast)) - 1]
let fast_at = 1u * 1.62 / vdd_v + 20u
let slow_at = 100u * 1.62 / vdd_v + 20u

* LAW CURRENT 20 US AFTER 1.62 V
meas tran iu_fast find i(vf_amm) at=$&fast_at
meas tran iu_slow find i(vs_amm) at=$&slow_at
meas tran iu_fast_end find i(vf_amm) at=300u
meas tran iu_slow_end find i(vs_amm) at=300u
let iu_final_ua = iu_fast_end * 1e6
let iu_fast_err_pct = (iu_fast / iu_fast_end - 1) * 100
let iu_slow_err_pct = (iu_slow / iu_slow_end - 1) * 100
echo "iu_final_ua = $&iu_final_ua"
echo "iu_fast_err_pct = $&iu_fast_err_pct"
echo "iu_slow_err_pct = $&iu_slow_err_pct"

* SETTLING
* Time after vdd reaches 1.62 V from which I_u stays within 5 % of its final value.
let reach_fast = fast_at - 20u
let reach_slow = slow_at - 20u
let out_fast = abs(i(vf_amm) / iu_fast_end - 1) gt 0.05
let out_slow = abs(i(vs_amm) / iu_slow_end - 1) gt 0.05
let iu_fast_settle_us = (vecmax(time * out_fast) - reach_fast) * 1e6
let iu_slow_settle_us = (vecmax(time * out_slow) - reach_slow) * 1e6
echo "iu_fast_settle_us = $&iu_fast_settle_us"
echo "iu_slow_settle_us = $&iu_slow_settle_us"

* LARGEST SUPPLY CURRENT
* The cell's own supply current, its output currents included, over the whole record.
let idd_fast = -i(vfast)
let idd_slow = -i(vslow)
let idd_fast_max_ua = vecmax(idd_fast) * 1e6
let idd_slow_max_ua = vecmax(idd_slow) * 1e6
let idd_final_ua = idd_slow[length(idd_slow) - 1] * 1e6
echo "idd_fast_max_ua = $&idd_fast_max_ua"
echo "idd_slow_max_ua = $&idd_slow_max_ua"
echo "idd_final_ua = $&idd_final_ua"
.endc
.end
