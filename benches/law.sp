control law: Ia/8 and Ib/8 copies of vga_ctrl against vc, fed by vga_bias
.include law_fixture.sp

.control
set num_threads=1
op
let i0_ua = i(vi0) * 1e6
echo "i0_ua = $&i0_ua"
let vdd_v = v(vdd)
dc vc 0 $&vdd_v 10m
let vc = v(vc)
let ia = i(va1)
let ib = i(vb1)
set wr_singlescale
set wr_vecnames
wrdata law.txt vc ia ib
.endc
.end
