* psrr: supply rejection of VREF, AC on the supply

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
* the nodesets at this run's temperature
alterparam ns_t = $temp
reset
* the operating point from a 10 us supply ramp, as the running circuit reaches it
optran 1 0 0 50n 150u 10u
op
let vref_op_mv = v(vref) * 1000
echo "vref_op_mv = $&vref_op_mv"
ac dec 20 10 10meg
write psrr.raw v(vref) v(vdd)
.endc
.end
