vga_stage alone: differential gain at 2 MHz at the maximum-gain currents
.include ../circuits/vga_couple_in.spice
.include ../circuits/vga_couple.spice
.include ../circuits/vga_stage2.spice
.include ../circuits/vga_buffer.spice

vsup vdd 0 {vdd}
xdut vdd 0 gp gn outp outn ia ib vicm cm vga_stage

* BIAS
* Kit PMOS mirrors source Ia/8 and Ib/8 into the input diodes of both stages, at the values that
* vga_ctrl gives at the top of the gain sweep (vc = 1.4 V, typical corner), and I0 into the buffer.
iia da 0 15u
xmad da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmao ia da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmao2 ia2 da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib db 0 1u
xmbd db db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo ib db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbo2 ib2 db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ii0 d0 0 8u
xm0d d0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0o i0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LNA AND INPUT COUPLING
vs sp sn dc 0 ac 1
rcp sp lnacm 1meg
rcn sn lnacm 1meg
vlnacm lnacm 0 0.9
rsp sp inp 100
rsn sn inn 100
xcin inp inn gp gn vicm 0 vga_couple_in

* NEXT STAGE, ITS COUPLING AND THE BUFFER
xc12 outp outn g2p g2n vicm2 0 vga_couple
xs2 vdd 0 g2p g2n o2p o2n ia2 ib2 vicm2 cm2 vga_stage2
xc2b o2p o2n g3p g3n vb 0 vga_couple
xbuf vdd 0 g3p g3n bufp bufn i0 vb vga_buffer
cadcp bufp 0 2p
cadcn bufn 0 2p

.control
set num_threads=1
ac lin 1 2e6 2e6
let gain_db = db((v(outp) - v(outn)) / (v(gp) - v(gn)))
echo "gain_db = $&gain_db"
op
let vout_cm = (v(outp) + v(outn)) / 2
let vicm_v = v(vicm)
echo "vout_cm_v = $&vout_cm"
echo "vicm_v = $&vicm_v"
.endc
.end
