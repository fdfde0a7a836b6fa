.subckt vga_buffer vdd vss gp gn outp outn i0 vb

* SOURCE FOLLOWERS
* The followers and the replica sit in isolated p-wells on deep n-well with the body on the
* source. Without body effect the buffer gain is near 0.98 instead of 0.84, so stage 2 swings
* less for the same output and its third harmonic falls with the square of its swing.
xmfp vdd gp outp outp sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   ; moderate inversion, gm near 0.6 mS for the 2 pF pole
xmfn vdd gn outn outn sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* SINKS
xmi i0 i0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; I0 input
xmsp outp i0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16   ; 3.75 I0, 30 uA at tt
xmsn outn i0 vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* GATE BIAS REPLICA
* The replica follower runs at the output devices' current density over a resistor, so vb
* sits one follower Vgs above the intended output common mode and tracks process and temperature.
xmr p_gate i0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; I0/2
xmpd p_gate p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; wide for headroom above vb at 1.62 V
xmpc vb p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfr vb vb replica replica sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.93 as=0.93 pd=7.18 ps=7.18    ; follower density at I0/2
xrr replica vss vss sky130_fd_pr__res_high_po_0p35 l=140   ; about 140 kohm, output common mode near 0.55 V

* WIRE LOADS
cw1 outp vss 30f   ; wire load estimate
cw2 outn vss 30f   ; wire load estimate
cwp outp vss 40f   ; p-well to deep n-well junction estimate, 100 um2 at zero bias
cwn outn vss 40f   ; p-well to deep n-well junction estimate, 100 um2 at zero bias
.ends
