hubward-rx supply sensitivity with the AGC acting on steady photocurrent
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=1 supply_ac=1
* Iterate longer on each operating point, as in the AGC loop bench
.options itl1=1000
* the band ends at 150 MHz, or at 250 MHz in the fast range
.csparam rate={rate}

* 4 mW of light per mA of photocurrent; the deck steps the dc level
vlight light 0 dc 0 ac 0

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcore.xcmp.tail)={vdd-0.2}

.control
set num_threads=1
if rate > 0.5
  set top = 250meg
else
  set top = 150meg
end
set worst = 0
set worst_light = none
set at_100 = 0

* 100 uA, light where the loop has just taken Mf into conduction; 150 uA, the mean of 300 uA peak-to-peak data;
* and 300 uA, its peak: the loop holds Mf where a signal of that peak puts it
foreach light 0.4 0.6 1.2
  alter vlight dc = $light
  op
  let vsg_mv = 1000 * (v(pda) - v(xdut.vagc))
  let drop_mv = 1000 * (v(pda) - v(xdut.xcore.vtia))
  echo light $light mW: Mf source less gate $&vsg_mv mV, drop across the feedback $&drop_mv mV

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

  * referred to the input, worst over the band
  let referred = 1e6 * {$supply_plot}.supply_gain / signal_gain
  meas ac light_ua_per_v max referred from=1meg to=$top
  meas ac light_at_hz max_at referred from=1meg to=$top
  echo light $light mW: $&light_ua_per_v uA/V at $&light_at_hz Hz
  * 100 uA is a row of its own; the worst of 150 and 300 uA is the other
  if $light = 0.4
    set at_100 = "$&light_ua_per_v"
    continue
  end
  if light_ua_per_v > $worst
    set worst = "$&light_ua_per_v"
    set worst_light = $light
  end
end

let supply_sensitivity_ua_per_v = $worst
let supply_sensitivity_100_ua_per_v = $at_100
echo worst of 150 and 300 uA at $worst_light mW of light
print supply_sensitivity_ua_per_v
print supply_sensitivity_100_ua_per_v
.endc
.end
