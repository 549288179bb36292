* core_tc: each core's V = R1 I and VREF against temperature

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
xdut vdd 0 vref durabandgap
.nodeset v(xdut.ga)={vdd-0.44} v(xdut.gb)={vdd-0.44} v(vref)=0.55 v(xdut.casp)={vdd-0.62}
.nodeset v(xdut.a1)=0.58 v(xdut.a2)=0.58 v(xdut.b1)=0.63 v(xdut.b2)=0.63

.control
* two sweeps out from room temperature, 1 K steps for the slope at 42 C
dc temp 25 125 1
write core_tc_hot.raw v(vref) v(xdut.a2) v(xdut.xcore.qa2) v(xdut.b2) v(xdut.xcore.qb2)
dc temp 25 -40 -1
write core_tc_cold.raw v(vref) v(xdut.a2) v(xdut.xcore.qa2) v(xdut.b2) v(xdut.xcore.qb2)
.endc
.end
