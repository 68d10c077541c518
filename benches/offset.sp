hubward-rx input offset before and after trim, AGC off
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.param agc_level=0 ovr=1 ovr_until=300n rerun_at=300n

* dark photodiode and a test current of +-12 uA, 100 ns period, into PDA
vlight light 0 0
vtri tri 0 pwl(0 0 100n 0 125n 12 175n -12 225n 12 275n -12 300n 0
+ 1150n 0 1175n 12 1225n -12 1275n 12 1325n -12 1350n 0)
gtest 0 pda tri 0 1u
rtest pda 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) v(tri) v(cal_done) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* one run, as the logic image runs once: untrimmed at mid-code in override from 0.1 to 0.3 us, then a
* second reset starts the calibration, and the trimmed triangle runs from 1.15 to 1.35 us, after CAL_DONE. Two periods read the
* offsets of the 40 CI samples within 0.021 uA of three. The print step caps the time step. 500 ps moved the
* readings of two fast-range seeds at ss_hot by 0.002 uA from 250 ps and took a quarter less time, and 250 ps
* moved neither reading by more than 0.001 uA from 200 ps at tt.
tran 500p 1.35u
meas tran done_level find v(cal_done) at=1.15u
let i_test = v(tri) * 1u
wrdata offset.dat v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) i_test v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
