* Bench board
* Supply, bench bias, photodiode, reset, AGC enable, RATE and the output load, around an instance xdut that the
* including file places. The deck drives the node light (optical power, 1 V = 1 mW) and the logic-side nodes,
* and may set the parameters below after this file.
.include ../circuits/hubward_rx.spice
.include photodiode.spice
.param supply_ac=0 ramp_from=1 reset_pulse=1 release_at=100n rerun_at=10u agc_level=1 rate=0
+ rate_change=0 rate_change_at=10u

* supply, ramped from ramp_from times vdd over 100 ns, and bench bias
vsupply vdd_src 0 dc {vdd} ac {supply_ac} pwl(0 {ramp_from*vdd} 100n {vdd})
rsupply vdd_src vdd 0.1
vpd_src vpd_node 0 {vpd}
rpd_src vpd_node cathode 10
iref 0 iref 20u
xpd pda cathode light photodiode

* reset and AGC enable through 50 ohm with real edges; rerun_at starts a second 100 ns reset
vrst rst_src 0 pwl(0 {(1-reset_pulse)*vdd} {release_at} {(1-reset_pulse)*vdd} {release_at+200p} {vdd}
+ {rerun_at} {vdd} {rerun_at+200p} 0 {rerun_at+100n} 0 {rerun_at+100.2n} {vdd})
rrst rst_src rst_n 50
vagc_en agc_en_src 0 {agc_level*vdd}
ragc_en agc_en_src agc_en 50

* RATE pin: 0 for 150 Mb/s, 1 for the 250 Mb/s mode; rate_change at 1 moves it to the other mode at rate_change_at
vrate rate_src 0 pwl(0 {rate*vdd} {rate_change_at} {rate*vdd} {rate_change_at+200p} {abs(rate-rate_change)*vdd})
rrate rate_src rate 50

* output into 100 ohm differential with pad load
rload outp outn 100
cpadp outp 0 0.3p
cpadn outn 0 0.3p
