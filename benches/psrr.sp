supply rejection at maximum and middle gain, 1 mV on vdd at 2 MHz
.include fixture.sp

.control
set num_threads=1

* Rejection is printed referred to the output (supply ripple over output ripple) and to the
* input (plus the signal gain); the common mode is referred to the input by the differential gain.
foreach vcv 1.4 0.85
  if $vcv = 1.4
    set point = max
  else
    set point = mid
  end
  alter vctl dc = $vcv

  * SIGNAL GAIN
  alter @vs[acmag] = 1
  alter @vdd[acmag] = 0
  ac lin 1 2e6 2e6
  let gain = db(v(outp) - v(outn))
  set gain_db = $&gain
  destroy all

  * RIPPLE ON VDD
  alter @vs[acmag] = 0
  alter @vdd[acmag] = 1m
  ac lin 1 2e6 2e6
  let dm_out = -db((v(outp) - v(outn)) / 1m)
  let cm_out = -db((v(outp) + v(outn)) / 2 / 1m)
  let dm_in = dm_out + $gain_db
  let cm_in = cm_out + $gain_db
  echo "gain_{$point}_db = $gain_db"
  echo "psrr_dm_out_{$point}_db = $&dm_out"
  echo "psrr_dm_in_{$point}_db = $&dm_in"
  echo "psrr_cm_out_{$point}_db = $&cm_out"
  echo "psrr_cm_in_{$point}_db = $&cm_in"
  destroy all
end
.endc
.end
