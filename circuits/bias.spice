* Bias generator
.subckt bias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd vss

* NMOS input, self-biased cascode
* The iref pin is the cascode gate and sits one rppd drop above the bottom
* gates, so the bottom devices get about 0.13 V of Vds with no extra branch.
xrn iref ngate vss rppd w=1u l=25u b=0                                  $ 6.5 kOhm, 0.13 V at 20 uA
xmn_refc ngate iref sn_ref vss sg13_lv_nmos w=40u l=1u ng=8             $ wide: low Vgs keeps 0.2 V compliance
xmn_ref sn_ref ngate vss vss sg13_lv_nmos w=20u l=2u ng=4               $ weak inversion, Vdsat under 0.1 V
xcdec_ngate ngate vss cap_cmim w=15u l=15u                               $ 0.34 pF, quiets the gate line

* Sinks into the TIA cores
xmn_tiac ibp_tia iref sn_tia vss sg13_lv_nmos w=80u l=1u ng=16          $ twice the reference cascode
xmn_tia sn_tia ngate vss vss sg13_lv_nmos w=40u l=2u ng=8               $ 2:1, 40 uA slews the load gate at power-up
xmn_repc ibp_rep iref sn_rep vss sg13_lv_nmos w=80u l=1u ng=16          $ twice the reference cascode
xmn_rep sn_rep ngate vss vss sg13_lv_nmos w=40u l=2u ng=8               $ 2:1 with reference

* PMOS reference, self-biased cascode
xmn_pc pcas iref sn_p vss sg13_lv_nmos w=40u l=1u ng=8                  $ same as reference cascode
xmn_p sn_p ngate vss vss sg13_lv_nmos w=20u l=2u ng=4                   $ 1:1 with reference
xrp pgate pcas vss rppd w=1u l=25u b=0                                  $ 6.5 kOhm, 0.13 V of Vsd for the bottoms
xmp_refc pgate pcas sp_ref vdd sg13_lv_pmos w=40u l=1u ng=8             $ wide: low Vsg keeps VDD-0.25 V compliance
xmp_ref sp_ref pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4               $ weak to moderate inversion, L for low DIBL
xcdec_pgate pgate vdd cap_cmim w=15u l=15u                               $ 0.34 pF, holds Vsg against supply ripple

* Sources into the blocks
xmp_agcc ib_agc pcas sp_agc vdd sg13_lv_pmos w=40u l=1u ng=8            $ same as reference cascode
xmp_agc sp_agc pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4               $ 1:1 with reference
xmp_lim2c ib_lim2 pcas sp_lim2 vdd sg13_lv_pmos w=40u l=1u ng=8         $ same as reference cascode
xmp_lim2 sp_lim2 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4             $ 1:1 with reference
xmp_lim3c ib_lim3 pcas sp_lim3 vdd sg13_lv_pmos w=40u l=1u ng=8         $ same as reference cascode
xmp_lim3 sp_lim3 pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4             $ 1:1 with reference
* The DAC reference is two halves. In the fast range, whose transimpedance is about half, fast turns one half
* off, so that the DAC's step referred to the input stays near 0.25 uA and the DAC cells stay as they are.
xmp_dacc ib_dac pcas sp_dac vdd sg13_lv_pmos w=20u l=1u ng=4            $ half of the reference cascode
xmp_dac sp_dac pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2               $ 1:2 with reference, always on
xmp_dachc dac_sw pcas sp_dach vdd sg13_lv_pmos w=20u l=1u ng=4          $ half of the reference cascode
xmp_dach sp_dach pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2             $ 1:2 with reference, the switched half
xmp_dacs ib_dac fast dac_sw vdd sg13_lv_pmos w=4u l=0.13u               $ on with fast low, in series with one half
xmp_cmlc ib_cml pcas sp_cml vdd sg13_lv_pmos w=40u l=1u ng=8            $ same as reference cascode
xmp_cml sp_cml pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4               $ 1:1 with reference

