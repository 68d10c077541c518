hubward-rx link at 20 uA peak-to-peak
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.include ../build/light/prbs7.spice
.csparam rate={rate}
.param ipp=20u

* PRBS7 light
elight light 0 prbs 0 {ipp/0.25m}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(rst_n) v(cal_done) i(vsupply)
* tell the measurement the bit rate
if rate > 0.5
  echo 250e6 > bitrate.txt
else
  echo 150e6 > bitrate.txt
end

* The print step caps the time step. 400 ps moved no eye width of six link runs (tt, ss_cold and ff_hot, both
* modes) by more than 0.0004 UI from 200 ps and took a fifth to a quarter less time. 200 ps moved no figure of
* the tt link run by more than 0.0003 UI or 0.05% from 100 ps, and 100 ps none by more than 0.0012 UI from 20 ps.
tran 400p 2.5u

* power over the eye window, calibration time from reset release
meas tran supply_a avg i(vsupply) from=1.65333u to=2.5u
meas tran supply_v avg v(vdd) from=1.65333u to=2.5u
meas tran release_s when v(rst_n)=0.6 rise=1
meas tran done_s when v(cal_done)=0.6 rise=1
let power_mw = -supply_a * supply_v * 1e3
let cal_time_us = (done_s - release_s) * 1e6
print power_mw cal_time_us
wrdata link.dat v(outp) v(outn)
.endc
.end
