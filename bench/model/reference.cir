* model comparison: the whole reference against temperature, as the tc bench runs it

.include ${header}
.include ${netlist}
.include ${root}/spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
xdut vdd 0 vref durabandgap
.nodeset v(xdut.ga)={vdd-0.44} v(xdut.gb)={vdd-0.44} v(vref)=0.55 v(xdut.casp)={vdd-0.62}
.nodeset v(xdut.a1)=0.58 v(xdut.a2)=0.58 v(xdut.b1)=0.63 v(xdut.b2)=0.63

.control
save v(vref)
dc temp 25 125 5
write reference_hot.raw
dc temp 25 -40 -5
write reference_cold.raw
.endc
.end
