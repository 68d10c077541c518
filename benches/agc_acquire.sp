hubward-rx AGC acquisition at 300 uA peak-to-peak
.param vdd=1.2 vpd=2.5
.include photodiode.spice
.include ../build/light/prbs7.spice
.csparam rate={rate}
.param ipp=300u rate=0

* supply and bench bias
vsupply vdd 0 {vdd}
vpd_src vpd_node 0 {vpd}
rpd_src vpd_node cathode 10
iref 0 iref 20u

* range: 0 for 150 Mb/s, 1 for the 250 Mb/s range (fastb low closes the second feedback branch)
vfast fast 0 {rate*vdd}
vfastb fastb 0 {(1-rate)*vdd}

* PRBS7 light from 1.0 us
elight light 0 prbs 0 {ipp/0.25m}
xpd pda cathode light photodiode

* run released at 0.1 us through real edges
vrun run_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrun run_src run 50
vrunb runb_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrunb runb_src runb 50

* bias, signal and replica cores, reference and AGC
xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd 0 bias
xtia pda pda vtia mf_gate ibp_tia fastb vdd 0 tia_core
xrep rep_in rep_in vrep mf_gate ibp_rep fastb vdd 0 tia_core
xrrep rep_in rep_pd 0 rppd w=10u l=1.65u b=0
xcrep rep_pd 0 cap_cmim w=54.2u l=54.2u
xref vtia vref vrep runb run vdd 0 ref_filter
xagc vtia vrep mf_gate run runb ib_agc fast vdd 0 agc

* loads on the bias outputs of the blocks left out
rlim1 ib_lim1 0 10k
rlim2 ib_lim2 0 10k
rlim3 ib_lim3 0 10k
rdac ib_dac 0 10k
rcml ib_cml 0 10k

* wire
cw_vtia vtia 0 20f
cw_vrep vrep 0 10f
cw_mf_gate mf_gate 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtia) v(mf_gate) v(vdd) v(xagc.tail)
* tell the measurement the bit rate
if rate > 0.5
  echo 250e6 > bitrate.txt
else
  echo 150e6 > bitrate.txt
end

tran 200p 2u
wrdata agc_acquire.dat v(vtia) v(mf_gate) v(vdd)-v(xagc.tail)
.endc
.end
