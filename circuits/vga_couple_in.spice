.subckt vga_couple_in inp inn outp outn vb vss
xcp outp inp sky130_fd_pr__cap_mim_m3_1 w=50 l=50   ; 5 pF, R C^2 above 6e-17 for noise
xcn outn inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrp outp vb vss sky130_fd_pr__res_high_po w=0.35 l=2585   ; 2.4 Mohm, 13 kHz with 5 pF
xrn outn vb vss sky130_fd_pr__res_high_po w=0.35 l=2585
cbp inp vss 100f   ; bottom plate estimate, 0.04 fF/um2
cbn inn vss 100f   ; bottom plate estimate, 0.04 fF/um2
.ends
