* headroom: source-drain voltages of the PMOS mirrors and cascodes against temperature

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

vsupply vdd 0 {vdd}
cload vref 0 2p
xdut vdd 0 vref durabandgap
.nodeset v(xdut.ga)={vdd-0.45} v(xdut.gb)={vdd-0.45} v(vref)=0.55
.nodeset v(xdut.xbias.pm)={vdd-0.44} v(xdut.xbias.nm)=0.22 v(xdut.iba)=0.63 v(xdut.ibb)=0.63

.control
* saturation voltages of the branch devices and of amplifier A's tail
save all @n.xdut.xcore.xmpa1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpa2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpb1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpb2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmca1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmca2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmcb1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmcb2.nsg13_lv_pmos[vdss] @n.xdut.xampa.xmt.nsg13_lv_nmos[vdss]

* two sweeps out from room temperature
dc temp 25 125 5
write headroom_hot.raw
dc temp 25 -40 -5
write headroom_cold.raw
.endc
.end
