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
echo xlim1.xm1
print @n.xdut.xcore.xlim1.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim1.xm1.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim1.xm1.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim1.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim1.xm1.nsg13_lv_nmos[vdss]
echo xlim1.xm3
print @n.xdut.xcore.xlim1.xm3.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim1.xm3.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim1.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim1.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim1.xm3.nsg13_lv_nmos[vdss]
echo xlim1.xmt
print @n.xdut.xcore.xlim1.xmt.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim1.xmt.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim1.xmt.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim1.xmt.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim1.xmt.nsg13_lv_nmos[vdss]
echo xlim2.xm1
print @n.xdut.xcore.xlim2.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xm1.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xm1.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xm1.nsg13_lv_nmos[vdss]
echo xlim2.xm5
print @n.xdut.xcore.xlim2.xm5.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xm5.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xm5.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xm5.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xm5.nsg13_lv_nmos[vdss]
echo xlim2.xm3
print @n.xdut.xcore.xlim2.xm3.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xm3.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xm3.nsg13_lv_nmos[vdss]
echo xlim2.xmt
print @n.xdut.xcore.xlim2.xmt.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xmt.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xmt.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xmt.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xmt.nsg13_lv_nmos[vdss]
echo xlim2.xmtc
print @n.xdut.xcore.xlim2.xmtc.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xmtc.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xmtc.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xmtc.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xmtc.nsg13_lv_nmos[vdss]
echo xlim2.xwb
print @n.xdut.xcore.xlim2.xwb.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim2.xwb.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim2.xwb.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim2.xwb.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim2.xwb.nsg13_lv_nmos[vdss]
echo xlim2.xpb
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[ids]
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[gm]
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[gds]
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[vds]
print @n.xdut.xcore.xlim2.xpb.nsg13_lv_pmos[vdss]
echo xlim3.xm1
print @n.xdut.xcore.xlim3.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim3.xm1.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim3.xm1.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim3.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim3.xm1.nsg13_lv_nmos[vdss]
echo xlim3.xm5
print @n.xdut.xcore.xlim3.xm5.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim3.xm5.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim3.xm5.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim3.xm5.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim3.xm5.nsg13_lv_nmos[vdss]
echo xlim3.xm3
print @n.xdut.xcore.xlim3.xm3.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xlim3.xm3.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xlim3.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xlim3.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xlim3.xm3.nsg13_lv_nmos[vdss]
echo xbuf.xm1
print @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
echo xbuf.xm3
print @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xbuf.xm3.nsg13_lv_nmos[vdss]
echo xbuf.xmtpre
print @n.xdut.xcore.xbuf.xmtpre.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xbuf.xmtpre.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xbuf.xmtpre.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xbuf.xmtpre.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xbuf.xmtpre.nsg13_lv_nmos[vdss]
echo xbuf.xmtout
print @n.xdut.xcore.xbuf.xmtout.nsg13_lv_nmos[ids]
print @n.xdut.xcore.xbuf.xmtout.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xbuf.xmtout.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xbuf.xmtout.nsg13_lv_nmos[vds]
print @n.xdut.xcore.xbuf.xmtout.nsg13_lv_nmos[vdss]
.endc
.end
