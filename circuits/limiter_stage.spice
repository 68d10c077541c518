* Limiter stage

* Stages 2 and 3. The cross-coupled pair gives the gain boost that they need, because their load
* drop is held near 0.2 V at rppd wcs.
* The tails follow a Widlar current, which rises with absolute temperature and falls with rppd, so
* the load drop and the gain hold over corners instead of sagging at ff_hot. The drop is highest
* when hot, so rw holds it to 0.22 V at ss_hot.
.subckt limiter_stage inp inn outp outn ib vdd vss

* Loads
xrp vdd outp vss rppd w=1u l=2.67u b=0               $ 0.22 V drop at ss_hot with 0.25 mA per side
xrn vdd outn vss rppd w=1u l=2.67u b=0


* Input pair and tail
xm1 dn inp tail vss sg13_lv_nmos w=60u l=0.13u ng=12    $ gain against bandwidth with 0.22 V of load drop
xm2 dp inn tail vss sg13_lv_nmos w=60u l=0.13u ng=12
xmt tail nb vss vss sg13_lv_nmos w=336u l=2u ng=42        $ 21 x the Widlar current

* Cascode
xm5 outn vdd dn vss sg13_lv_nmos w=60u l=0.13u ng=12    $ as wide as the pair, so stage 3's pair keeps 30 mV above saturation
xm6 outp vdd dp vss sg13_lv_nmos w=60u l=0.13u ng=12

* Cross-coupled pair
* Keep its loop gain below 0.9 at ss_cold (its highest) to avoid hysteresis.
xm3 outn outp tailc vss sg13_lv_nmos w=4u l=0.13u ng=1     $ negative conductance raises the gain to 3.8
xm4 outp outn tailc vss sg13_lv_nmos w=4u l=0.13u ng=1
xmtc tailc nb vss vss sg13_lv_nmos w=40u l=2u ng=5         $ 2.5 x the Widlar current
cwc tailc vss 2f                                           $ wire

* Widlar current
* ib sets the diode, and the 8 times wider device runs near weak inversion with its source on rw, so
* its current is about n Ut ln(8) / rw.
xwa ib ib vss vss sg13_lv_nmos w=40u l=1u ng=8             $ input diode
xwb pw ib sw vss sg13_lv_nmos w=320u l=1u ng=64            $ 8 x the diode
xrw sw vss vss rppd w=1u l=14u b=0                         $ 3.6 kOhm: 0.22 V of load drop at ss_hot
xpa pw pw vdd vdd sg13_lv_pmos w=20u l=1u ng=4             $ turns the current round to the tail diode
xpb nb pw vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* Bias diode
xmd nb nb vss vss sg13_lv_nmos w=16u l=2u ng=2             $ long L, so the tails follow the Widlar current closely over Vds

* Wire loads
cwp outp vss 8f                                            $ wire
cwn outn vss 8f                                            $ wire
cwt tail vss 5f                                            $ wire
cwb ib vss 5f                                              $ wire
cwcp dp vss 3f                                             $ wire
cwcn dn vss 3f                                             $ wire
cwnb nb vss 3f                                             $ wire
cwpw pw vss 2f                                             $ wire
.ends

