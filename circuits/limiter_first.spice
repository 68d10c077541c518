* Limiter stage 1

* Its inputs sit at the TIA dark level (0.6 V at tt), so it takes a pair wide enough for weak
* inversion and no cross-coupled pair.
* A cascode keeps the pair's drain capacitance and the Miller load on vtia off the output node. Its
* source sits one Vgs below VDD, which leaves the pair 0.17 V at ss_hot.
.subckt limiter_first inp inn outp outn ib rstb vdd vss

* Loads
* Their mismatch times the tail current over gm is an offset that rises with the constant-gm tail from cold to
* hot while the trim step stays flat, so they take 16 times the area of a 1 um by 2 um resistor of the same value.
xrp vdd outp vss rppd w=4u l=8.75u b=0              $ 0.35 V drop at ss_hot, leaves the stage 2 tail 0.26 V at ss_cold
xrn vdd outn vss rppd w=4u l=8.75u b=0              $ 0.23% sigma against 1.4% at 1 um by 2 um (40 draws each)


* Input pair and tail
* The kit draws 2 nm of length mismatch for each device. At 0.13 um that is 1.5% of current, whose offset
* rises with absolute temperature in weak inversion while the trim is flat, so the pair is at 0.26 um.
xm1 dn inp tail vss sg13_lv_nmos w=640u l=0.26u ng=128   $ twice the current at the constant-gm core's density
xm2 dp inn tail vss sg13_lv_nmos w=640u l=0.26u ng=128
xmt tail ib vss vss sg13_lv_nmos w=752u l=2u ng=94        $ 47 x ib, 8 um fingers as in the diode

* Cascode
* Its gate is VDD through an RC low-pass. A gate on VDD itself moved the pair's drains with the supply,
* and through the pair's output conductance the tail and both inputs, which doubled the supply
* sensitivity at full AGC. The PMOS diode charges the gate at power-up, and the switch holds it at VDD
* while RST_N is low. Without the switch the gate still rose 46 mV through the search after a supply ramp,
* and the pair's gate-drain capacitance carried that into vref: at ss_cold the search ended a step off
* (0.24 uA) with no mismatch at all.
xm3 outn cg dn vss sg13_lv_nmos w=40u l=0.13u ng=8        $ narrow enough to stay saturated at ss_hot, 15 mV short of it at ff_hot
xm4 outp cg dp vss sg13_lv_nmos w=40u l=0.13u ng=8
xrcg vdd cg vss rppd w=0.5u l=250u b=0                    $ 130 kOhm, 0.4 us with ccg
xccg cg vss cap_cmim w=45u l=45u                          $ 3 pF
xmcl cg cg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2         $ clamp at power-up
xmcr cg rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ 1.0 to 1.4 kOhm on (tt, ss), 4 ns with ccg against a 100 ns reset; shortest L, its Vds is near 0 when off

* Bias diode
xmd ib ib vss vss sg13_lv_nmos w=16u l=2u ng=2             $ long L, so the tails follow ib closely over Vds

* Wire loads
cwp outp vss 8f                                            $ wire
cwn outn vss 8f                                            $ wire
cwt tail vss 5f                                            $ wire
cwb ib vss 5f                                              $ wire
cwcp dp vss 3f                                             $ wire
cwcn dn vss 3f                                             $ wire
cwcg cg vss 3f                                             $ wire
.ends
