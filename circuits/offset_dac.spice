* Offset DAC

.subckt offset_dac outp outn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b hs hsb ib vdd vss

* Reference diode
xmd ib ib vss vss sg13_lv_nmos w=1u l=5u ng=1 m=9   $ 9 units, so one code is 0.25 uA at the input through the stage 1 gm

* Bit 0
xs0n outn d0 cell0 vss sg13_lv_nmos w=0.3u l=0.26u ng=1   $ one 0.3 um finger per unit, so every cell node sits alike
xs0p outp d0b cell0 vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xu0_1 cell0 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
cw0 cell0 vss 2f                                       $ wire

* Bit 1
xs1n outn d1 cell1 vss sg13_lv_nmos w=0.6u l=0.26u ng=2   $ one 0.3 um finger per unit, so every cell node sits alike
xs1p outp d1b cell1 vss sg13_lv_nmos w=0.6u l=0.26u ng=2
xu1_1 cell1 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
xu1_2 cell1 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cw1 cell1 vss 3f                                       $ wire

* Bit 2
xs2n outn d2 cell2 vss sg13_lv_nmos w=1.2u l=0.26u ng=4   $ one 0.3 um finger per unit, so every cell node sits alike
xs2p outp d2b cell2 vss sg13_lv_nmos w=1.2u l=0.26u ng=4
xu2_1 cell2 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
xu2_2 cell2 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu2_3 cell2 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu2_4 cell2 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cw2 cell2 vss 4f                                       $ wire

* Bit 3
xs3n outn d3 cell3 vss sg13_lv_nmos w=2.4u l=0.26u ng=8   $ one 0.3 um finger per unit, so every cell node sits alike
xs3p outp d3b cell3 vss sg13_lv_nmos w=2.4u l=0.26u ng=8
xu3_1 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
xu3_2 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_3 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_4 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_5 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_6 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_7 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu3_8 cell3 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cw3 cell3 vss 5f                                       $ wire

* Bit 4
xs4n outn d4 cell4 vss sg13_lv_nmos w=4.8u l=0.26u ng=16   $ one 0.3 um finger per unit, so every cell node sits alike
xs4p outp d4b cell4 vss sg13_lv_nmos w=4.8u l=0.26u ng=16
xu4_1 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
xu4_2 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_3 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_4 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_5 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_6 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_7 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_8 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_9 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_10 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_11 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_12 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_13 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_14 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_15 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu4_16 cell4 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cw4 cell4 vss 6f                                       $ wire

* Bit 5
xs5n outn d5 cell5 vss sg13_lv_nmos w=9.6u l=0.26u ng=32   $ one 0.3 um finger per unit, so every cell node sits alike
xs5p outp d5b cell5 vss sg13_lv_nmos w=9.6u l=0.26u ng=32
xu5_1 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1   $ long L for 2 % unit matching
xu5_2 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_3 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_4 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_5 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_6 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_7 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_8 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_9 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_10 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_11 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_12 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_13 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_14 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_15 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_16 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_17 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_18 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_19 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_20 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_21 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_22 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_23 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_24 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_25 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_26 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_27 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_28 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_29 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_30 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_31 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
xu5_32 cell5 ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cw5 cell5 vss 7f                                       $ wire

* Balance unit for code 32
xsbal outp vdd cellbal vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xubal cellbal ib vss vss sg13_lv_nmos w=1u l=5u ng=1
cwbal cellbal vss 2f                                        $ wire

* Half step
xshp outp hs cellhalf vss sg13_lv_nmos w=0.3u l=0.52u ng=1
xshn outn hsb cellhalf vss sg13_lv_nmos w=0.3u l=0.52u ng=1
xuhalf cellhalf ib vss vss sg13_lv_nmos w=1u l=12.2u ng=1      $ long L for half the unit current
cwhalf cellhalf vss 2f                                      $ wire

* Balance for the half step
xsfix outp vdd cellfix vss sg13_lv_nmos w=0.3u l=0.52u ng=1
xufix cellfix ib vss vss sg13_lv_nmos w=1u l=10u ng=1
cwfix cellfix vss 2f                                        $ wire

* Wire loads
cwp outp vss 10f                                            $ wire
cwn outn vss 10f                                            $ wire
cwb ib vss 20f                                              $ wire
.ends
