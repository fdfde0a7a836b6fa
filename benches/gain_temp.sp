gain at 2 MHz against control voltage at 0 and 70 C
.include fixture.sp

.control
set num_threads=1

* SWEEP
* 50 mV steps as in the gain bench; they hold the four control voltages of the drift bench
* and every 50 mV point from 0.6 to 1.05 V, over which the post script takes the largest change.
let npoints = 23
let vcs = 0.3 + 0.05 * vector(npoints)
let cold = vector(npoints)
let hot = vector(npoints)

* COLD
option temp=0
let i = 0
while i < npoints
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let cold[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end

* HOT
option temp=70
let i = 0
while i < npoints
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let hot[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end

setplot new
let vc = const.vcs
let gain_0c_db = const.cold
let gain_70c_db = const.hot
setscale vc
set wr_singlescale
set wr_vecnames
wrdata gain_temp.txt gain_0c_db gain_70c_db
.endc
.end
