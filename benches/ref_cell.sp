vga_ref alone: law current and reference current into their next-stage diodes, over temperature

vsup vdd 0 {vdd}
xdut vdd 0 iu iref vga_ref

* LOADS
* The law current feeds four 4/4 units of the control stage's I0 diode, the reference current two.
vamu iu iu_load 0
xlu iu_load iu_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
vamr iref iref_load 0
xlr iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* MATCHED RESISTOR
* A res_high_po bar of the reference's width, read at 1 V, so I_ref times R can be followed.
vrt rtop 0 1
xrt rtop 0 0 sky130_fd_pr__res_high_po_0p35 l=50

.control
set num_threads=1
save i(vamu) i(vamr) i(vsup) i(vrt) v(iu) v(iref)

* AT THE CORNER
op
let iu_ua = i(vamu) * 1e6
let iref_ua = i(vamr) * 1e6
let idd_ua = -i(vsup) * 1e6
let iu_v = v(iu)
let iref_v = v(iref)
echo "iu_ua = $&iu_ua"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
echo "iu_v = $&iu_v"
echo "iref_v = $&iref_v"
destroy all

* OVER 0 TO 70 C
compose temps values 0 17.5 35 52.5 70
let iu_t = vector(5)
let iref_r = vector(5)
let i = 0
while i < 5
  let t = temps[i]
  option temp=$&t
  op
  let iu_t[i] = i(vamu)
  let iref_r[i] = i(vamr) / i(vrt)
  destroy all
  let i = i + 1
end
let iu_ratio_pct = (iu_t[4] / iu_t[0] - 1) * 100
let iref_r_drift_pct = (iref_r[4] / iref_r[0] - 1) * 100
let iref_r_mean = mean(iref_r)
let iref_r_dev_pct = vecmax(abs(iref_r / iref_r_mean - 1)) * 100
let iu_cold_ua = iu_t[0] * 1e6
let iu_hot_ua = iu_t[4] * 1e6
echo "iu_cold_ua = $&iu_cold_ua"
echo "iu_hot_ua = $&iu_hot_ua"
echo "iu_ratio_pct = $&iu_ratio_pct"
echo "iref_r_drift_pct = $&iref_r_drift_pct"
echo "iref_r_dev_pct = $&iref_r_dev_pct"
.endc
.end
