hubward-rx residual offset after power-up with the shortest reset
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.param agc_level=0 ramp_from=0 release_at=1100n

* dark photodiode and a test current of +-12 uA, 100 ns period, into PDA once calibration is done
vlight light 0 0
vtri tri 0 pwl(0 0 1900n 0 1925n 12 1975n -12 2025n 12 2075n -12 2125n 12 2175n -12 2200n 0)
gtest 0 pda tri 0 1u
rtest pda 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) v(tri) v(cal_done) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* every node at 0 V, VDD ramped over 100 ns, RST_N released 1 us after VDD is valid, and the trimmed
* triangle from 1.9 to 2.2 us once calibration is done
tran 250p 2.2u uic
meas tran done_level find v(cal_done) at=1.9u
let i_test = v(tri) * 1u
wrdata offset.dat v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) i_test v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
