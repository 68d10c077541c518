* AGC loop

.subckt agc vtia vrep vagc run runb ib fast vdd vss

* bias
* Every mirror is built from 1 um fingers at l=2u, so each finger carries 1 uA.
xmb0 ib ib vss vss sg13_lv_nmos w=20u l=2u ng=20                        $ 20 uA from the bias block
xmte tail ib vss vss sg13_lv_nmos w=2u l=2u ng=2                        $ 2 uA, with xcc sets the loop crossover
* The fast range's Mf opens less for the same swing, so the loop gain falls. A second 2 uA tail doubles the
* amplifier's gm and slew there, which brought the acquisition at ff_hot from 0.352 to 0.276 us on the schematic
xmtes tail fast tail_fast vss sg13_lv_nmos w=2u l=0.13u ng=1             $ switch, on with fast high
xmtef tail_fast ib vss vss sg13_lv_nmos w=2u l=2u ng=2                  $ 2 uA more in the fast range
xmtd detector_tail ib vss vss sg13_lv_nmos w=10u l=2u ng=10             $ 10 uA, detector fast against a bit
xmpd detector_out ib vss vss sg13_lv_nmos w=2u l=2u ng=2                $ 2 uA, turns the discharge off
xmlim attack ib vss vss sg13_lv_nmos w=20u l=2u ng=20                   $ caps the attack at 20 uA
xmsk step_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=2                   $ 2 uA into the PMOS mirror
xmsp step_bias step_bias vdd vdd sg13_lv_pmos w=2u l=2u ng=2            $ PMOS mirror input
xmst threshold step_bias vdd vdd sg13_lv_pmos w=1.15u l=2u ng=1         $ 1.15 uA step and droop current

* negative peak detector
xmd1 detector_mirror hold detector_tail vss sg13_lv_nmos w=20u l=0.5u ng=4   $ weak inversion, works down to the ones level
xmd2 detector_out vtia detector_tail vss sg13_lv_nmos w=20u l=0.5u ng=4      $ same as xmd1
xmd3 detector_mirror detector_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  $ mirror load
xmd4 detector_out detector_mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1     $ same as xmd3
* Keep the switch narrow. The comparator's output cannot fall below its tail, near 0.3 V at fast MOS and 85 C,
* where a 2 um switch leaked more than the droop and held the detector 80 mV below the ones. A longer
* switch leaks more there, because the kit's threshold falls with length.
xmdis hold detector_out attack vss sg13_lv_nmos w=1u l=0.13u ng=1            $ switch in series with the attack limit
* The droop of 1.15 uA into 1.35 pF (0.85 mV/ns) lets the held level follow the ones up during acquisition. A
* slower droop lets the gate overshoot its setting, and a faster one moves the gate during runs of zeros.
xchold hold vss cap_cmim w=30u l=30u                                         $ 1.35 pF

* threshold step
* The step is 1.15 uA from IREF through rppd, so it tracks Rf and the loop engages near 75 uA over corners.
xrstep threshold hold vss rppd w=0.5u l=221u b=0                             $ about 115 kOhm, a swing near 150 mV at 300 uA

* error amplifier
* A symmetrical OTA, so that the gate can be pulled to the output sink's saturation, well below the pair's tail.
xme1 fold_sink vrep tail vss sg13_lv_nmos w=8u l=0.5u ng=2                  $ weak inversion: the tail keeps its headroom at ss_cold
xme2 fold_source threshold tail vss sg13_lv_nmos w=8u l=0.5u ng=2           $ same as xme1
xme3 fold_sink fold_sink vdd vdd sg13_lv_pmos w=2u l=1u ng=1                 $ PMOS diode
xme4 fold_source fold_source vdd vdd sg13_lv_pmos w=2u l=1u ng=1             $ same as xme3
xme5 sink_mirror fold_sink vdd vdd sg13_lv_pmos w=2u l=1u ng=1               $ 1:1 copy into the NMOS mirror
xme6 vagc fold_source vdd vdd sg13_lv_pmos w=2u l=1u ng=1                    $ 1:1 source onto the gate
xme7 sink_mirror sink_mirror vss vss sg13_lv_nmos w=2u l=2u ng=2             $ NMOS diode
xme8 vagc sink_mirror vss vss sg13_lv_nmos w=2u l=2u ng=2                    $ output sink, floor near 0.1 V
xcc vagc vss cap_cmim w=50u l=50u                                            $ 3.7 pF, crossover near 3 MHz at 300 uA, slow against the detector ripple

* acquisition assist
* Pull the gate down while a one lies more than about 50 mV below the regulated ones level, and stop the
* detector meanwhile, so that the held level never falls below the ones it will have to follow back up.
xrsh vrep assist_ref vss rppd w=0.5u l=192u b=0                              $ 200 mV below vrep at 2 uA
xmsh assist_ref ib vss vss sg13_lv_nmos w=2u l=2u ng=2                       $ 2 uA
xmtb assist_tail step_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=20             $ 20 uA
xma1 assist vtia assist_tail assist_tail sg13_lv_pmos w=20u l=0.5u ng=4      $ PMOS pair: vtia clips near 0.12 V
xma2 vss assist_ref assist_tail assist_tail sg13_lv_pmos w=20u l=0.5u ng=4   $ same as xma1
* Take the first 10 uA before the mirror, so the assist is dead at the regulated ones level at every corner.
xmth assist ib vss vss sg13_lv_nmos w=10u l=2u ng=10                         $ 10 uA dead zone
xmn1 assist assist vss vss sg13_lv_nmos w=2u l=0.5u ng=1                     $ mirror input
xmn2 vagc assist vss vss sg13_lv_nmos w=12u l=0.5u ng=1                      $ up to 60 uA on the gate
xmn3 detector_out assist vss vss sg13_lv_nmos w=6u l=0.5u ng=1               $ 30 uA beats the detector's 10 uA

* rest clamp
* A copy of Mf's kind and length senses the gate against the dark level, so that the rest follows Mf's own
* threshold over process and temperature. Below the rest the copy carries more than its 1 uA reference and
* the pull-down is off; above it the pull-down sinks up to 6 uA against the amplifier's 2 uA.
xmrs rest_source step_bias vdd vdd sg13_lv_pmos w=4u l=2u ng=4              $ 4 uA lifts the copy's source
xrrs rest_source vrep vss rppd w=0.5u l=52u b=0                              $ 27 kOhm, about 0.09 V above the dark level
xmr rest_sense vagc rest_source rest_source sg13_lv_pmos w=60u l=0.13u ng=12  $ Mf's finger and length, 3/16 of its width
xmrk rest_sense rest_sense vss vss sg13_lv_nmos w=1u l=1u ng=1               $ mirror input
xmrm rest_node rest_sense vss vss sg13_lv_nmos w=1u l=1u ng=1                $ 1:1 copy of the sense current
xmri rest_node step_bias vdd vdd sg13_lv_pmos w=1u l=2u ng=1                 $ 1 uA reference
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
cw_fold_sink fold_sink vss 2f
cw_fold_source fold_source vss 2f
cw_sink_mirror sink_mirror vss 2f
cw_assist_ref assist_ref vss 3f
cw_assist_tail assist_tail vss 3f
cw_assist assist vss 3f
cw_clamp clamp vss 1f
cw_rest_source rest_source vss 3f
cw_rest_sense rest_sense vss 2f
cw_rest_node rest_node vss 2f
cw_vagc vagc vss 10f

.ends agc
