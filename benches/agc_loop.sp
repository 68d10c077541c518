hubward-rx AGC loop gain at steady photocurrents
.param vdd=1.2 vpd=2.5
.include board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=1
* Iterate longer on each operating point: at ss_cold the default limit left two of them to the transient
* fallback, which linearises the loop around a point that may not have settled.
.options itl1=1000
.csparam rate={rate}

* 4 mW of light per mA of photocurrent; the deck steps the dc level
vlight light 0 0

* Tian probe between the Mf gates (mf_gate) and the error amplifier output (agc_out)
vprobe mf_gate agc_out dc 0 ac 0
iprobe 0 mf_gate dc 0 ac 0

xdut pda pda agc_out mf_gate outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic
+ comp rate_reg vdd 0 hubward_rx_open

* Start the comparator's tail near its inputs. Held in reset, it floats on femtoamperes, and at slow MOS, -40 C
* and 1.32 V it kept gmin stepping from reaching the operating point.
.nodeset v(xdut.xcmp.tail)={vdd-0.2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the peaks of 40, 100, 150 and 300 uA inputs in mW of light, or of 50, 240, 270 and 300 uA in the fast range
* The fast range engages between 170 uA (ff_hot) and 190 uA (ss_hot, ss_cold) on the engagement bench, so its
* lights lie below 0.6 or above 1.25 times that at every corner
if rate > 0.5
  set lights = ( 0.2 0.96 1.08 1.2 )
else
  set lights = ( 0.16 0.4 0.6 1.2 )
end
foreach light $lights
  alter vlight dc = $light
  op
  print v(xdut.vtia) v(xdut.vrep) v(mf_gate) v(xdut.xagc.hold) v(xdut.xagc.threshold) v(xdut.xagc.tail)
  let gate_now = v(mf_gate)
  set gate_at_light = "$&gate_now"
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  wrdata tian_v_{$light}.dat v(mf_gate) v(agc_out) i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  wrdata tian_i_{$light}.dat v(mf_gate) v(agc_out) i(vprobe)
end

* amplifier floor: 2 mA of steady light drives its output as low as it goes
alter vlight dc = 8
op
let amp_floor_mv = 1000 * v(agc_out)
let gate_margin_mv = 1000 * $gate_at_light - amp_floor_mv
print amp_floor_mv gate_margin_mv
.endc
.end