* Constant-gm core
* M1 and M2 sit at L = 1 um with the pair's W/L. That is 59 times the gate
* area of a 0.13 um copy, so their Vth mismatch against the 42 mV across rs
* falls to an eighth. The pair's gm needs a current that rises faster with
* temperature than this core gives with rs all rppd, and a 0.2 kOhm rsil share
* (+3100 ppm/K) sets the balance. The cascodes put M2 about
* 20 mV below the Vds of M1, which leaves the M2 cascode its saturation at
* ss_cold. At 1 um that costs under 2 % of current through DIBL, and rs
* absorbs it.
xmb1 nb nb vss vss sg13_lv_nmos w=115u l=1u ng=23                       $ 115 um2 for matching, pair W/L kept
xmb1c nc nc nb vss sg13_lv_nmos w=80u l=2u ng=16                        $ long and wide: low Vgs keeps nc low
xmb2 m2d nb sb vss sg13_lv_nmos w=460u l=1u ng=92                       $ K = 4 units
xmb2c ab nc m2d vss sg13_lv_nmos w=160u l=2u ng=32                      $ 2 x M1 cascode, sets M2 Vds 20 mV under M1
xrs sb st vss rppd w=2u l=9.1u b=0                                      $ 1.2 kOhm, with rt 20 uA at 27 C
xrt st sr vss rppd w=2u l=5.3u b=0                                      $ 0.7 kOhm
xrt2 sr vss vss rsil w=1u l=29u b=0                                     $ 0.2 kOhm rsil: step within 3.5% from -40 to 85 C at tt, ss and ff
xrb bb ab vss rppd w=1u l=26u b=0                                       $ 6.7 kOhm, splits the room between M3 and the M2 cascode
xmb3 s3 bb vdd vdd sg13_lv_pmos w=40u l=2u ng=8                         $ twice the main mirror: lower Vdsat and better matching
xmb3c bb ab s3 vdd sg13_lv_pmos w=80u l=1u ng=16                        $ twice the main cascode: low Vsg lets ab sit higher
xmb4 s4 bb vdd vdd sg13_lv_pmos w=40u l=2u ng=8                         $ 1:1 into M1
xmb4c nc ab s4 vdd sg13_lv_pmos w=80u l=1u ng=16                        $ same as M3 cascode
xmb5 s5 bb vdd vdd sg13_lv_pmos w=40u l=2u ng=8                         $ 1:1 output to limiter stage 1
xmb5c ib_lim1 ab s5 vdd sg13_lv_pmos w=80u l=1u ng=16                   $ same as M3 cascode
xcdec_bb bb vdd cap_cmim w=15u l=15u                                    $ 0.34 pF, holds Vsg against supply ripple

* Start-up
* While nb is low the weak pull-up lifts wake and the kick device pulls the
* PMOS gates down. Once M1 conducts, the sense device holds wake near ground.
xsu_pull wake vss vdd vdd sg13_lv_pmos w=0.15u l=10u                    $ long: well under 1 uA when idle
xsu_sense wake nb vss vss sg13_lv_nmos w=15u l=1u ng=3                  $ M1 length and density: microamps at Vgs(M1), beats the pull-up
xsu_kick bb wake vss vss sg13_lv_nmos w=0.5u l=0.5u                     $ strong enough to turn the mirror on

* Wire loads
cw_ngate ngate vss 10f                                                  $ wire
cw_pgate pgate vss 10f                                                  $ wire
cw_pcas pcas vss 10f                                                    $ wire
cw_sn_ref sn_ref vss 1f                                                 $ wire
cw_sn_tia sn_tia vss 1f                                                 $ wire
cw_sn_rep sn_rep vss 1f                                                 $ wire
cw_sn_p sn_p vss 1f                                                     $ wire
cw_sp_ref sp_ref vss 1f                                                 $ wire
cw_sp_agc sp_agc vss 1f                                                 $ wire
cw_sp_lim2 sp_lim2 vss 1f                                               $ wire
cw_sp_lim3 sp_lim3 vss 1f                                               $ wire
cw_sp_dac sp_dac vss 1f                                                 $ wire
cw_sp_dach sp_dach vss 1f                                               $ wire
cw_dac_sw dac_sw vss 1f                                                 $ wire
cw_sp_cml sp_cml vss 1f                                                 $ wire
cw_nb nb vss 3f                                                         $ wire
cw_m2d m2d vss 1f                                                       $ wire
cw_nc nc vss 3f                                                         $ wire
cw_ab ab vss 3f                                                         $ wire
cw_bb bb vss 3f                                                         $ wire
cw_sb sb vss 2f                                                         $ wire
cw_st st vss 1f                                                         $ wire
cw_s3 s3 vss 1f                                                         $ wire
cw_s4 s4 vss 1f                                                         $ wire
cw_s5 s5 vss 1f                                                         $ wire
cw_wake wake vss 2f                                                     $ wire

.ends bias
