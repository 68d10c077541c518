hubward-rx AGC engagement under steady light
.param vdd=1.2 vpd=2.5
.include board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=1
.options itl1=1000
.csparam rate={rate}

vlight light 0 0

* loop closed: the error amplifier drives the Mf gates
xdut pda pda vagc vagc outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic
+ comp rate_reg vdd 0 hubward_rx_open

.control
set num_threads=1

* step the light in mW, 4 mW being 1 mA of photocurrent
if rate > 0.5
  set lights = ( 0.2 0.4 0.5 0.54 0.58 0.6 0.62 0.64 0.66 0.68 0.7 0.72 0.76 0.8 0.88 1.04 1.2 )
else
  * 0.48 and 0.52 in place of 0.5, where the operating point at slow MOS and -40 C did not converge
  set lights = ( 0.1 0.16 0.2 0.24 0.28 0.3 0.32 0.34 0.36 0.38 0.4 0.44 0.48 0.52 0.6 1.2 )
end
* engagement: the first step of light over which the gate falls faster than 0.5 V/mW, ten times its drift
* below the knee
set gate_before = -1
set light_before = 0
set engaged = -1
foreach light $lights
  alter vlight dc = $light
  op
  let gate = v(vagc)
  let dark = v(xdut.vrep)
  echo light $light mW: gate $&gate V, vrep $&dark V
  if $engaged < 0
    if $gate_before > 0
      if ($gate_before - gate) / ($light - $light_before) > 0.5
        set engaged = $light
      end
    end
  end
  set gate_before = "$&gate"
  set light_before = $light
end
* no engagement leaves the figure unprinted, so the run fails
if $engaged > 0
  let engagement_ua = $engaged * 250
  print engagement_ua
end
.endc
.end
