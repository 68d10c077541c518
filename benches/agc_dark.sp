hubward-rx dark transimpedance, AGC enabled against AGC held off
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=1
* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcore.xcmp.tail)={vdd-0.2}

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4

.control
set num_threads=1

* AGC enabled, dark: the gate rests on its clamp
op
print v(xdut.xcore.vrep) v(xdut.vagc)
let rest_vsg_mv = 1000 * (v(xdut.xcore.vrep) - v(xdut.vagc))
print rest_vsg_mv
ac lin 1 10meg 10meg
let zt_enabled = mag(v(outp,outn)) / 1m
set enabled_plot = $curplot

* AGC held off
alter vagc_en dc = 0
op
ac lin 1 10meg 10meg
let zt_off = mag(v(outp,outn)) / 1m
let zt_drop_db = db(zt_off / {$enabled_plot}.zt_enabled)
print zt_drop_db
.endc
.end
