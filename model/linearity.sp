gain of the model at 2 MHz against vc in 1 mV steps
.include vga_model.sp
.temp 27

vctl vc 0 0.3

* LNA, 200 OHM DIFFERENTIAL
vs sp sn dc 0 ac 1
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
let npoints = 1101
let vcs = 0.3 + 0.001 * vector(npoints)
let gains = vector(npoints)
let i = 0
while i < npoints
  alter vctl = vcs[i]
  ac lin 1 2e6 2e6
  let gains[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end

setplot new
let vc = const.vcs
let gain_db = const.gains
setscale vc
set wr_singlescale
set wr_vecnames
wrdata linearity.txt gain_db
.endc
.end
