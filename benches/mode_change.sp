hubward-rx recalibration after 300 uA data, with or without a change of mode
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.include ../build/light/prbs7_early.spice
.csparam rate={rate}
.param ovr=1 ovr_until=900n rerun_at=900n rate_change=1 rate_change_at=890n ipp=300u dark_at=500n

* 300 uA PRBS7 at the first mode's rate from 0.15 us, dark from 0.5 us, 0.4 us before RST_N falls as the
* datasheet prescribes. The slow mode's pattern runs past 0.5 us, so a window darkens it there. The AGC has
* acquired by 0.5 us, and vref is as far below the dark level as longer data takes it (88 mV at ss_hot).
vwindow window 0 pwl(0 1 {dark_at} 1 {dark_at+1n} 0)
blight light 0 v={ipp/0.25m}*v(prbs)*v(window)

* test current of +-12 uA, 100 ns period, into PDA once the new calibration is done
vtri tri 0 pwl(0 0 1750n 0 1775n 12 1825n -12 1875n 12 1925n -12 1950n 0)
gtest 0 pda tri 0 1u
rtest pda 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) v(tri) v(cal_done) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* The first mode runs at mid-code in override from the first release, with the AGC on. RATE moves 10 ns before
* the second reset, which lasts 100 ns from 0.9 us, and the triangle reads the residual from 1.75 to 1.95 us,
* after CAL_DONE. The print step caps the time step. 1 ns moved the residuals of two ss_hot seeds by under
* 0.002 uA from 250 ps and took a fifth less time.
tran 1n 1.95u
meas tran done_level find v(cal_done) at=1.75u
let i_test = v(tri) * 1u
wrdata offset.dat v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) i_test v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
