hubward-rx start-up from a supply ramp
.param vdd=1.2 vpd=2.5
.include rx_board.spice
.include cal_logic.spice
.param ramp_from=0 release_at=1100n agc_level=1

vlight light 0 0

.control
set num_threads=1
save v(vdd) v(xdut.xcore.vtia) v(xdut.xcore.vref) v(xdut.xcore.vrep) v(xdut.vagc) v(xdut.xcore.ibp_tia) v(xdut.xcore.ib_lim1) v(xdut.xcore.ib_cml)

* every node at 0 V, VDD ramped over 100 ns, reset held until 1.1 us
tran 200p 1100n uic

* last time each node leaves a 2 mV band around its value just before release
let settle_s = 0
foreach node xdut.xcore.vtia xdut.xcore.vref xdut.xcore.vrep xdut.vagc xdut.xcore.ibp_tia xdut.xcore.ib_lim1 xdut.xcore.ib_cml
  unlet left_s
  meas tran final_v find v($node) at=1090n
  let deviation = abs(v($node) - final_v)
  meas tran left_s when deviation=2m fall=last
  if left_s > settle_s
    let settle_s = left_s
  end
end
let settle_ns = settle_s * 1e9
print settle_ns
.endc
.end
