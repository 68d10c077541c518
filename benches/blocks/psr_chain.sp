hubward-rx supply ripple at the limiter input, Mf open
.param vdd=1.2 vpd=2.5
.include ../board.spice
.include ../trim_fixed.spice
.param reset_pulse=0 agc_level=0 supply_ac=1 gate=0.26

vlight light 0 dc 0 ac 0

* Mf gates of both cores forced through 1 kOhm, as in the psr bench at its last setting
vmf mf_src 0 {gate}
rmf mf_src mf_gate 1k

xdut pda pda agc_out mf_gate outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic
+ comp rate_reg vdd 0 hubward_rx_open

.control
set num_threads=1
op
ac dec 20 1meg 150meg

* limiter input and stage 1 output per volt of supply
let vin1 = mag(v(xdut.vtia) - v(xdut.vref))
let vtia_ripple = mag(v(xdut.vtia))
let vref_ripple = mag(v(xdut.vref))
let stage1 = mag(v(xdut.lim1p) - v(xdut.lim1n))
meas ac vin1_max max vin1 from=1meg to=150meg
meas ac vin1_1m find vin1 at=1meg
meas ac vin1_10m find vin1 at=10meg
meas ac vin1_30m find vin1 at=30meg
meas ac vtia_30m find vtia_ripple at=30meg
meas ac vref_30m find vref_ripple at=30meg
meas ac stage1_max max stage1 from=1meg to=150meg
.endc
.end
