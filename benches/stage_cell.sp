vga_stage alone: differential gain at 2 MHz at the maximum-gain currents

vsup vdd 0 {vdd}
xdut vdd 0 gp gn outp outn ia ib vicm cm vga_stage

* BIAS
* Kit PMOS mirrors source Ia/8 and Ib/8 into the stage's input diodes, at the values that
* vga_ctrl gives at the top of the gain sweep (vc = 1.4 V, typical corner).
iia da 0 15u
xmad da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmao ia da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib db 0 1u
xmbd db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo ib db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS
* Gates biased at vicm through 1 Mohm and driven through 20 pF, a pole near 8 kHz.
rbp gp vicm 1meg
rbn gn vicm 1meg
cip inp gp 20p
cin inn gn 20p
vip inp 0 dc 0 ac 0.5
vin inn 0 dc 0 ac -0.5

.control
set num_threads=1
ac lin 1 2e6 2e6
let gain_db = db(v(outp) - v(outn))
echo "gain_db = $&gain_db"
op
let vout_cm = (v(outp) + v(outn)) / 2
let vicm_v = v(vicm)
echo "vout_cm_v = $&vout_cm"
echo "vicm_v = $&vicm_v"
.endc
.end
