third harmonic and the -40 dBc output level against gain, for the datasheet
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN AND INPUT COUPLING LOSS AT SIX CONTROL VOLTAGES
* The loss is the divider of the 10 pF input coupling and the stage-1 input, pins to gates.
compose vcs values 0.3 0.5 0.7 0.9 1.1 1.4
let gains = vector(6)
let losses = vector(6)
let i = 0
while i < 6
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let gains[i] = db(v(outp) - v(outn))
  let losses[i] = -db((v(xdut.g1p) - v(xdut.g1n)) / (v(inp) - v(inn)))
  destroy all
  let i = i + 1
end
setplot new
let vc = const.vcs
let gain_db = const.gains
let input_loss_db = const.losses
setscale vc
wrdata curve_gain.txt gain_db input_loss_db
destroy all

* 25 TO 400 MVPP AT EACH, SET FROM THE SMALL-SIGNAL GAIN
* Files are named by point and output level in mVpp. The low levels place the -40 dBc
* level at minimum gain, where the stage-1 pair limits the input swing.
foreach point 1 2 3 4 5 6
  let vcp = vcs[$point - 1]
  alter vctl dc = vcp
  alter @vctl[pwl] = [ 0 $&vcp 1 $&vcp ]
  foreach level 25 50 100 200 400
    let amplitude = $level * 1e-3 / 2 / 10^(gains[$point - 1] / 20)
    alter @vs[sin] = [ 0 $&amplitude 2meg ]
    tran 4n 10u 0 4n
    linearize
    let vout = v(outp) - v(outn)
    set file = curve_{$point}_{$level}.txt
    wrdata $file vout
    destroy all
  end
end
.endc
.end
