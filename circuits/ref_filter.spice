* Reference low-pass

.subckt ref_filter vtia vref vrep rst rstb vdd vss

* 12 kOhm and 12 pF: 150 ns
* The limiter input pair's 50 fF of gate-drain capacitance carries the supply ripple of its loads into
* vref. At 3 pF that alone came to 19 mV/V, or 40 uA/V at the input with Mf open, so C is four times that.
xr vtia vref vss rppd w=1u l=47u b=0                   $ 12.3 kOhm for 150 ns with xc
xc vref vrep cap_cmim w=90u l=90u                      $ 12 pF, returned to the replica output so vref takes the ripple that vtia takes

* reset switch
* The NMOS barely conducts near 0.8 V at 1.08 V, so the PMOS carries the reset.
* 16u: with the light removed as a 100 ns reset starts at ss_hot, after 300 uA data, 4u left 11 mV of vtia less
* vref at the release and 16u 0.13 mV.
xsn vtia rst vref vss sg13_lv_nmos w=8u l=0.13u ng=2
xsp vtia rstb vref vdd sg13_lv_pmos w=16u l=0.13u ng=2

* wire
cw_vref vref vss 5f

.ends ref_filter
