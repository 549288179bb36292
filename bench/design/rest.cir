* rest: the supply rests at 0.7 V for 500 us, then ramps to {vdd}

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

vsupply supply 0 pwl(0 0 10u 0.7 510u 0.7 520u {vdd})
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.tran 0.2u 820u

.control
run
write rest.raw v(vref) v(vdd) v(ready)
* during the rest
meas tran rest_vref_max max v(vref) from=10u to=510u
meas tran rest_ready_max max v(ready) from=10u to=510u
meas tran rest_vref_late_max max v(vref) from=310u to=510u
meas tran rest_vref_late_min min v(vref) from=310u to=510u
meas tran rest_vref_end_max max v(vref) from=460u to=510u
meas tran rest_vref_end_min min v(vref) from=460u to=510u
let rest_vref_peak_mv = rest_vref_max * 1000
let rest_ready_max_mv = rest_ready_max * 1000
let rest_vref_pp_late_mv = (rest_vref_late_max - rest_vref_late_min) * 1000
let rest_vref_pp_end_mv = (rest_vref_end_max - rest_vref_end_min) * 1000
let rest_vref_end_mv = rest_vref_end_max * 1000
echo "rest_vref_peak_mv = $&rest_vref_peak_mv"
echo "rest_ready_max_mv = $&rest_ready_max_mv"
echo "rest_vref_pp_late_mv = $&rest_vref_pp_late_mv"
echo "rest_vref_pp_end_mv = $&rest_vref_pp_end_mv"
echo "rest_vref_end_mv = $&rest_vref_end_mv"
.endc
.end
