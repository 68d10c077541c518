hubward-rx link at 300 uA peak-to-peak
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.include ../build/light/prbs7.spice
.param ipp=300u

* PRBS7 light
elight light 0 prbs 0 {ipp/0.25m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* The print step caps the time step. 100 ps moved no figure by more than 0.0012 UI or 0.05% from 20 ps
* at tt, in a quarter of the time.
tran 100p 2.5u
wrdata overload.dat v(outp) v(outn)
.endc
.end
