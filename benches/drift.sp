gain drift from 0 to 70 C at fixed control voltages
.include fixture.sp

.control
set num_threads=1
compose vcs values 0.6 0.75 0.9 1.05
let cold = vector(4)
let hot = vector(4)
let i = 0
option temp=0
while i < 4
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let cold[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end
let i = 0
option temp=70
while i < 4
  alter vctl dc = vcs[i]
  ac lin 1 2e6 2e6
  let hot[i] = db(v(outp) - v(outn))
  destroy all
  let i = i + 1
end
let drift = abs(hot - cold)
let drift_db = vecmax(drift)
echo "drift_db = $&drift_db"
.endc
.end
