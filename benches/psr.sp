hubward-rx supply sensitivity over the AGC range
.param vdd=1.2 vpd=2.5
.include board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0 supply_ac=1
* Iterate longer on each operating point: at slow MOS, -40 C and 1.32 V the default limit failed one gate setting.
.options itl1=1000
* the band ends at 150 MHz, or at 250 MHz in the fast range
.csparam rate={rate}

vlight light 0 dc 0 ac 0

* Mf gates of both cores forced through 1 kOhm; the AGC output is left unconnected
vmf mf_src 0 {vdd}
rmf mf_src mf_gate 1k

xdut pda pda agc_out mf_gate outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic
+ comp rate_reg vdd 0 hubward_rx_open

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcmp.tail)={vdd-0.2}

.control
set num_threads=1
op
let supply = v(vdd)
if rate > 0.5
  set top = 250meg
else
  set top = 150meg
end
set worst = 0
set worst_gate = none

* Mf off at VDD, then opened step by step until the transimpedance is 10% below the 0.5 kOhm that the
* AGC sets at 300 uA, so that the last setting lies beyond the 300 uA one at every corner
set done = no
foreach gate $&supply 1.0 0.8 0.7 0.6 0.55 0.5 0.48 0.46 0.44 0.42 0.4 0.38 0.36 0.34 0.32 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 0.06 0.04 0.02 0
  if $done eq yes
    break
  end
  alter vmf dc = $gate

  * output per volt of supply ripple
  alter vsupply acmag = 1
  alter vlight acmag = 0
  ac dec 20 1meg $top
  let supply_gain = mag(v(outp,outn))
  set supply_plot = $curplot

  * output per ampere of photocurrent, 4 mW of light being 1 mA
  alter vsupply acmag = 0
  alter vlight acmag = 4
  ac dec 20 1meg $top
  let signal_gain = mag(v(outp,outn)) / 1m
  meas ac transimpedance find vm(xdut.vtia) at=1meg

  * referred to the input, worst over the band
  let referred = 1e6 * {$supply_plot}.supply_gain / signal_gain
  meas ac setting_ua_per_v max referred from=1meg to=$top
  echo gate $gate V: Zt $&transimpedance kOhm, $&setting_ua_per_v uA/V
  if setting_ua_per_v > $worst
    set worst = "$&setting_ua_per_v"
    set worst_gate = $gate
  end
  if transimpedance < 0.45
    set done = yes
  end
end

let supply_sensitivity_ua_per_v = $worst
echo worst at gate $worst_gate V
print supply_sensitivity_ua_per_v
.endc
.end
