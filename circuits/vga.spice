.subckt vga vdd vss inp inn outp outn vc atest trst_n t_short t_ia t_ib t_i0 t_cm1 t_cm2

* BIAS AND CONTROL
xbias vdd vss i0_ctrl i0_buf i0_test vga_bias
xctrl vdd vss vc i0_ctrl ia1 ib1 ia2 ib2 ia_test ib_test vga_ctrl

* SIGNAL PATH
xcin inp inn g1p g1n vicm1 vss vga_couple_in
xs1 vdd vss g1p g1n o1p o1n ia1 ib1 vicm1 cm1 vga_stage
xc12 o1p o1n g2p g2n vicm2 vss vga_couple
xs2 vdd vss g2p g2n o2p o2n ia2 ib2 vicm2 cm2 vga_stage2
xc2b o2p o2n g3p g3n vb vss vga_couple
xbuf vdd vss g3p g3n outp outn i0_buf vb vga_buffer

* TEST ACCESS
xtest vdd vss t_short t_ia t_ib t_i0 t_cm1 t_cm2 trst_n g1p g1n vicm1 ia_test ib_test i0_test cm1 cm2 atest vga_test
.ends
