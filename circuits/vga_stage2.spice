.subckt vga_stage2 vdd vss gp gn outp outn ia ib vicm cm

* CURRENT INPUTS
xmia ia ia vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; Ia/8, four 2/2 unit fingers
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   ; Ib/8

* PAIR AND TAIL
xmt tail ia vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86   ; Ia, Vdsat near 0.15 V at the top
xmpp outn gp tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74   ; weak inversion at Ia/2, small for the stage-1 load
xmpn outp gn tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* LOADS
xmlp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24   ; 3/16 of Ib, four 1.25/0.6 unit fingers; the share places the HD3 null at the 20 dB point
xmln outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24

* IA/2 SOURCES
xmfa pa ia vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; fold, Ia/16
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; Vov near 0.35 V for noise
xmsp outp pa vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=2 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32   ; 7/8 of Ia/2, the trim makes up the rest
xmsn outn pa vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=2 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32

* IB/2 SINKS
xmkp outp ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48   ; 10/7 of the load, so the trim spans part of Ia/2 and of Ib/2
xmkn outn ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* CMFB SENSE AND FOLD
xmsep sn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24   ; a whole load, since sense-load offset moves the HD3 null
xmsen sn outn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24
xmnf sn sn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; the fold makes the loop negative; 2:1 into H keeps the loop gain
xmnh h sn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; long for gain at H

* CMFB REFERENCE
xmrb pr ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9   ; Ib/4
xmpr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22   ; Ib/4 in 16 fingers, long for matching
xmph h pr vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06   ; 3/16 of Ib, one load current once the loop settles
xch h vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF, dominant pole of the loop

* TRIM
xmtp outp h vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; long, so the loop gain stays moderate
xmtn outn h vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* INPUT COMMON MODE
xmpv vicm pa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; Ia/16
xmrv vicm vicm sr vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 nf=1 ad=1.812 as=1.812 pd=13.08 ps=13.08   ; pair at 1/8, Ia/16
xmrt sr vicm vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long, so the tail keeps its drain margin at minimum gain

* OUTPUT COMMON MODE READ-OUT
xrcp outp cm vss sky130_fd_pr__res_high_po w=0.35 l=540   ; about 500 kohm
xrcn outn cm vss sky130_fd_pr__res_high_po w=0.35 l=540

* WIRE LOADS
cwop outp vss 10f   ; wire load estimate
cwon outn vss 10f   ; wire load estimate
cwt tail vss 5f   ; wire load estimate
cwh h vss 3f   ; wire load estimate
.ends
