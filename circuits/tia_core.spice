* TIA core

.subckt tia_core in fb out mfg ibp fastb vdd vss

* amplifier
* w 80u with M1b's 40u: Vov near 0.2 V at 3.75 mA, gm about 33 mS
xm1 out in vss vss sg13_lv_nmos w=80u l=0.13u ng=16
* 640u/1.2u: Vov near 0.3 V keeps the load saturated at ss_hot, where 200u/0.5u sat at the edge of triode
* with 0.7 mS of gds. 800u/1.5u gave 2% more bandwidth, but its 9.6 pF of gate took the start-up to 955 ns
xm2 out pg vdd vdd sg13_lv_pmos w=640u l=1.2u ng=32

* segments of half M1 and half the load, on in both ranges
* They were switched in with the fast range, which moved the dark level 65 mV for about 1 us at every change
* of range. Always on, they cost 1.5 mW a core, lift the 150 Mb/s bandwidth and leave the range switch no current
xm1b d1b in vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* Cascode with its gate on VDD: it keeps M1b's Cgd off the input. Without it the fast range lost 10 MHz at ss_hot
xm1s out vdd d1b vss sg13_lv_nmos w=80u l=0.13u ng=16                  $ Vgs near 0.45 V leaves M1b 0.6 V of Vds
xm2b out pg vdd vdd sg13_lv_pmos w=320u l=1.2u ng=16

* load bias
* w 9.1u: 1/70 of the load at 40 uA. Its gate area, 11 times the first 1.49u/0.5u diode's, and the halved
* mirror ratio cut the bias path's 1/f noise at the input
xm3 ibp ibp vdd vdd sg13_lv_pmos w=9.1u l=1.2u ng=1
* 7.8 kOhm into Cb and the loads' 9 pF of gate filter the diode and bias noise above 1.8 MHz. 10 kOhm took the
* start-up at ss_hot from 814 to 951 ns on the schematic once the segment's gate joined pg, and 7.8 kOhm gave 874 ns.
* Cb also holds the gate against the load's Cgd, which would feed the output back into it
xrb ibp pg vss rppd w=0.5u l=15u b=0
xcb pg vdd cap_cmim w=55u l=35u

* feedback
* 7.5 squares: 2.0 kOhm, and Zt about 1.9 kOhm in the loop
xrf out fb vss rppd w=2u l=15u b=0
* w 320u: Rf||Mf reaches 0.5 kOhm at ss_cold with the gate 50 mV above the AGC's floor, and the bandwidth
* still holds at ss_hot, which at 1200u fell to 84 MHz
xmf out mfg fb fb sg13_lv_pmos w=320u l=0.13u ng=64

* second feedback range, switched in by fastb low for 250 Mb/s
* 7 squares and the switch: 2.0 kOhm in parallel with Rf gives about 0.86 kOhm at tt. 5.85 squares gave 9%
* more bandwidth and 3% more noise; 8 squares left 6% of the bandwidth's margin at ss_hot
xrf2 out fsw vss rppd w=2u l=14u b=0
* PMOS with its n-well on the input side, as Mf: the dark level, 0.55 to 0.8 V, leaves an NMOS from VDD too
* little overdrive at ss_cold. 100u keeps its on-resistance small against the 1.9 kOhm of the branch
xms fsw fastb fb fb sg13_lv_pmos w=100u l=0.13u ng=20

* Add 1.5 pF at the output to raise the loop Q towards 0.6. The photodiode
* pole alone gives 20% less bandwidth.
xco out vss cap_cmim w=31u l=31u

.ends tia_core
