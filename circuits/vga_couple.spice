.subckt vga_couple inp inn outp outn vb vss
xcp outp inp sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2 pF, several times the next input
xcn outn inn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrp outp vb vss sky130_fd_pr__res_high_po w=0.35 l=1077   ; 1 Mohm, time constant near 2.5 us for gain resets
xrn outn vb vss sky130_fd_pr__res_high_po w=0.35 l=1077
cbp inp vss 40f   ; bottom plate estimate, 0.04 fF/um2
cbn inn vss 40f   ; bottom plate estimate, 0.04 fF/um2
.ends
