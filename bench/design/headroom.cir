* headroom: source-drain voltages of the PMOS mirrors and cascodes against temperature

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
* two sweeps out from the run's temperature on the 5 C grid, where the nodesets hold
let t0 = 5 * floor($temp / 5 + 0.5)
alterparam ns_t = $&t0
reset
* saturation voltages of the branch devices and of amplifier A's tail, saved after the reset
save all @n.xdut.xcore.xmpa1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpa2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpb1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmpb2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmca1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmca2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmcb1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xmcb2.nsg13_lv_pmos[vdss] @n.xdut.xampa.xmt.nsg13_lv_nmos[vdss]
dc temp $&t0 125 5
write headroom_hot.raw
dc temp $&t0 -40 -5
write headroom_cold.raw
.endc
.end
