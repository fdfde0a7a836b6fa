frequency response at maximum gain
.include fixture.sp
.param vcv=1.4

.control
set num_threads=1
ac dec 40 1e3 1e9
let g = db(v(outp) - v(outn))
meas ac gpeak max g
let edge = gpeak - 3
meas ac fhigh when g=edge fall=last
meas ac flow when g=edge rise=1
let bw_mhz = fhigh / 1e6
let hp_khz = flow / 1e3
echo "bw_mhz = $&bw_mhz"
echo "hp_khz = $&hp_khz"
echo "gain_peak_db = $&gpeak"
.endc
.end
