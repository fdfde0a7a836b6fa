input noise at maximum gain
.include fixture.sp
.param vcv=1.4

.control
set num_threads=1
noise v(outp, outn) vs dec 20 1e5 1e7
setplot noise1
meas noise en find inoise_spectrum at=1e6
let en_nv = en * 1e9
echo "en_nv = $&en_nv"
.endc
.end
