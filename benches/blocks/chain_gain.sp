hubward-rx limiter chain gain, AGC off
.param vdd=1.2 vpd=2.5
.include ../rx_board.spice
.include ../trim_fixed.spice
.param reset_pulse=0 agc_level=0

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4

* differential current into the stage 1 loads, as the DAC steers it
idac xdut.xcore.lim1n xdut.xcore.lim1p dc 0 ac 0

.control
set num_threads=1
op
ac dec 40 100k 3g

* gain of each stage from its own differential input
let vin1 = v(xdut.xcore.vtia) - v(xdut.xcore.vref)
let g1 = mag((v(xdut.xcore.lim1p) - v(xdut.xcore.lim1n)) / vin1)
let g2 = mag((v(xdut.xcore.lim2p) - v(xdut.xcore.lim2n)) / (v(xdut.xcore.lim1p) - v(xdut.xcore.lim1n)))
let g3 = mag((v(xdut.xcore.lim3p) - v(xdut.xcore.lim3n)) / (v(xdut.xcore.lim2p) - v(xdut.xcore.lim2n)))
let gpre = mag((v(xdut.xcore.xbuf.pren) - v(xdut.xcore.xbuf.prep)) / (v(xdut.xcore.lim3p) - v(xdut.xcore.lim3n)))
let gout = mag((v(outp) - v(outn)) / (v(xdut.xcore.xbuf.pren) - v(xdut.xcore.xbuf.prep)))
let gchain = mag((v(outp) - v(outn)) / vin1)
meas ac g1_1m find g1 at=1meg
meas ac g1_10m find g1 at=10meg
meas ac g2_10m find g2 at=10meg
meas ac g3_10m find g3 at=10meg
meas ac gpre_10m find gpre at=10meg
meas ac gout_10m find gout at=10meg
meas ac gchain_10m find gchain at=10meg

* pole of each stage, where its gain is 3 dB below the 10 MHz value
let g1_db = db(g1)
let g2_db = db(g2)
let g3_db = db(g3)
let gpre_db = db(gpre)
let edge1 = db(g1_10m) - 3
let edge2 = db(g2_10m) - 3
let edge3 = db(g3_10m) - 3
let edgepre = db(gpre_10m) - 3
meas ac f1_hz when g1_db=edge1 fall=1
meas ac f2_hz when g2_db=edge2 fall=1
meas ac f3_hz when g3_db=edge3 fall=1
meas ac fpre_hz when gpre_db=edgepre fall=1

* chain bandwidth alone, from vtia less vref to the output
let gchain_db = db(gchain)
let chain_edge_db = db(gchain_10m) - 3
meas ac chain_bw_hz when gchain_db=chain_edge_db fall=last
let chain_bw_mhz = chain_bw_hz / 1e6

* receiver bandwidth, as in the ac bench
let zt_db = db(v(outp,outn) / 1m)
meas ac zt_mid_db find zt_db at=10meg
let edge_db = zt_mid_db - 3
meas ac bandwidth_hz when zt_db=edge_db fall=last
let bandwidth_mhz = bandwidth_hz / 1e6
print bandwidth_mhz chain_bw_mhz

* stage 1 output per unit of DAC current over its gain, which is 2 / gm of the pair
* One code is this times the unit current over zt_kohm, referred to the input.
let zt_low = mag(v(xdut.xcore.vtia))
meas ac zt_kohm find zt_low at=1meg
alter vlight acmag=0
alter idac acmag=1
ac lin 1 1meg 1meg
let zdac = mag(v(xdut.xcore.lim1p) - v(xdut.xcore.lim1n))
let dac_in_ohm = zdac / ac1.g1_1m
print dac_in_ohm
.endc
.end
