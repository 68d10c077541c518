Bias generator output currents
.param vdd=1.2
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* Reference current
* A bench source with 10 MOhm and 2 pF of its own, like a source meter on a cable.
iref 0 iref 20u
rref_shunt iref 0 10meg
cref_cable iref 0 2p

* slow range: the whole DAC reference on
vfast fast 0 0

xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd 0 bias

* Loads as in the receiver
* Each output drives the input diode of its block, through a 0 V source where the current is read.
vo_lim1 ib_lim1 lim1_diode 0
xd_lim1 lim1_diode lim1_diode 0 0 sg13_lv_nmos w=16u l=2u ng=2
vo_dac ib_dac dac_diode 0
xd_dac dac_diode dac_diode 0 0 sg13_lv_nmos w=1.02u l=5u ng=1 m=18
xd_lim2 ib_lim2 ib_lim2 0 0 sg13_lv_nmos w=16u l=2u ng=2
xd_lim3 ib_lim3 ib_lim3 0 0 sg13_lv_nmos w=16u l=2u ng=2
xd_agc ib_agc ib_agc 0 0 sg13_lv_nmos w=2u l=1u ng=1
xd_cml ib_cml ib_cml 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
xd_tia ibp_tia ibp_tia vdd vdd sg13_lv_pmos w=1.49u l=0.5u ng=1
xd_rep ibp_rep ibp_rep vdd vdd sg13_lv_pmos w=1.49u l=0.5u ng=1

.control
set num_threads=1
op

* Stage 1 tail bias and the plain IREF copy into the DAC
let lim1_current_ua = i(vo_lim1) * 1e6
let dac_current_ua = i(vo_dac) * 1e6
print lim1_current_ua dac_current_ua
.endc
.end
