* AGC loop

.subckt agc vtia vrep vagc run runb ib fast vdd vss

* bias
* Every mirror is built from 1 um fingers at l=2u, so each finger carries 1 uA.
xmb0 ib ib vss vss sg13_lv_nmos w=20u l=2u ng=20                        $ 20 uA from the bias block
xmte tail_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=2                   $ 2 uA tail, with xcc sets the loop crossover
* The fast range's Mf opens less for the same swing, so the loop gain falls. A second 2 uA tail doubles the
* amplifier's gm and slew there.
xmtes tail_bias fast tail_fast vss sg13_lv_nmos w=2u l=0.13u ng=1       $ switch, on with fast high
xmtef tail_fast ib vss vss sg13_lv_nmos w=2u l=2u ng=2                  $ 2 uA more in the fast range
xmtd detector_tail ib vss vss sg13_lv_nmos w=10u l=2u ng=10             $ 10 uA, detector fast against a bit
xmpd detector_out ib vss vss sg13_lv_nmos w=2u l=2u ng=2                $ 2 uA, turns the discharge off
xmlim attack ib vss vss sg13_lv_nmos w=20u l=2u ng=20                   $ caps the attack at 20 uA

* step mirror
* It feeds the step alone, its input sink is cascoded and its gate is held to VDD. With light the loop turns
* any supply ripple on the step into ripple at vtia, which the dark replica does not make. xmst is 1.3 um
* because the cascode took away about 13% of current that the sink's drain conductance had added.
xmsk step_cascode ib vss vss sg13_lv_nmos w=2u l=2u ng=2                $ 2 uA into the PMOS mirror
xmskc step_bias vrep step_cascode vss sg13_lv_nmos w=2u l=0.5u ng=1     $ gate on the dark level leaves xmsk 0.2 V
xmsp step_bias step_bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2            $ PMOS mirror input
xmst threshold step_bias vdd vdd sg13_lv_pmos w=1.3u l=2u ng=1          $ about 1.2 uA step and droop current
xcsb step_bias vdd cap_cmim w=20u l=20u                                 $ 0.6 pF

* assist and rest mirror
* The assist tail's 20 um gate sits in triode at the regulated level and carried supply ripple into the step
* when both shared one mirror.
xmak aux_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=2                    $ 2 uA
xmap aux_bias aux_bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2              $ PMOS mirror input

* negative peak detector
xmd1 detector_mirror hold detector_tail vss sg13_lv_nmos w=20u l=0.5u ng=4   $ weak inversion, works down to the ones level
xmd2 detector_out vtia detector_tail vss sg13_lv_nmos w=20u l=0.5u ng=4      $ same as xmd1
xmd3 detector_mirror detector_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  $ mirror load
xmd4 detector_out detector_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1     $ same as xmd3
* Keep the switch narrow. The comparator's output cannot fall below its tail, near 0.3 V at fast MOS and 85 C,
* where a 2 um switch leaked more than the droop and held the detector 80 mV below the ones. A longer
* switch leaks more there, because the kit's threshold falls with length.
xmdis hold detector_out attack vss sg13_lv_nmos w=1u l=0.13u ng=1            $ switch in series with the attack limit
* The droop of about 1.2 uA into 1.35 pF (0.9 mV/ns) lets the held level follow the ones up during acquisition. A
* slower droop lets the gate overshoot its setting, and a faster one moves the gate during runs of zeros.
xchold hold vss cap_cmim w=30u l=30u                                         $ 1.35 pF
* Zero runs are shorter in the fast range, so the held level may droop faster there for the same ripple, and it
* follows the ones up sooner as the gate comes down. At slow MOS, 85 C and bcs passives 0.5 uA more left the
* acquisition at 0.34 us against 0.32 us with 1 uA, and 1.5 uA let the pattern ripple fail the row when cold.
xmdb droop_bias droop_bias vdd vdd sg13_lv_pmos w=1u l=2u ng=1               $ diode
xmdbs droop_bias fast droop_fast vss sg13_lv_nmos w=1u l=0.13u ng=1          $ switch, on with fast high
xmdbf droop_fast ib vss vss sg13_lv_nmos w=1u l=2u ng=1                      $ 1 uA
xmdbc hold droop_bias vdd vdd sg13_lv_pmos w=1u l=2u ng=1                    $ 1 uA more droop in the fast range

