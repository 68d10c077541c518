hubward-rx stage 1 cascode gate after a supply ramp
.param vdd=1.2 vpd=2.5
.include ../rx_board.spice
.include ../trim_fixed.spice
.param ramp_from=0 reset_pulse=0 agc_level=0

vlight light 0 0

.control
set num_threads=1
save v(vdd) v(xdut.xcore.xlim1.cg) v(xdut.xcore.xlim1.dn) v(xdut.xcore.xlim1.tail)

* every node at 0 V and VDD ramped over 100 ns, as in the start-up bench
tran 1n 2u uic

* gate below VDD at the earliest release of RST_N, at the first decision and at CAL_DONE
let deficit = v(vdd) - v(xdut.xcore.xlim1.cg)
meas tran deficit_release_v find deficit at=1.1u
meas tran deficit_decision_v find deficit at=1.26u
meas tran deficit_done_v find deficit at=1.78u
let pair_vds = v(xdut.xcore.xlim1.dn) - v(xdut.xcore.xlim1.tail)
meas tran pair_vds_release_v find pair_vds at=1.1u
meas tran pair_vds_final_v find pair_vds at=2u
.endc
.end
