* Limiter stage 1

* Its inputs sit at the TIA dark level (0.6 V at tt), so it takes a pair wide enough for weak
* inversion and no cross-coupled pair.
.subckt limiter_first inp inn outp outn ib vdd vss

* Loads
xrp vdd outp vss rppd w=1u l=2.67u b=0               $ 0.2 V drop at wcs with 0.25 mA per side
xrn vdd outn vss rppd w=1u l=2.67u b=0


* Input pair and tail
* The kit draws 2 nm of length mismatch for each device. At 0.13 um that is 1.5% of current, whose offset
* rises with absolute temperature in weak inversion while the trim is flat, so the pair is at 0.26 um.
xm1 outn inp tail vss sg13_lv_nmos w=320u l=0.26u ng=64   $ Vgs 0.28 V below the TIA M1 at ss_cold: 0.28 V at the tail
xm2 outp inn tail vss sg13_lv_nmos w=320u l=0.26u ng=64
xmt tail ib vss vss sg13_lv_nmos w=376u l=2u ng=47        $ 23.5 x ib, 8 um fingers as in the diode

* Bias diode
xmd ib ib vss vss sg13_lv_nmos w=16u l=2u ng=2             $ long L, so the tails follow ib closely over Vds

* Wire loads
cwp outp vss 8f                                            $ wire
cwn outn vss 8f                                            $ wire
cwt tail vss 5f                                            $ wire
cwb ib vss 5f                                              $ wire
.ends
