time-gain ramp and gain reset with a 2 MHz tone
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TONE INSIDE THE LINEAR SWING AT MAXIMUM GAIN
alter vctl dc = 1.4
ac lin 1 2e6 2e6
let gmax = db(v(outp) - v(outn))
let amplitude = 0.03 / 10^(gmax / 20)
alter @vs[sin] = [ 0 $&amplitude 2meg ]
destroy all

* RAMP 0.3 TO 1.4 V IN 30 US
alter vctl dc = 0.3
alter @vctl[pwl] = [ 0 0.3 2u 0.3 32u 1.4 40u 1.4 ]
tran 4n 34u 0 4n
linearize
let vout = v(outp) - v(outn)
let vc = v(vc)
wrdata ramp.txt vout vc
destroy all

* RESET FROM 1.4 TO 0.3 V, THEN A BURST
* The burst starts with the fall of vc, so its first 100 ns pass at high gain and leave a
* baseline shift that decays with the interstage couplings. The record runs 16 us past the
* step, so the baseline settles at the slow corners before the last 3 us that set the reference.
alter vctl dc = 1.4
alter @vctl[pwl] = [ 0 1.4 1u 1.4 1.1u 0.3 40u 0.3 ]
alter @vs[sin] = [ 0 0.02 2meg 1u ]
tran 4n 17u 0 4n
linearize
let vout = v(outp) - v(outn)
let vc = v(vc)
wrdata reset.txt vout vc
.endc
.end
