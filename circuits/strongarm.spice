* StrongARM comparator

.subckt strongarm inp inn clk q qb vdd vss

* Input pair and clocked tail
xmt tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2        $ fast pull-down at the rising clock
xm1 x1 inp tail vss sg13_lv_nmos w=16u l=1u ng=4           $ 16 um2 for about 1.4 mV of pair offset
xm2 x2 inn tail vss sg13_lv_nmos w=16u l=1u ng=4

* Cross-coupled latch
xm3 o1 o2 x1 vss sg13_lv_nmos w=4u l=0.26u ng=1            $ longer than minimum for matching
xm4 o2 o1 x2 vss sg13_lv_nmos w=4u l=0.26u ng=1
xm5 o1 o2 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1
xm6 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1

* Precharge while clk is low
xp1 o1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 o2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3 x1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4 x2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* NAND latch holding q
xn1 q o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn3 q o1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 s1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn5 qb o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn6 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn7 qb o2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn8 s2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Wire loads
cwt tail vss 3f                                            $ wire
cwx1 x1 vss 2f                                             $ wire
cwx2 x2 vss 2f                                             $ wire
cwo1 o1 vss 3f                                             $ wire
cwo2 o2 vss 3f                                             $ wire
cwq q vss 3f                                               $ wire
cwqb qb vss 3f                                             $ wire
cws1 s1 vss 1f                                             $ wire
cws2 s2 vss 1f                                             $ wire
.ends
