* AMPLIFIER IN ITS SYSTEM
.include ../circuits/vga.spice
.param vcv=1.4 ain=0

vdd vdd 0 {vdd}
vctl vc 0 dc {vcv} pwl(0 {vcv} 1 {vcv})

* LNA, 200 ohm differential
vs sp sn dc 0 ac 1 sin(0 {ain} 2meg)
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
