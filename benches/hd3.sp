third harmonic at 20 dB gain, and the output level for -40 dBc at maximum gain
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CONTROL VOLTAGE FOR 20 DB
* Regula falsi (Illinois) between the ends of the control range. The gain in dB
* is nearly straight in vc there, so a few points find 20 dB within 0.05 dB.
let vlow = 0.3
let vhigh = 1.4
let glow = 0
let ghigh = 0
let gnew = 0
let vc20 = 0
alter vctl dc = vlow
ac lin 1 2e6 2e6
let glow[0] = db(v(outp) - v(outn))
destroy all
alter vctl dc = vhigh
ac lin 1 2e6 2e6
let ghigh[0] = db(v(outp) - v(outn))
destroy all
if glow >= 20
  echo "error: the gain at 0.3 V is 20 dB or more"
  quit 1
end
if ghigh <= 20
  echo "error: the gain at 1.4 V is 20 dB or less"
  quit 1
end
let side = 0
let count = 0
let found = 0
while count < 12
  let vc20[0] = vlow + (vhigh - vlow) * (20 - glow) / (ghigh - glow)
  alter vctl dc = vc20
  ac lin 1 2e6 2e6
  let gnew[0] = db(v(outp) - v(outn))
  destroy all
  if abs(gnew - 20) < 0.05
    let found = 1
    break
  end
  if gnew < 20
    let vlow = vc20
    let glow = gnew
    if side = -1
      let ghigh = 20 + (ghigh - 20) / 2
    end
    let side = -1
  else
    let vhigh = vc20
    let ghigh = gnew
    if side = 1
      let glow = 20 + (glow - 20) / 2
    end
    let side = 1
  end
  let count = count + 1
end
if found = 0
  echo "error: no control voltage within 0.05 dB of 20 dB"
  quit 1
end
echo "vc_20db = $&vc20"

* 200 MVPP AT 20 DB
alter vctl dc = vc20
alter @vctl[pwl] = [ 0 $&vc20 1 $&vc20 ]
ac lin 1 2e6 2e6
let g20 = db(v(outp) - v(outn))
let amplitude = 0.1 / 10^(g20 / 20)
alter @vs[sin] = [ 0 $&amplitude 2meg ]
destroy all
tran 4n 10u 0 4n
linearize
let vout = v(outp) - v(outn)
wrdata tran_20db.txt vout
destroy all

* LEVELS AT MAXIMUM GAIN
alter vctl dc = 1.4
alter @vctl[pwl] = [ 0 1.4 1 1.4 ]
ac lin 1 2e6 2e6
let gmax = db(v(outp) - v(outn))
set gain_max = $&gmax
destroy all
compose levels values 0.05 0.1 0.2 0.3
foreach n 1 2 3 4
  let amplitude = levels[$n - 1] / 2 / 10^($gain_max / 20)
  alter @vs[sin] = [ 0 $&amplitude 2meg ]
  tran 4n 10u 0 4n
  linearize
  let vout = v(outp) - v(outn)
  set file = tran_max_{$n}.txt
  wrdata $file vout
  destroy all
end
.endc
.end
