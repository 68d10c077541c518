* Limiter stage

* Stages 2 and 3. The cross-coupled pair gives the gain boost that they need, because their load
* drop is held to 0.2 V at rppd wcs.
.subckt limiter_stage inp inn outp outn ib vdd vss

* Loads
xrp vdd outp vss rppd w=1u l=2.67u b=0               $ 0.2 V drop at wcs with 0.25 mA per side
xrn vdd outn vss rppd w=1u l=2.67u b=0


* Input pair and tail
xm1 outn inp tail vss sg13_lv_nmos w=60u l=0.13u ng=12    $ gain against bandwidth with 0.2 V of load drop
xm2 outp inn tail vss sg13_lv_nmos w=60u l=0.13u ng=12
xmt tail ib vss vss sg13_lv_nmos w=336u l=2u ng=42        $ 21 x ib

* Cross-coupled pair
* Keep its loop gain below 0.9 at ss_cold (its highest) to avoid hysteresis.
xm3 outn outp tailc vss sg13_lv_nmos w=4u l=0.13u ng=1     $ negative conductance raises the gain to 3
xm4 outp outn tailc vss sg13_lv_nmos w=4u l=0.13u ng=1
xmtc tailc ib vss vss sg13_lv_nmos w=40u l=2u ng=5         $ 2.5 x ib
cwc tailc vss 2f                                           $ wire

* Bias diode
xmd ib ib vss vss sg13_lv_nmos w=16u l=2u ng=2             $ long L, so the tails follow ib closely over Vds

* Wire loads
cwp outp vss 8f                                            $ wire
cwn outn vss 8f                                            $ wire
cwt tail vss 5f                                            $ wire
cwb ib vss 5f                                              $ wire
.ends

