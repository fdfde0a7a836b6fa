Test routes, input short and reset pull-down

.param ia_set=22u ib_set=2u i0_set=8u cm1_set=0.7 cm2_set=0.3 vicm_set=0.8
.csparam supply={vdd} ia_set={ia_set} ib_set={ib_set} i0_set={i0_set} cm1_set={cm1_set} cm2_set={cm2_set}

* SUPPLY, RAMPED SO THE POWER-UP CASE SHARES THE RUN
vsup vdd 0 pwl 0 0 1u {vdd}

* CURRENT ROUTES
* Each copy is a sink that holds its current down to about 0.15 V and fades to zero at 0 V, like a saturated NMOS drain.
xia vdd 0 0 vdd 0 0 0 0 rst_a a_g1p a_g1n a_vicm a_ia a_ib a_i0 a_cm1 a_cm2 a_test vga_test
ra_cp a_g1p a_vicm 2.4meg   ; input coupling resistors
ra_cn a_g1n a_vicm 2.4meg
vatest_a a_test 0 0.4
ba_ia a_ia 0 i = {ia_set} * tanh(min(max(v(a_ia), -0.5), 0.5) / 0.05)
ba_ib a_ib 0 i = {ib_set} * tanh(min(max(v(a_ib), -0.5), 0.5) / 0.05)
ba_i0 a_i0 0 i = {i0_set} * tanh(min(max(v(a_i0), -0.5), 0.5) / 0.05)
va_cm1 a_cm1 0 {cm1_set}
va_cm2 a_cm2 0 {cm2_set}
va_vicm a_vicm 0 {vicm_set}
ra_rst rst_a 0 1meg

xib vdd 0 0 0 vdd 0 0 0 rst_b b_g1p b_g1n b_vicm b_ia b_ib b_i0 b_cm1 b_cm2 b_test vga_test
rb_cp b_g1p b_vicm 2.4meg   ; input coupling resistors
rb_cn b_g1n b_vicm 2.4meg
vatest_b b_test 0 0.4
bb_ia b_ia 0 i = {ia_set} * tanh(min(max(v(b_ia), -0.5), 0.5) / 0.05)
bb_ib b_ib 0 i = {ib_set} * tanh(min(max(v(b_ib), -0.5), 0.5) / 0.05)
bb_i0 b_i0 0 i = {i0_set} * tanh(min(max(v(b_i0), -0.5), 0.5) / 0.05)
vb_cm1 b_cm1 0 {cm1_set}
vb_cm2 b_cm2 0 {cm2_set}
vb_vicm b_vicm 0 {vicm_set}
rb_rst rst_b 0 1meg

xi0 vdd 0 0 0 0 vdd 0 0 rst_c c_g1p c_g1n c_vicm c_ia c_ib c_i0 c_cm1 c_cm2 c_test vga_test
rc_cp c_g1p c_vicm 2.4meg   ; input coupling resistors
rc_cn c_g1n c_vicm 2.4meg
vatest_c c_test 0 0.4
bc_ia c_ia 0 i = {ia_set} * tanh(min(max(v(c_ia), -0.5), 0.5) / 0.05)
bc_ib c_ib 0 i = {ib_set} * tanh(min(max(v(c_ib), -0.5), 0.5) / 0.05)
bc_i0 c_i0 0 i = {i0_set} * tanh(min(max(v(c_i0), -0.5), 0.5) / 0.05)
vc_cm1 c_cm1 0 {cm1_set}
vc_cm2 c_cm2 0 {cm2_set}
vc_vicm c_vicm 0 {vicm_set}
rc_rst rst_c 0 1meg

* COMMON-MODE ROUTES INTO A 10 MOHM METER
xcm1 vdd 0 0 0 0 0 vdd 0 rst_d d_g1p d_g1n d_vicm d_ia d_ib d_i0 d_cm1 d_cm2 d_test vga_test
rd_cp d_g1p d_vicm 2.4meg   ; input coupling resistors
rd_cn d_g1n d_vicm 2.4meg
rd_meter d_test 0 10meg
bd_ia d_ia 0 i = {ia_set} * tanh(min(max(v(d_ia), -0.5), 0.5) / 0.05)
bd_ib d_ib 0 i = {ib_set} * tanh(min(max(v(d_ib), -0.5), 0.5) / 0.05)
bd_i0 d_i0 0 i = {i0_set} * tanh(min(max(v(d_i0), -0.5), 0.5) / 0.05)
vd_cm1 d_cm1 0 {cm1_set}
vd_cm2 d_cm2 0 {cm2_set}
vd_vicm d_vicm 0 {vicm_set}
rd_rst rst_d 0 1meg

xcm2 vdd 0 0 0 0 0 0 vdd rst_e e_g1p e_g1n e_vicm e_ia e_ib e_i0 e_cm1 e_cm2 e_test vga_test
re_cp e_g1p e_vicm 2.4meg   ; input coupling resistors
re_cn e_g1n e_vicm 2.4meg
re_meter e_test 0 10meg
be_ia e_ia 0 i = {ia_set} * tanh(min(max(v(e_ia), -0.5), 0.5) / 0.05)
be_ib e_ib 0 i = {ib_set} * tanh(min(max(v(e_ib), -0.5), 0.5) / 0.05)
be_i0 e_i0 0 i = {i0_set} * tanh(min(max(v(e_i0), -0.5), 0.5) / 0.05)
ve_cm1 e_cm1 0 {cm1_set}
ve_cm2 e_cm2 0 {cm2_set}
ve_vicm e_vicm 0 {vicm_set}
re_rst rst_e 0 1meg

