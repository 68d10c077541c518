* Reference low-pass

.subckt ref_filter vtia vref vrep rst rstb vdd vss

* 50 kOhm and 3 pF: 150 ns
xr vtia vref vss rppd w=0.5u l=98u b=0
* returns to the replica output so that supply ripple reaches vref as it reaches vtia
xc vref vrep cap_cmim w=45u l=45u

* reset switch
* The NMOS barely conducts near 0.8 V at 1.08 V, so the PMOS carries the reset.
xsn vtia rst vref vss sg13_lv_nmos w=2u l=0.13u ng=1
xsp vtia rstb vref vdd sg13_lv_pmos w=4u l=0.13u ng=1

* wire
cw_vref vref vss 5f

.ends ref_filter