* threshold step
* The step is about 1.2 uA from IREF through rppd, so it tracks Rf and does not move with VDD, and the loop engages
* at 75 to 90 uA over corners. It is at least 139 mV at 1.32 V (ff_cold): a smaller step opens Mf at lower light,
* and at 100 uA of steady light the photocurrent that Mf then carries raised the supply sensitivity over 50 uA/V.
xrstep threshold hold vss rppd w=0.5u l=247u b=0                             $ about 128 kOhm, a swing near 170 mV at 300 uA

* error amplifier
* A five-transistor amplifier with a PMOS pair. Two matched NMOS followers move vrep and the threshold down by
* 0.17 to 0.35 V into the pair's input range, so that the NMOS mirror can pull the gate down to its floor. In the
* dark the threshold sits a step above vrep, the pair is switched and the tail rises until the output reaches the
* rest clamp at every corner (1.4 uA in the clamp at ff_hot).
xmf1 vdd vrep follow_rep vss sg13_lv_nmos w=8u l=1u ng=2                     $ weak inversion, 8 um2 for matching
xmf2 vdd threshold follow_threshold vss sg13_lv_nmos w=8u l=1u ng=2          $ same as xmf1
xmfs1 follow_rep ib vss vss sg13_lv_nmos w=2u l=2u ng=2                      $ 2 uA
xmfs2 follow_threshold ib vss vss sg13_lv_nmos w=2u l=2u ng=2                $ same as xmfs1
xmtm tail_bias tail_bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2                 $ diode for the tail sinks
xmt tail tail_bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2                       $ 1:1, so 2 uA or 4 uA in the fast range
xme1 mirror follow_threshold tail vdd sg13_lv_pmos w=8u l=0.5u ng=2          $ weak inversion, n-well on VDD lifts the highest output
xme2 vagc follow_rep tail vdd sg13_lv_pmos w=8u l=0.5u ng=2                  $ same as xme1
xme3 mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=2                       $ NMOS diode
xme4 vagc mirror vss vss sg13_lv_nmos w=2u l=2u ng=2                         $ output sink
* Let the held level catch up when the amplifier pulls hard. Three times the pull-down side's current less twice
* the tail flows into hold, which is nothing while the error is under about 30 mV.
xmbs boost mirror vss vss sg13_lv_nmos w=6u l=2u ng=6                        $ 3 x the pull-down side
xmbr boost tail_bias vdd vdd sg13_lv_pmos w=4u l=2u ng=4                     $ 2 x the tail
xmbd boost boost vdd vdd sg13_lv_pmos w=2u l=2u ng=2                         $ diode, takes the excess
xmbc hold boost vdd vdd sg13_lv_pmos w=2u l=2u ng=2                          $ excess into hold, up to the tail
* With the larger step 3.7 pF let the gate overshoot during acquisition until 0.34 us at slow MOS, and at 2.6 pF
* the fast range's swing never settled within 10% at -40 C.
xcc vagc vss cap_cmim w=47u l=47u                                            $ 3.3 pF, crossover 2 to 4 MHz at 300 uA, slow against the detector ripple

