* tc: VREF against temperature, box-method TC

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
xdut vdd 0 vref durabandgap
.nodeset v(xdut.ga)={vdd-0.44} v(xdut.gb)={vdd-0.44} v(vref)=0.55 v(xdut.casp)={vdd-0.62}
.nodeset v(xdut.a1)=0.58 v(xdut.a2)=0.58 v(xdut.b1)=0.63 v(xdut.b2)=0.63

.control
* two sweeps out from room temperature, where the operating point is found
dc temp 25 125 5
write tc_hot.raw v(vref)
meas dc vref_at_25 find v(vref) at=25
let vref_25c_mv = vref_at_25 * 1000
echo "vref_25c_mv = $&vref_25c_mv"
dc temp 25 -40 -5
write tc_cold.raw v(vref)
.endc
.end
