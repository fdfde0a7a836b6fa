.subckt vga_couple_in inp inn outp outn vb vss
xcp outp inp sky130_fd_pr__cap_mim_m3_1 w=70 l=70   ; 10 pF against a stage-1 input of 1.3 pF at minimum and 4.8 pF at maximum gain (Miller), a 1.0 to 3.4 dB divider at tt
xcn outn inn sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrp outp vb vss sky130_fd_pr__res_high_po w=0.35 l=1290   ; 1.2 Mohm, 13 kHz, R C^2 twice the noise line
xrn outn vb vss sky130_fd_pr__res_high_po w=0.35 l=1290
cbp inp vss 200f   ; bottom plate estimate, 0.04 fF/um2
cbn inn vss 200f   ; bottom plate estimate, 0.04 fF/um2
.ends
