control law at 0 and 70 C: Ia/8 and Ib/8 copies of vga_ctrl against vc, fed by vga_bias
.include law_fixture.sp

.control
set num_threads=1

* 20 mV steps fit u and the centre as the law bench's 10 mV sweep does, within 0.01 % and 0.01 mV
set wr_singlescale
set wr_vecnames

* COLD
option temp=0
dc vc 0.2 1.6 20m
let vc = v(vc)
let ia = i(va1)
let ib = i(vb1)
wrdata law_0c.txt vc ia ib
destroy all

* HOT
option temp=70
dc vc 0.2 1.6 20m
let vc = v(vc)
let ia = i(va1)
let ib = i(vb1)
wrdata law_70c.txt vc ia ib
.endc
.end
