gain at 2 MHz against control voltage
.include fixture.sp

.control
set num_threads=1

* SWEEP
* 50 mV steps: the law is smooth, and the post script fits its line on a 10 mV
* interpolation that lies within 0.05 dB of a 10 mV sweep.
let npoints = 23
let vcs = 0.3 + 0.05 * vector(npoints)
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
wrdata gain.txt gain_db
.endc
.end
