TIA core input noise, core alone, Mf off
.param vdd=1.2 vpd=2.5
.include photodiode.spice

* supply, detector bias and the bias block's 40 uA into ibp
vsupply vdd 0 {vdd}
vpd_src vpd_node 0 {vpd}
rpd_src vpd_node cathode 10
ibias ibp 0 40u
.param rate=0

* range: fastb low selects the fast range
vfastb fastb 0 {(1-rate)*vdd}
* the band ends at 150 MHz, or at 250 MHz in the fast range
.csparam rate={rate}

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4
xpd pda cathode light photodiode

* core with its loop closed at the input and Mf held off
xcore pda pda vtia vdd ibp fastb vdd 0 tia_core

.control
set num_threads=1
op
let vtia_v = v(vtia)
print vtia_v

* transimpedance at 10 MHz
ac dec 40 1k 1g
let vtia_mag = mag(v(vtia))
meas ac vtia_ac find vtia_mag at=10meg
let zt_kohm = vtia_ac / 1m / 1k
print zt_kohm

* noise at vtia referred to the photocurrent, 0.25 mA per volt of light
if rate > 0.5
  noise v(vtia) vlight dec 40 1k 250meg
else
  noise v(vtia) vlight dec 40 1k 150meg
end
let input_noise_na = inoise_total * 0.25m * 1e9
print input_noise_na
.endc
.end