* acquisition assist
* Pull the gate down while a one lies more than about 30 mV below the regulated ones level, and stop the
* detector meanwhile, so that the held level never falls below the ones it will have to follow back up.
xrsh vrep assist_ref vss rppd w=0.5u l=192u b=0                              $ 200 mV below vrep at 2 uA
xmsh assist_ref ib vss vss sg13_lv_nmos w=2u l=2u ng=2                       $ 2 uA
xmtb assist_tail aux_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=20              $ 20 uA
xma1 assist vtia assist_tail assist_tail sg13_lv_pmos w=20u l=0.5u ng=4      $ PMOS pair: vtia clips near 0.12 V
xma2 vss assist_ref assist_tail assist_tail sg13_lv_pmos w=20u l=0.5u ng=4   $ same as xma1
* Take the first 10 uA before the mirror, so the assist is dead at the regulated ones level at every corner. The
* mirror is short because the kit's threshold falls with length: at l=0.5u the output leaked 0.37 uA onto the
* gate at ff_hot, which held the threshold 19 mV off vrep and slowed the acquisition there.
xmth assist ib vss vss sg13_lv_nmos w=10u l=2u ng=10                         $ 10 uA dead zone
xmn1 assist assist vss vss sg13_lv_nmos w=2u l=0.13u ng=1                    $ mirror input
xmn2 vagc assist vss vss sg13_lv_nmos w=12u l=0.13u ng=1                     $ up to 60 uA on the gate
xmn3 detector_out assist vss vss sg13_lv_nmos w=6u l=0.13u ng=1              $ 30 uA beats the detector's 10 uA

* rest clamp
* A copy of Mf's kind and length senses the gate against the dark level, so that the rest follows Mf's own
* threshold over process and temperature. Below the rest the copy carries more than its 1 uA reference and
* the pull-down is off; above it the pull-down sinks up to 6 uA against the amplifier's 2 uA.
xmrs rest_source aux_bias vdd vdd sg13_lv_pmos w=4u l=2u ng=4               $ 4 uA lifts the copy's source
xrrs rest_source vrep vss rppd w=0.5u l=52u b=0                              $ 27 kOhm, about 0.09 V above the dark level
xmr rest_sense vagc rest_source rest_source sg13_lv_pmos w=60u l=0.13u ng=12  $ Mf's finger and length, 3/16 of its width
xmrk rest_sense rest_sense vss vss sg13_lv_nmos w=1u l=1u ng=1               $ mirror input
xmrm rest_node rest_sense vss vss sg13_lv_nmos w=1u l=1u ng=1                $ 1:1 copy of the sense current
xmri rest_node aux_bias vdd vdd sg13_lv_pmos w=1u l=2u ng=1                  $ 1 uA reference
xmrj rest_node rest_node vss vss sg13_lv_nmos w=1u l=1u ng=1                 $ takes the reference less the copy
xmrp vagc rest_node clamp vss sg13_lv_nmos w=6u l=1u ng=6                    $ 6 x: brings the gate down from VDD in 0.6 us
xmcs clamp run vss vss sg13_lv_nmos w=4u l=0.13u ng=1                        $ opens while run is low

* reset
xmoff vagc run vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                        $ holds the gate at VDD
xmpn vtia runb hold vss sg13_lv_nmos w=1u l=0.13u ng=1                       $ precharge the detector to vtia
xmpp vtia run hold vdd sg13_lv_pmos w=2u l=0.13u ng=1                        $ PMOS half near 0.8 V

* wire
cw_tail tail vss 3f
cw_tail_fast tail_fast vss 1f
cw_detector_tail detector_tail vss 3f
cw_step_bias step_bias vss 3f
cw_detector_mirror detector_mirror vss 2f
cw_detector_out detector_out vss 3f
cw_attack attack vss 2f
cw_hold hold vss 5f
cw_threshold threshold vss 5f
cw_follow_rep follow_rep vss 2f
cw_follow_threshold follow_threshold vss 2f
cw_tail_bias tail_bias vss 2f
cw_mirror mirror vss 2f
cw_assist_ref assist_ref vss 3f
cw_assist_tail assist_tail vss 3f
cw_assist assist vss 3f
cw_clamp clamp vss 1f
cw_rest_source rest_source vss 3f
cw_rest_sense rest_sense vss 2f
cw_rest_node rest_node vss 2f
cw_vagc vagc vss 10f
cw_step_cascode step_cascode vss 1f
cw_aux_bias aux_bias vss 3f

.ends agc
