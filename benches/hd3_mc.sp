Third harmonic at 20 dB gain alone, for mismatch samples
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CONTROL VOLTAGE FOR 20 DB
let npoints = 23
let vcs = 0.3 + 0.05 * vector(npoints)
let gains = vector(npoints)
let i = 0
while i < npoints
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let gains[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end
let vc20 = 0
let i = 0
while i < npoints - 1
  if vc20 = 0
    if gains[i] <= 20
      if gains[i + 1] > 20
        let vc20 = vcs[i] + 0.05 * (20 - gains[i]) / (gains[i + 1] - gains[i])
      end
    end
  end
  let i = i + 1
end
if vc20 = 0
  echo "error: the gain never crosses 20 dB"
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
.endc
.end
