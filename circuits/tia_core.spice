* TIA core

.subckt tia_core in fb out mfg ibp vdd vss

* amplifier
* w 80u: Vov near 0.2 V at 2.5 mA, gm about 22 mS
xm1 out in vss vss sg13_lv_nmos w=80u l=0.13u ng=16
* l 0.5u: low gds at 0.35 V of Vsd, ng 40 keeps fingers at 5 um
xm2 out pg vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40

* load bias
* w 1.49u: 1/134 of the load, which sits at lower Vsd than the diode, so 20 uA gives 2.5 mA
xm3 ibp ibp vdd vdd sg13_lv_pmos w=1.49u l=0.5u ng=1
* 31 kOhm and 1.8 pF filter the diode and bias noise above 2 MHz
xrb ibp pg vss rppd w=0.5u l=60u b=0
xcb pg vdd cap_cmim w=35u l=35u

* feedback
* 7.5 squares: 2.0 kOhm, Zt 1.85 kOhm with the loop gain of about 20
xrf out fb vss rppd w=2u l=15u b=0
* w 320u: Rf||Mf reaches 0.5 kOhm at ss_cold with the gate 50 mV above the AGC's floor, and the bandwidth
* still holds at ss_hot, which at 1200u fell to 84 MHz
xmf out mfg fb fb sg13_lv_pmos w=320u l=0.13u ng=64

* Add 1.5 pF at the output to raise the loop Q towards 0.6. The photodiode
* pole alone gives 20% less bandwidth.
xco out vss cap_cmim w=31u l=31u

.ends tia_core
