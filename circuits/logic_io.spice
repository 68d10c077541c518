* Logic interface

.subckt logic_io rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_in comp_in rate_in
+ d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b hs hsb cclk rst rstb run runb comp fast fastb vdd vss

* DAC switch drivers
* Each bit is inverted once for dKb and again for dK, so dK lags dKb by one
* gate delay. The DAC switches are small and the 40 ns clock leaves ample time.
xn_d0b d0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d0b d0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d0 d0 d0b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d0 d0 d0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges
xn_d1b d1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d1b d1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d1 d1 d1b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d1 d1 d1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges
xn_d2b d2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d2b d2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d2 d2 d2b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d2 d2 d2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges
xn_d3b d3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d3b d3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d3 d3 d3b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d3 d3 d3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges
xn_d4b d4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d4b d4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d4 d4 d4b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d4 d4 d4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges
xn_d5b d5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives a few fF
xp_d5b d5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_d5 d5 d5b vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_d5 d5 d5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges

* Half-step driver
xn_hsb hsb half vss vss sg13_lv_nmos w=0.3u l=0.13u                    $ unit inverter
xp_hsb hsb half vdd vdd sg13_lv_pmos w=0.6u l=0.13u                    $ twice NMOS for equal edges
xn_hs hs hsb vss vss sg13_lv_nmos w=0.3u l=0.13u                       $ unit inverter
xp_hs hs hsb vdd vdd sg13_lv_pmos w=0.6u l=0.13u                       $ twice NMOS for equal edges

* Comparator clock driver
* The output stage drives about 50 fF of StrongARM clock gates with edges
* under 100 ps at ss_cold, and the first stage is tapered by four.
xn_cclk_mid cclk_mid cclk_in vss vss sg13_lv_nmos w=0.8u l=0.13u       $ quarter of output stage
xp_cclk_mid cclk_mid cclk_in vdd vdd sg13_lv_pmos w=1.6u l=0.13u       $ twice NMOS for equal edges
xn_cclk cclk cclk_mid vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2         $ 50 fF in under 100 ps at ss_cold
xp_cclk cclk cclk_mid vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4         $ twice NMOS for equal edges

* Reset drivers
xn_rst rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter, drives the reference switch
xp_rst rst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges
xn_rstb rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u                   $ unit inverter
xp_rstb rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u                   $ twice NMOS for equal edges

* AGC run gate
xn_runb_a runb agc_en run_stack vss sg13_lv_nmos w=0.6u l=0.13u        $ series pair, doubled for unit pull-down
xn_runb_b run_stack rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u          $ series pair, doubled for unit pull-down
xp_runb_a runb agc_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ parallel pull-up, unit PMOS
xp_runb_b runb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ parallel pull-up, unit PMOS
xn_run run runb vss vss sg13_lv_nmos w=0.3u l=0.13u                    $ unit inverter
xp_run run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u                    $ twice NMOS for equal edges

* Comparator output buffer
xn_comp_mid comp_mid comp_in vss vss sg13_lv_nmos w=0.3u l=0.13u       $ unit inverter, light load on the latch
xp_comp_mid comp_mid comp_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ twice NMOS for equal edges
xn_comp comp comp_mid vss vss sg13_lv_nmos w=0.3u l=0.13u              $ unit inverter
xp_comp comp comp_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ twice NMOS for equal edges

* Range drivers
* Both lines change only during reset, so small inverters do. fastb carries about 0.6 pF of switch gates in
* the two cores, fast the bias block's DAC half switch and the AGC's second tail
xn_fastb fastb rate_in vss vss sg13_lv_nmos w=1u l=0.13u                  $ 0.6 pF within about 10 ns
xp_fastb fastb rate_in vdd vdd sg13_lv_pmos w=2u l=0.13u                  $ twice NMOS for equal edges
xn_fast fast fastb vss vss sg13_lv_nmos w=1u l=0.13u                      $ as fastb's, a few fF of gates
xp_fast fast fastb vdd vdd sg13_lv_pmos w=2u l=0.13u                      $ twice NMOS for equal edges

* Wire loads
cw_cclk_mid cclk_mid vss 2f                                            $ wire
cw_run_stack run_stack vss 0.5f                                        $ wire
cw_comp_mid comp_mid vss 1f                                            $ wire

.ends logic_io
