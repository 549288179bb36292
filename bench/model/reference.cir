* model comparison: the whole reference against temperature, as the tc bench runs it

.include ${header}
.include ${netlist}
.include ${root}/spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include ${root}/bench/nodesets.spice

.control
save v(vref)
* two sweeps out from the run's temperature on the 5 C grid, where the nodesets hold
let t0 = 5 * floor($temp / 5 + 0.5)
alterparam ns_t = $&t0
reset
dc temp $&t0 125 5
write reference_hot.raw
dc temp $&t0 -40 -5
write reference_cold.raw
.endc
.end
