Test controller RTL in Icarus driving the amplifier's test routes
.include ../circuits/vga.spice

* AMPLIFIER IN ITS SYSTEM, MAXIMUM GAIN, NO SIGNAL
vdd vdd 0 {vdd}
vctl vc 0 1.4
vs sp sn 0
rcp sp lnacm 1meg
rcn sn lnacm 1meg
vlnacm lnacm 0 0.9
rsp sp inp 100
rsn sn inn 100
cadcp outp 0 2p
cadcn outn 0 2p

xdut vdd 0 inp inn outp outn vc atest trst_n t_short t_ia t_ib t_i0 t_cm1 t_cm2 vga

* TESTER PINS, 50 OHM DRIVERS WITH 2 NS EDGES
* trst_n goes high, low and high again before the first load: the co-simulation passes an input only
* when it changes, and starts every input at 0, so a reset held low from t = 0 would never reach the logic.
vtrst trst_src 0 pwl 0 0 0.2u 0 0.202u {vdd} 0.4u {vdd} 0.402u 0 0.5u 0 0.502u {vdd}
rtrst trst_src trst_n 50

* Three loads at 50 MHz: 0001 from 0.7 us, 0100 from 1.5 us, 0000 from 2.6 us.
* Each load is four shift edges and one load edge, tdi and tld moving at the falling edges.
vtck tck_src 0 pwl 0 0
+ 0.699u 0 0.701u {vdd} 0.709u {vdd} 0.711u 0 0.719u 0 0.721u {vdd} 0.729u {vdd} 0.731u 0
+ 0.739u 0 0.741u {vdd} 0.749u {vdd} 0.751u 0 0.759u 0 0.761u {vdd} 0.769u {vdd} 0.771u 0
+ 0.779u 0 0.781u {vdd} 0.789u {vdd} 0.791u 0
+ 1.499u 0 1.501u {vdd} 1.509u {vdd} 1.511u 0 1.519u 0 1.521u {vdd} 1.529u {vdd} 1.531u 0
+ 1.539u 0 1.541u {vdd} 1.549u {vdd} 1.551u 0 1.559u 0 1.561u {vdd} 1.569u {vdd} 1.571u 0
+ 1.579u 0 1.581u {vdd} 1.589u {vdd} 1.591u 0
+ 2.599u 0 2.601u {vdd} 2.609u {vdd} 2.611u 0 2.619u 0 2.621u {vdd} 2.629u {vdd} 2.631u 0
+ 2.639u 0 2.641u {vdd} 2.649u {vdd} 2.651u 0 2.659u 0 2.661u {vdd} 2.669u {vdd} 2.671u 0
+ 2.679u 0 2.681u {vdd} 2.689u {vdd} 2.691u 0
rtck tck_src tck 50
vtdi tdi_src 0 pwl 0 0 0.749u 0 0.751u {vdd} 0.769u {vdd} 0.771u 0
+ 1.509u 0 1.511u {vdd} 1.529u {vdd} 1.531u 0
rtdi tdi_src tdi 50
vtld tld_src 0 pwl 0 0 0.769u 0 0.771u {vdd} 0.789u {vdd} 0.791u 0
+ 1.569u 0 1.571u {vdd} 1.589u {vdd} 1.591u 0
+ 2.669u 0 2.671u {vdd} 2.689u {vdd} 2.691u 0
rtld tld_src tld 50
ctck tck 0 1p   ; pad and wire
ctdi tdi 0 1p
ctld tld 0 1p
ctrst trst_n 0 1p

* ATEST: FORCE UNIT AT 0.4 V BEHIND THE TESTER'S RELAY, AND A 10 MOHM METER
* The relay opens from 1.4 to 2.7 us, so the common mode of code 4 is read by the meter alone.
vforce force 0 0.4
srelay force atest relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=10 roff=1e12
vrelay relay 0 pwl 0 1 1.4u 1 1.402u 0 2.7u 0 2.702u 1
rmeter atest 0 10meg

* CONTROLLER
* Input thresholds at vdd/2, so that a pin edge never passes an unknown to the logic. Output levels
* follow vdd, an unknown output sits at vdd/2, and each enable leaves through about the output
* resistance of a dfrtp_1 (3.3 ns/pF of delay against load in the typical Liberty), whose clock to Q
* at light load (0.33 ns) is the co-simulation's output delay.
apins [tck tdi tld trst_n] [tck_d tdi_d tld_d trst_d] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
actl [tck_d tdi_d tld_d trst_d] [short_d ia_d ib_d i0_d cm1_d cm2_d] testctl
.model testctl d_cosim simulation="ivlng" sim_args=["vga_testctl.vvp"] delay=0.33n
aenables [short_d ia_d ib_d i0_d cm1_d cm2_d] [short_q ia_q ib_q i0_q cm1_q cm2_q] cell_out
.model cell_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
rshort short_q t_short 3.3k
ria ia_q t_ia 3.3k
rib ib_q t_ib 3.3k
ri0 i0_q t_i0 3.3k
rcm1 cm1_q t_cm1 3.3k
rcm2 cm2_q t_cm2 3.3k
cwshort t_short 0 10f   ; wire load estimate
cwia t_ia 0 10f
cwib t_ib 0 10f
cwi0 t_i0 0 10f
cwcm1 t_cm1 0 10f
cwcm2 t_cm2 0 10f

.control
set num_threads=1
shell iverilog -g2012 -o vga_testctl.vvp $ROOT/logic/vga_testctl.sv

save v(vdd) v(t_short) v(t_ia) v(t_ib) v(t_i0) v(t_cm1) v(t_cm2) v(atest) v(xdut.cm1) i(vforce)
tran 1n 3.35u

* CHECKS: TIME, CODE, METER, START OF THE WINDOW THAT NO OTHER ENABLE MAY CROSS
echo "time code meter window" > checks.txt
echo "0.6e-6 0 current 0.41e-6" >> checks.txt
echo "1.35e-6 1 current 0.69e-6" >> checks.txt
echo "2.55e-6 4 voltage 1.49e-6" >> checks.txt
echo "3.3e-6 0 current 2.59e-6" >> checks.txt

let supply = v(vdd)
let en_short = v(t_short)
let en_ia = v(t_ia)
let en_ib = v(t_ib)
let en_i0 = v(t_i0)
let en_cm1 = v(t_cm1)
let en_cm2 = v(t_cm2)
let atest = v(atest)
let cm1 = v(xdut.cm1)
let i_atest = -i(vforce)
set wr_singlescale
set wr_vecnames
wrdata waves.txt supply en_short en_ia en_ib en_i0 en_cm1 en_cm2 atest cm1 i_atest
.endc
.end
