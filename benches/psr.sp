hubward-rx supply sensitivity, AGC off
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0 supply_ac=1

vlight light 0 dc 0 ac 0

.control
set num_threads=1
op

* output per volt of supply ripple
ac dec 40 1meg 150meg
let supply_gain = mag(v(outp,outn))

* output per ampere of photocurrent, 4 mW of light being 1 mA
alter vsupply acmag=0
alter vlight acmag=4
ac dec 40 1meg 150meg
let signal_gain = mag(v(outp,outn)) / 1m

* referred to the input, worst over 1 to 150 MHz
let referred_ua_per_v = 1e6 * ac1.supply_gain / signal_gain
meas ac supply_sensitivity_ua_per_v max referred_ua_per_v from=1meg to=150meg
.endc
.end
