hubward-rx link at 300 uA peak-to-peak
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.include ../build/light/prbs7.spice
.csparam rate={rate}
.param ipp=300u

* PRBS7 light
elight light 0 prbs 0 {ipp/0.25m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* tell the measurement the bit rate
if rate > 0.5
  echo 250e6 > bitrate.txt
else
  echo 150e6 > bitrate.txt
end

* The print step caps the time step. 400 ps moved no eye width of six overload runs (tt, ss_cold and ff_hot, both
* modes) by more than 0.0004 UI from 200 ps and took a fifth to a quarter less time. 200 ps moved no figure of
* the tt link run by more than 0.0003 UI or 0.05% from 100 ps, and 100 ps none by more than 0.0012 UI from 20 ps.
tran 400p 2.5u
wrdata overload.dat v(outp) v(outn)
.endc
.end