* INPUT SHORT, 1 UA FORCED INTO EACH GATE NODE
xshort vdd 0 vdd 0 0 0 0 0 rst_f f_g1p f_g1n f_vicm f_ia f_ib f_i0 f_cm1 f_cm2 f_test vga_test
rf_cp f_g1p f_vicm 2.4meg   ; input coupling resistors
rf_cn f_g1n f_vicm 2.4meg
if_p 0 f_g1p 1u
if_n 0 f_g1n 1u
vf_vicm f_vicm 0 {vicm_set}
rf_test f_test 0 10meg
rf_ia f_ia 0 10meg
rf_ib f_ib 0 10meg
rf_i0 f_i0 0 10meg
rf_cm1 f_cm1 0 10meg
rf_cm2 f_cm2 0 10meg
rf_rst rst_f 0 1meg

* IDLE BLOCK, RESET PIN UNDRIVEN AGAINST 1 NA OF PIN LEAKAGE, CONTROLLER INPUT AS LOAD
* The Ia route is enabled at 22 us with a 2 ns edge to time the switch gate.
xidle vdd 0 0 g_tia 0 0 0 0 g_rst g_g1p g_g1n g_vicm g_ia g_ib g_i0 g_cm1 g_cm2 g_test vga_test
rg_cn g_g1n g_vicm 2.4meg   ; input coupling resistor
ig_leak vdd g_rst 1n
vg_tia g_tia 0 pwl 0 0 22u 0 22.002u {vdd}
vg_g1p g_g1p 0 pwl 0 {vicm_set} 25u {vicm_set} 25.1u {vicm_set + 0.1}
cg_rst g_rst 0 100f   ; wire to the controller
vg_vicm g_vicm 0 {vicm_set}
vg_test g_test 0 0.4
bg_ia g_ia 0 i = {ia_set} * tanh(min(max(v(g_ia), -0.5), 0.5) / 0.05)
bg_ib g_ib 0 i = {ib_set} * tanh(min(max(v(g_ib), -0.5), 0.5) / 0.05)
bg_i0 g_i0 0 i = {i0_set} * tanh(min(max(v(g_i0), -0.5), 0.5) / 0.05)
vg_cm1 g_cm1 0 {cm1_set}
vg_cm2 g_cm2 0 {cm2_set}
xg_in_n g_rst_b g_rst 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xg_in_p g_rst_b g_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET PIN DRIVEN HIGH
xhigh vdd 0 0 0 0 0 0 0 h_rst h_g1p h_g1n h_vicm h_ia h_ib h_i0 h_cm1 h_cm2 h_test vga_test
rh_cp h_g1p h_vicm 2.4meg   ; input coupling resistors
rh_cn h_g1n h_vicm 2.4meg
rh_vicm h_vicm 0 10meg
vh_rst h_rst 0 {vdd}
rh_ia h_ia 0 10meg
rh_ib h_ib 0 10meg
rh_i0 h_i0 0 10meg
rh_cm1 h_cm1 0 10meg
rh_cm2 h_cm2 0 10meg
rh_test h_test 0 10meg

.control
set num_threads=1

* Transient from zero, because the operating point of the cold slow corner does not converge with nine blocks.
tran 2n 26u 0 10n uic

* ROUTE READINGS
meas tran ia_read find i(vatest_a) at=20u
meas tran ib_read find i(vatest_b) at=20u
meas tran i0_read find i(vatest_c) at=20u
meas tran ia_node find v(a_ia) at=20u
meas tran cm1_read find v(d_test) at=20u
meas tran cm2_read find v(e_test) at=20u
let err_ia = (-ia_read / ia_set - 1) * 100
let err_ib = (-ib_read / ib_set - 1) * 100
let err_i0 = (-i0_read / i0_set - 1) * 100
let drop_ia = (0.4 - ia_node) * 1e3
let err_cm1 = (cm1_read - cm1_set) * 1e3
let err_cm2 = (cm2_read - cm2_set) * 1e3
echo "err_ia_pct = $&err_ia"
echo "err_ib_pct = $&err_ib"
echo "err_i0_pct = $&err_i0"
echo "drop_ia_mv = $&drop_ia"
echo "err_cm1_mv = $&err_cm1"
echo "err_cm2_mv = $&err_cm2"

* INPUT SHORT
meas tran gate_p find v(f_g1p) at=20u
meas tran gate_n find v(f_g1n) at=20u
meas tran vicm_f find v(f_vicm) at=20u
let short = (gate_p gt gate_n ? gate_p - vicm_f : gate_n - vicm_f) / 1e-6
echo "short_ohm = $&short"

* OFF CAPACITANCE ON G1P FROM A 1 V/US RAMP
meas tran ig_still find i(vg_g1p) at=24.9u
meas tran ig_ramp avg i(vg_g1p) from=25.05u to=25.1u
let off_ff = -(ig_ramp - ig_still) / 1e6 * 1e15
echo "g1_off_ff = $&off_ff"

* SWITCH GATE EDGE
let low = 0.1 * supply
let high = 0.9 * supply
meas tran en_rise trig v(xidle.en_ia) val=$&low rise=1 targ v(xidle.en_ia) val=$&high rise=1
let en_rise_ns = en_rise * 1e9
echo "en_rise_ns = $&en_rise_ns"

* RESET PIN
meas tran trst_max_v max v(g_rst) from=0 to=20u
meas tran trst_end find v(g_rst) at=20u
meas tran pull_read find i(vh_rst) at=20u
let pull_na = -pull_read * 1e9
echo "trst_v = $&trst_end"
echo "trst_pull_na = $&pull_na"
.endc
.end
