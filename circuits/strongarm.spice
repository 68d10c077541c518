* StrongARM comparator

.subckt strongarm inp inn clk q qb vdd vss

* Input pair and clocked tail
xmt tail clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1        $ weak: the tail node stays up and the pair integrates at low overdrive
xm1 x1 inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8         $ 16 um2, the load that stage 3 can drive
xm2 x2 inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8

* Cross-coupled latch
xm3 o1 o2 x1 vss sg13_lv_nmos w=32u l=1u ng=8             $ 32 um2: at 8u/0.26u the latch set 5 mV of the offset
xm4 o2 o1 x2 vss sg13_lv_nmos w=32u l=1u ng=8
xm5 o1 o2 vdd vdd sg13_lv_pmos w=32u l=1u ng=8             $ as large, since it decides once the NMOS half has split
xm6 o2 o1 vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* Precharge while clk is low
xp1 o1 clk vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1          $ 2 um2: its leakage and charge split the outputs
xp2 o2 clk vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp3 x1 clk vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp4 x2 clk vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* Output inverters
* The set-reset latch loads o1 and o2 unequally, by the state that it holds, and directly on the
* latch nodes that imbalance gave 10 mV of hysteresis. The inverters see the same state every cycle.
xi1n o1b o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ strong pull-down: low threshold, so the common-mode dip rarely sets both
xi1p o1b o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2n o2b o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p o2b o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* NOR latch holding q
* o1 falling sets q, o2 falling clears it, and precharge holds it.
xn1 na o2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ series pull-up, twice the unit
xn2 q qb na vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn3 q o2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn5 nb o1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn6 qb q nb vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn7 qb o1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Wire loads
cwt tail vss 3f                                            $ wire
cwx1 x1 vss 2f                                             $ wire
cwx2 x2 vss 2f                                             $ wire
cwo1 o1 vss 3f                                             $ wire
cwo2 o2 vss 3f                                             $ wire
cwq q vss 3f                                               $ wire
cwqb qb vss 3f                                             $ wire
cwo1b o1b vss 1f                                           $ wire
cwo2b o2b vss 1f                                           $ wire
cwna na vss 1f                                             $ wire
cwnb nb vss 1f                                             $ wire
.ends
