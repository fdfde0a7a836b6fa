Output buffer into the ADC load

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias vdd i0 8u
xdut vdd 0 gp gn outp outn i0 vb vga_buffer

* DIFFERENTIAL DRIVE THROUGH THE COUPLING
vinp inp 0 dc 0 ac 0.5 sin(0 60m 2meg)
vinn inn 0 dc 0 ac 0.5 180 sin(0 -60m 2meg)
cinp inp gp 2p
cinn inn gn 2p
rbp gp vb 2meg
rbn gn vb 2meg

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* BIAS POINT
op
let out_cm = (v(outp) + v(outn)) / 2
let vdsat = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let idd_ua = (-i(vsup) - 8e-6) * 1e6
echo "buf_out_cm_v = $&out_cm"
echo "buf_vb_v = $&v(vb)"
echo "buf_idd_ua = $&idd_ua"

* GAIN AND BANDWIDTH FROM GATE TO OUTPUT
ac dec 40 10k 1g
let h = db((v(outp) - v(outn)) / (v(gp) - v(gn)))
meas ac buf_gain_db find h at=2e6
meas ac gain_low find h at=100e3
let edge = gain_low - 3
meas ac bw when h = edge fall=1
let bw_mhz = bw / 1e6
echo "buf_bw_mhz = $&bw_mhz"

* GATE CAPACITANCE SEEN BY THE COUPLING CAPACITOR
let zin = real((v(inp) - v(gp)) / v(gp))
meas ac zin2 find zin at=2e6
let cin_ff = zin2 * 2e-12 * 1e15
echo "buf_cin_ff = $&cin_ff"

* SCALE THE TONE TO 200 MVPP DIFFERENTIAL AT THE OUTPUT
let hin = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac hin2 find hin at=2e6
let amp = 0.05 / hin2
alter @vinp[sin] = [ 0 $&amp 2e6 ]
let namp = -amp
alter @vinn[sin] = [ 0 $&namp 2e6 ]

* HD3 OVER EIGHT PERIODS
tran 1n 5u 0 1n
meas tran out_min min v(outp) from=1u to=5u
let margin_mv = (out_min - op1.vdsat) * 1e3
echo "buf_sink_margin_mv = $&margin_mv"
linearize v(outp) v(outn)
let seg = v(outp)[1000,4999] - v(outn)[1000,4999]
let t = time[1000,4999]
let w = 2 * pi * 2e6
let a1 = 2 * sqrt(mean(seg * cos(w * t))^2 + mean(seg * sin(w * t))^2)
let a3 = 2 * sqrt(mean(seg * cos(3 * w * t))^2 + mean(seg * sin(3 * w * t))^2)
let vpp_mv = 2 * a1 * 1e3
let hd3 = 20 * log10(a3 / a1)
echo "buf_vout_mvpp = $&vpp_mv"
echo "buf_hd3_dbc = $&hd3"
.endc
.end
