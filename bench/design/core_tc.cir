* core_tc: each core's V = R1 I and VREF against temperature

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
* two sweeps out from the run's temperature, where the nodesets hold, 1 K steps for the slope at 42 C
let t0 = floor($temp + 0.5)
alterparam ns_t = $&t0
reset
dc temp $&t0 125 1
write core_tc_hot.raw v(vref) v(xdut.a2) v(xdut.xcore.qa2) v(xdut.b2) v(xdut.xcore.qb2)
dc temp $&t0 -40 -1
write core_tc_cold.raw v(vref) v(xdut.a2) v(xdut.xcore.qa2) v(xdut.b2) v(xdut.xcore.qb2)
.endc
.end
