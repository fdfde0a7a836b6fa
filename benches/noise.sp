input noise at maximum gain
.include fixture.sp
.param vcv=1.4

.control
set num_threads=1
noise v(outp, outn) vs dec 20 1e5 1e7
setplot noise1
let f1m = frequency[20]
echo "noise_freq_hz = $&f1m"
let en_nv = inoise_spectrum[20] * 1e9
let eo_uv = onoise_spectrum[20] * 1e6
echo "en_nv = $&en_nv"
echo "eo_uv = $&eo_uv"

* SPECTRUM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
