* supply_dc: VREF against a slowly falling supply, from the running state

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 1.32
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
alterparam ns_t = $temp
reset
dc vsupply 1.32 0.6 -0.002
write supply_dc.raw v(vref) v(vdd) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2)
.endc
.end
