hubward-rx link across a change from 150 to 250 Mb/s at 20 uA
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.include ../build/light/prbs7_150_1us.spice
.include ../build/light/prbs7_250_3us.spice
.param ipp=20u rate=0 rate_change=1 rate_change_at=1890n rerun_at=1900n

* PRBS7 at 150 Mb/s from 1.0 to 1.5 us after the first calibration, 0.4 us of darkness before RST_N falls, and
* PRBS7 at 250 Mb/s from 3.0 us, once CAL_DONE is high and the AGC rests
blight light 0 v={ipp/0.25m}*(v(prbs_slow)+v(prbs_fast))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rst_n) v(cal_done)
echo 250e6 > bitrate.txt

* RATE rises 10 ns before the second reset, which lasts 100 ns from 1.9 us. The print step is the link bench's.
tran 400p 4.5u

* calibration time after the second release
meas tran release_s when v(rst_n)=0.6 rise=2
meas tran done_s when v(cal_done)=0.6 rise=2
let cal_time_us = (done_s - release_s) * 1e6
print cal_time_us

* Write the outputs 2 us early, so that the 250 Mb/s light starts at 1.0 us and the last PRBS period ends at
* 2.5 us, as the link bench's eye measurement expects.
let time_less_2us = time - 2u
setscale time_less_2us
wrdata link.dat v(outp) v(outn)
.endc
.end
