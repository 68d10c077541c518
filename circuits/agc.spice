* AGC loop

.subckt agc vtia vagc run runb ib vdd vss

* bias from ib
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
* 10 uA detector tail, fast enough to slew the discharge gate within a bit
xmtd td ib vss vss sg13_lv_nmos w=1u l=1u ng=1
* 4 uA error amplifier tail, pair in weak inversion
xmte te ib vss vss sg13_lv_nmos w=0.4u l=1u ng=1
* 5 uA into the step mirror
xmsk pb ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xmpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
* 0.5 uA droop current, which also forms the threshold step in xrstep
xmpu vthr pb vdd vdd sg13_lv_pmos w=0.2u l=2u ng=1

* negative peak detector
xmd1 dd vhold td vss sg13_lv_nmos w=4u l=0.5u ng=1
xmd2 dout vtia td vss sg13_lv_nmos w=4u l=0.5u ng=1
xmd3 dd dd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmd4 dout dd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* small and long to limit the attack current and the overshoot below the ones level
xmdis vhold dout vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* 1 pF: 0.5 mV/ns of droop
xchold vhold vss cap_cmim w=26u l=26u

* threshold step
* 150 kOhm at 0.5 uA: 75 mV above the held ones level
xrstep vthr vhold vss rppd w=0.5u l=295u b=0

* mean of vtia
* 100 kOhm and 1.5 pF: 150 ns
xrmean vtia vmean vss rppd w=0.5u l=196u b=0
xcmean vmean vss cap_cmim w=31u l=31u

* error amplifier
* vthr on the diode side, so vagc falls when vthr drops below vmean
xme1 ed vthr te vss sg13_lv_nmos w=10u l=0.5u ng=2
xme2 vagc vmean te vss sg13_lv_nmos w=10u l=0.5u ng=2
xme3 ed ed vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xme4 vagc ed vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* 2 pF: loop crossover near 3 MHz at 300 uA
xcc vagc vss cap_cmim w=36u l=36u

* reset
xmoff vagc run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpn vtia runb vhold vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpp vtia run vhold vdd sg13_lv_pmos w=2u l=0.13u ng=1

* wire
cw_td td vss 3f
cw_te te vss 3f
cw_pb pb vss 2f
cw_dd dd vss 2f
cw_dout dout vss 2f
cw_vhold vhold vss 5f
cw_vthr vthr vss 5f
cw_vmean vmean vss 5f
cw_ed ed vss 2f
cw_vagc vagc vss 10f

.ends agc
