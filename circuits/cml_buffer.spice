* CML output buffer

.subckt cml_buffer inp inn outp outn ib vdd vss

* Bias diode
xmd ib ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1          $ unit of both tails at 20 uA

* Predriver
* Its loads drop 0.31 V at ss_hot, more than the limiter stages, for the gain that the 4 uA eye needs in the
* fast range at ff_hot. That leaves the output tail 80 mV above saturation at ss_hot with the stage balanced.
xrpp vdd prep vss rppd w=4u l=4.6u b=0                    $ 320 ohm, a gain of 2.2 at ff_hot
xrpn vdd pren vss rppd w=4u l=4.6u b=0
xm1 pren inp tailpre vss sg13_lv_nmos w=40u l=0.13u ng=8   $ two thirds of a limiter pair, to keep stage 3 fast
xm2 prep inn tailpre vss sg13_lv_nmos w=40u l=0.13u ng=8
xmtpre tailpre ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=95    $ 2 mA at the tail Vds

* Output stage
xrop vdd outp vss rppd w=20u l=3.58u b=0                   $ 50 ohm back termination, wide for 6 mA
xron vdd outn vss rppd w=20u l=3.58u b=0
xm3 outp pren tailout vss sg13_lv_nmos w=300u l=0.13u ng=60   $ near moderate inversion for a gain of 0.9, the predriver drives its gates
xm4 outn prep tailout vss sg13_lv_nmos w=300u l=0.13u ng=60
xmtout tailout ib vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=270   $ 6 mA switched, 5.6 mA balanced, at tt

* Wire loads
cwpp prep vss 10f                                          $ wire
cwpn pren vss 10f                                          $ wire
cwtp tailpre vss 5f                                        $ wire
cwto tailout vss 10f                                       $ wire
cwop outp vss 20f                                          $ wire to the pad
cwon outn vss 20f                                          $ wire to the pad
cwb ib vss 5f                                              $ wire
.ends
