overload recovery after a 20 mV burst at maximum gain
.include ../circuits/vga.spice

vdd vdd 0 {vdd}
vctl vc 0 1.4

* LNA, 200 OHM DIFFERENTIAL
* Three sources in series: the small tone, the burst, and a copy of the burst inverted and
* started a whole number of periods later, which ends the burst at a zero crossing.
vs sp sa dc 0 ac 1 sin(0 0 2meg)
vburst sa sb dc 0 sin(0 0 2meg)
vstop sb sn dc 0 sin(0 0 2meg)
rcp sp lnacm 1meg
rcn sn lnacm 1meg
vlnacm lnacm 0 0.9
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn outp outn vc atest trst_n tidle tidle tidle tidle tidle tidle vga

* TEST PINS IDLE
vtidle tidle 0 0
rmeter atest 0 10meg

* ADC SAMPLING LOAD
cadcp outp 0 2p
cadcn outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SMALL TONE AT 30 MV, INSIDE THE LINEAR SWING
ac lin 1 2e6 2e6
let gmax = db(v(outp) - v(outn))
let small = 0.03 / 10^(gmax / 20)
let extra = 0.02 - small
let cancel = -extra
let start = 1u
let stop = 3u
alter @vs[sin] = [ 0 $&small 2meg ]
alter @vburst[sin] = [ 0 $&extra 2meg $&start ]
alter @vstop[sin] = [ 0 $&cancel 2meg $&stop ]
set burst_start = $&start
set burst_stop = $&stop
destroy all

* BURST FROM 1 TO 3 US, THEN THE SMALL TONE ALONE FOR 30 US
save outp outn
tran 4n 33u 0 4n
linearize
let vout = v(outp) - v(outn)
let burst = (time ge $burst_start) * (time lt $burst_stop)
wrdata overload.txt vout burst
.endc
.end
