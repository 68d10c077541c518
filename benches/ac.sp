hubward-rx bandwidth, AGC off
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcore.xcmp.tail)={vdd-0.2}

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4

.control
set num_threads=1
op
ac dec 40 100k 3g
let zt_db = db(v(outp,outn) / 1m)
meas ac zt_mid_db find zt_db at=10meg
let edge_db = zt_mid_db - 3
meas ac bandwidth_hz when zt_db=edge_db fall=last
let bandwidth_mhz = bandwidth_hz / 1e6
print bandwidth_mhz
.endc
.end
