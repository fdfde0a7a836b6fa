supply current over the whole control range
.include fixture.sp
.param vcv=0

.control
set num_threads=1
let top = @vdd[dc]
alter @vctl[pwl] = [ 0 0 5u 0 105u $&top 110u $&top ]
tran 50n 110u
let idd = -i(vdd)
meas tran imax max idd from=5u to=110u
let idd_max_ma = imax * 1e3
echo "idd_max_ma = $&idd_max_ma"
meas tran idd_low find idd at=5u
meas tran idd_high find idd at=109u
.endc
.end
