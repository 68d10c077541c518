hubward-rx limiter chain operating point
.param vdd=1.2 vpd=2.5
.include ../rx_board.spice
.include ../trim_fixed.spice
.param reset_pulse=0 agc_level=0

* Run it with --schematic, because it reads the devices by name.
vlight light 0 dc 0

.control
set num_threads=1
op

* node voltages
print v(xdut.xcore.vtia) v(xdut.xcore.vref) v(xdut.xcore.lim1p) v(xdut.xcore.lim1n) v(xdut.xcore.lim2p) v(xdut.xcore.lim3p)
print v(xdut.xcore.xlim1.dn) v(xdut.xcore.xlim2.dn) v(xdut.xcore.xlim1.tail) v(xdut.xcore.xlim2.tail) v(xdut.xcore.xlim3.tail) v(xdut.xcore.xlim2.tailc)
print v(xdut.xcore.xbuf.prep) v(xdut.xcore.xbuf.tailpre) v(xdut.xcore.xbuf.tailout) v(outp) v(outn)

* current, gm, gds, Vds and saturation voltage of the chain devices
foreach device xlim1.xm1 xlim1.xm3 xlim1.xmt xlim2.xm1 xlim2.xm5 xlim2.xm3 xlim2.xmt xlim2.xmtc xlim2.xwb xlim3.xm1 xlim3.xm5 xlim3.xm3 xbuf.xm1 xbuf.xm3 xbuf.xmtpre xbuf.xmtout
  echo $device
  print @n.xdut.xcore.{$device}.nsg13_lv_nmos[ids] @n.xdut.xcore.{$device}.nsg13_lv_nmos[gm] @n.xdut.xcore.{$device}.nsg13_lv_nmos[gds]
  print @n.xdut.xcore.{$device}.nsg13_lv_nmos[vds] @n.xdut.xcore.{$device}.nsg13_lv_nmos[vdss]
end
echo xlim2.xpb
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[ids] @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[gm] @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[gds]
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[vds] @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[vdss]
.endc
.end
