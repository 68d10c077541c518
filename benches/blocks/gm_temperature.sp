* Stage 1 gm over temperature
* Edit the three .lib lines, vdd and dark for another corner (ss: mos_ss,
* res_wcs, cap_wcs, 1.08 V, 0.8 V; ff: mos_ff, res_bcs, cap_bcs, 1.32 V, 0.55 V).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 dark=0.6 dark_slope=0
.csparam vdd={vdd} dark={dark} dark_slope={dark_slope}
.include ../../circuits/bias.spice
.include ../../circuits/limiter_first.spice
.include ../../circuits/limiter_stage.spice
.include ../../circuits/offset_dac.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* Reference current
* A bench source with 10 MOhm and 2 pF of its own, like a source meter on a cable.
iref 0 iref 20u
rref_shunt iref 0 10meg
cref_cable iref 0 2p

* slow range: the whole DAC reference on
vfast fast 0 0

xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd 0 bias

* Outputs that feed other blocks
vhold_tia hold_sink 0 {vdd-0.5}
vo_tia hold_sink ibp_tia 0
vo_rep hold_sink ibp_rep 0
vhold_source hold_source 0 0.5
vo_agc ib_agc hold_source 0
vo_lim3 ib_lim3 hold_source 0
vo_cml ib_cml hold_source 0

* Inputs at the dark level
* Both inputs come through 1 kOhm, about the TIA's output impedance, and
* vdiff moves them apart symmetrically. A dark_slope of -0.45 mV/K makes the
* dark level follow the TIA core's own over temperature.
vdark cm 0 {dark}
vdiff diff 0 0
ediff_p inp_src cm diff 0 0.5
ediff_n inn_src cm diff 0 -0.5
rsrc_p inp_src inp 1k
rsrc_n inn_src inn 1k

* Stage 1 with the offset DAC and stage 2
vo_lim1 ib_lim1 lim1_bias 0
xlim1 inp inn lim1p lim1n lim1_bias vdd vdd 0 limiter_first
vo_dac ib_dac dac_bias 0
xdac lim1p lim1n d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b hs hsb dac_bias vdd 0 offset_dac
xlim2 lim1p lim1n lim2p lim2n ib_lim2 vdd 0 limiter_stage
cload_p lim2p 0 30f
cload_n lim2n 0 30f

* DAC at mid-code with the half step off
vd0 d0 0 0
vd0b d0b 0 {vdd}
vd1 d1 0 0
vd1b d1b 0 {vdd}
vd2 d2 0 0
vd2b d2b 0 {vdd}
vd3 d3 0 0
vd3b d3b 0 {vdd}
vd4 d4 0 0
vd4b d4b 0 {vdd}
vd5 d5 0 {vdd}
vd5b d5b 0 0
vhs hs 0 0
vhsb hsb 0 {vdd}

.control
set num_threads=1
echo "temp_c  tail_ua  ib_lim1_ua  ib_dac_ua  gain  step_uv"
set steps = ( )

foreach t -40 27 85
  option temp=$t
  let dark_now = dark + dark_slope * ($t - 27)
  alter vdark dc=dark_now

  * Operating point at code 32
  alter vd0 dc=0
  alter vd0b dc=$&vdd
  op
  let tail_ua = @n.xlim1.xmt.nsg13_lv_nmos[ids] * 1e6
  let ib_lim1_ua = i(vo_lim1) * 1e6
  let ib_dac_ua = i(vo_dac) * 1e6
  set tail = "$&tail_ua"
  set ib_lim1 = "$&ib_lim1_ua"
  set ib_dac = "$&ib_dac_ua"

  * Output against input at code 32
  dc vdiff -2m 2m 0.05m
  let vout = v(lim1p) - v(lim1n)
  meas dc out_mid find vout at=0
  meas dc out_low find vout at=-0.5m
  meas dc out_high find vout at=0.5m
  let gain = (out_high - out_low) / 1m
  set gain = "$&gain"
  set mid = "$&out_mid"

  * Input that cancels one more code
  alter vd0 dc=$&vdd
  alter vd0b dc=0
  dc vdiff -2m 2m 0.05m
  let vout = v(lim1p) - v(lim1n)
  meas dc cancel_v when vout=$mid
  let step_uv = -cancel_v * 1e6

  echo "$t  $tail  $ib_lim1  $ib_dac  $gain  $&step_uv"
  set steps = ( $steps $&step_uv )
  destroy all
end

* Drift of the referred step from -40 to 85 C
let step_drift_pct = 100 * ($steps[3] / $steps[1] - 1)
print step_drift_pct
.endc
.end
