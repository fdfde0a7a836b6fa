time-gain ramp of the model over a 100 us receive window, with echoes at twelve depths
.include vga_model.sp
.temp 27

* CONTROL RAMP
vctl vc 0 pwl(0 0.3 100u 1.4)

* ECHOES FROM THE LNA, 200 OHM DIFFERENTIAL
* One 2 MHz burst every 8 us from 6 us, each 0.6 us wide, falling 0.5 dB/us with depth.
bsrc sp sn v = 0
+ + 0.01 * exp(-((time - 6u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 6u))
+ + 0.00631 * exp(-((time - 14u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 14u))
+ + 0.003981 * exp(-((time - 22u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 22u))
+ + 0.002512 * exp(-((time - 30u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 30u))
+ + 0.001585 * exp(-((time - 38u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 38u))
+ + 0.001 * exp(-((time - 46u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 46u))
+ + 0.000631 * exp(-((time - 54u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 54u))
+ + 0.0003981 * exp(-((time - 62u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 62u))
+ + 0.0002512 * exp(-((time - 70u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 70u))
+ + 0.0001585 * exp(-((time - 78u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 78u))
+ + 0.0001 * exp(-((time - 86u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 86u))
+ + 6.31e-05 * exp(-((time - 94u) / 0.6u)^2) * sin(2 * pi * 2meg * (time - 94u))
rcp sp lnacm 1meg
rcn sn lnacm 1meg
vlnacm lnacm 0 0.9
rsp sp inp 100
rsn sn inn 100

nvga inp inn outp outn vc vga_model

* ADC SAMPLING LOAD
cadcp outp 0 2p
cadcn outn 0 2p

.control
pre_osdi vga.osdi
set num_threads=1
tran 5n 100u 0 5n
linearize
let vout = v(outp) - v(outn)
let vc = v(vc)
let vsrc = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vout vc
wrdata ramp_source.txt vsrc
.endc
.end
