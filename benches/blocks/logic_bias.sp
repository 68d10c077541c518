* Bias generator block bench
* Edit the three .lib lines and vdd for another corner. The compliance sweep
* always runs at 1.08 V.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.csparam vdd={vdd}
.include ../../circuits/bias.spice
.options method=gear reltol=1e-4

* Compliance instance
* Each output is held by a voltage source, with sinks and sources swept apart.
vsupply vdd 0 {vdd}
iref vdd iref 20u
* slow range: the whole DAC reference on
vfast fast 0 0
vfast_ramp fast_ramp 0 0
xsweep iref tia rep agc lim1 lim2 lim3 dac cml fast vdd 0 bias
vsink sink 0 0.5
vsource source 0 0.5
vo_tia tia sink 0
vo_rep rep sink 0
vo_agc source agc 0
vo_lim1 source lim1 0
vo_lim2 source lim2 0
vo_lim3 source lim3 0
vo_dac source dac 0
vo_cml source cml 0

* Start-up instance
* The supply and the reference current ramp together from 0 V, and every
* output feeds a diode load like the one inside its block.
vramp vdd_ramp 0 dc 0 pwl(0 0 1u {vdd})
iramp vdd_ramp iref_ramp dc 0 pwl(0 0 1u 20u)
xstart iref_ramp ramp_tia ramp_rep ramp_agc ramp_lim1 ramp_lim2 ramp_lim3 ramp_dac ramp_cml fast_ramp vdd_ramp 0 bias
va_tia vdd_ramp load_tia 0
xl_tia ramp_tia ramp_tia load_tia load_tia sg13_lv_pmos w=20u l=2u ng=4
va_rep vdd_ramp load_rep 0
xl_rep ramp_rep ramp_rep load_rep load_rep sg13_lv_pmos w=20u l=2u ng=4
va_agc ramp_agc load_agc 0
xl_agc load_agc load_agc 0 0 sg13_lv_nmos w=10u l=2u ng=2
va_lim1 ramp_lim1 load_lim1 0
xl_lim1 load_lim1 load_lim1 0 0 sg13_lv_nmos w=10u l=2u ng=2
va_cml ramp_cml load_cml 0
xl_cml load_cml load_cml 0 0 sg13_lv_nmos w=10u l=2u ng=2
xl_lim2 ramp_lim2 ramp_lim2 0 0 sg13_lv_nmos w=10u l=2u ng=2
xl_lim3 ramp_lim3 ramp_lim3 0 0 sg13_lv_nmos w=10u l=2u ng=2
xl_dac ramp_dac ramp_dac 0 0 sg13_lv_nmos w=10u l=2u ng=2

.control
set num_threads=1

* Operating point at 0.5 V on every output
op
let ibp_tia_ua = -i(vo_tia) * 1e6
let ibp_rep_ua = -i(vo_rep) * 1e6
let ib_agc_ua = -i(vo_agc) * 1e6
let ib_lim1_ua = -i(vo_lim1) * 1e6
let ib_lim2_ua = -i(vo_lim2) * 1e6
let ib_lim3_ua = -i(vo_lim3) * 1e6
let ib_dac_ua = -i(vo_dac) * 1e6
let ib_cml_ua = -i(vo_cml) * 1e6
let supply_ua = -i(vsupply) * 1e6
let iref_pin_v = v(iref)
let wake_v = v(xsweep.wake)
print ibp_tia_ua ibp_rep_ua ib_agc_ua ib_lim1_ua ib_lim2_ua ib_lim3_ua ib_dac_ua ib_cml_ua
print supply_ua iref_pin_v wake_v

* Sweep temperature
dc temp -40 85 5
let lim1 = -i(vo_lim1) * 1e6
let agc = -i(vo_agc) * 1e6
meas dc lim1_cold find lim1 at=-40
meas dc lim1_room find lim1 at=25
meas dc lim1_hot find lim1 at=85
meas dc agc_cold find agc at=-40
meas dc agc_hot find agc at=85

* Ramp the supply from 0 V
tran 2n 3u
let ramp_lim1 = i(va_lim1) * 1e6
let ramp_agc = i(va_agc) * 1e6
let ramp_tia = i(va_tia) * 1e6
meas tran lim1_final find ramp_lim1 at=3u
meas tran agc_final find ramp_agc at=3u
meas tran tia_final find ramp_tia at=3u
meas tran lim1_settled when ramp_lim1=$&lim1_final*0.98 rise=1
print lim1_final agc_final tia_final lim1_settled

* Sweep the sinks at 1.08 V
alter vsupply dc=1.08
dc vsink 0.2 0.83 0.01
let tia = -i(vo_tia) * 1e6
let rep = -i(vo_rep) * 1e6
meas dc tia_min min tia
meas dc tia_max max tia
meas dc rep_min min rep
meas dc rep_max max rep
let sink_spread_pct = 100 * (max(tia_max, rep_max) - min(tia_min, rep_min)) / 20
print sink_spread_pct

* Sweep the sources at 1.08 V
dc vsource 0.2 0.83 0.01
let agc = -i(vo_agc) * 1e6
let lim1 = -i(vo_lim1) * 1e6
let cml = -i(vo_cml) * 1e6
meas dc agc_min min agc
meas dc agc_max max agc
meas dc cml_min min cml
meas dc cml_max max cml
meas dc lim1_min min lim1
meas dc lim1_max max lim1
let source_spread_pct = 100 * (max(agc_max, cml_max) - min(agc_min, cml_min)) / 20
let lim1_spread_pct = 100 * (lim1_max - lim1_min) / lim1_max
print source_spread_pct lim1_spread_pct

.endc
.end
