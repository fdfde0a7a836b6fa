Beta multiplier start-up after fast and slow supply ramps

* SUPPLIES
vfast vdd_fast 0 pwl 0 0 1u {vdd}
vslow vdd_slow 0 pwl 0 0 100u {vdd}

* FAST RAMP
xfast vdd_fast 0 f_ctrl f_buf f_test vga_bias
vf_test f_test 0 0.4
vf_amm f_ctrl f_ctrld 0
xf_ctrl f_ctrld f_ctrld 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf_buf f_buf f_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SLOW RAMP
xslow vdd_slow 0 s_ctrl s_buf s_test vga_bias
vs_test s_test 0 0.4
vs_amm s_ctrl s_ctrld 0
xs_ctrl s_ctrld s_ctrld 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_buf s_buf s_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* Use Gear integration, because the trapezoidal rule leaves an offset of several percent on the
* ammeter currents while the other ramp is still moving.
option method=gear
save i(vf_amm) i(vs_amm) i(vfast)
tran 20n 120u 0 50n uic

* ONE COPY 20 US AFTER EACH RAMP
meas tran i0_fast find i(vf_amm) at=21u
meas tran i0_slow find i(vs_amm) at=120u
meas tran idd_fast find i(vfast) at=21u
let fast_ua = i0_fast * 1e6
let slow_ua = i0_slow * 1e6
echo "i0_ua = $&fast_ua"
echo "i0_ua = $&slow_ua"

* BIAS CURRENT BEYOND THE COPIES
let core_ua = (-idd_fast - 2 * i0_fast) * 1e6
echo "bias_core_ua = $&core_ua"
.endc
.end
