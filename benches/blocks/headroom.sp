hubward-rx chain headroom at 300 uA peak-to-peak
.param vdd=1.2 vpd=2.5
.include ../rx_board.spice
.include ../cal_logic.spice
.include ../../build/light/prbs7.spice
.param ipp=300u

* PRBS7 light
elight light 0 prbs 0 {ipp/0.25m}

.control
set num_threads=1
save v(xdut.xcore.xlim1.tail) v(xdut.xcore.xlim2.tail) v(xdut.xcore.xlim3.tail) v(xdut.xcore.xlim2.tailc)
+ v(xdut.xcore.xlim3.tailc) v(xdut.xcore.xbuf.tailpre) v(xdut.xcore.xbuf.tailout) v(xdut.xcore.xdac.cell5)
+ v(xdut.xcore.xdac.cell0) v(xdut.xcore.xlim1.dn) v(xdut.xcore.xlim1.dp) v(xdut.xcore.lim1p) v(xdut.xcore.lim1n)
+ v(xdut.xcore.xlim2.pw) v(xdut.xcore.xlim2.nb) v(xdut.xcore.xlim2.sw) v(vdd)
tran 200p 2.5u

* lowest Vds of each tail and current source over the last PRBS period
meas tran tail1_v min v(xdut.xcore.xlim1.tail) from=1.65333u to=2.5u
meas tran tail2_v min v(xdut.xcore.xlim2.tail) from=1.65333u to=2.5u
meas tran tail3_v min v(xdut.xcore.xlim3.tail) from=1.65333u to=2.5u
meas tran tailc2_v min v(xdut.xcore.xlim2.tailc) from=1.65333u to=2.5u
meas tran tailc3_v min v(xdut.xcore.xlim3.tailc) from=1.65333u to=2.5u
meas tran tailpre_v min v(xdut.xcore.xbuf.tailpre) from=1.65333u to=2.5u
meas tran tailout_v min v(xdut.xcore.xbuf.tailout) from=1.65333u to=2.5u
meas tran dac5_v min v(xdut.xcore.xdac.cell5) from=1.65333u to=2.5u
meas tran dac0_v min v(xdut.xcore.xdac.cell0) from=1.65333u to=2.5u
let widlar_vds = v(xdut.xcore.xlim2.pw) - v(xdut.xcore.xlim2.sw)
let mirror_vsd = v(vdd) - v(xdut.xcore.xlim2.nb)
meas tran widlar_v min widlar_vds from=1.65333u to=2.5u
meas tran mirror_v min mirror_vsd from=1.65333u to=2.5u

* stage 1 pair and cascode
let pair1p = v(xdut.xcore.xlim1.dp) - v(xdut.xcore.xlim1.tail)
let pair1n = v(xdut.xcore.xlim1.dn) - v(xdut.xcore.xlim1.tail)
let casc1p = v(xdut.xcore.lim1p) - v(xdut.xcore.xlim1.dp)
let casc1n = v(xdut.xcore.lim1n) - v(xdut.xcore.xlim1.dn)
meas tran pair1p_v min pair1p from=1.65333u to=2.5u
meas tran pair1n_v min pair1n from=1.65333u to=2.5u
meas tran casc1p_v min casc1p from=1.65333u to=2.5u
meas tran casc1n_v min casc1n from=1.65333u to=2.5u
.endc
.end
