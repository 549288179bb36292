* fall: a 10 us ramp to {vdd}, then the supply falls to 0 V in 1 ms from 200 us

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd} 1200u 0)
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.tran 0.2u 1250u

.control
run
write fall.raw v(vref) v(vdd) v(ready)
meas tran vref_max max v(vref)
meas tran vref_set avg v(vref) from=150u to=200u
* high as measure.py reads it, out of band against the value before the fall
let rdy = (v(ready) gt 0.5 * v(vdd)) and (v(ready) gt 0.1)
let vout = abs(v(vref) - vref_set) gt 0.01 * vref_set
let wrong = rdy and vout
meas tran wrong_any max wrong
meas tran wrong_fall max wrong from=200u
meas tran t_ready_fall when rdy=0.5 fall=last
meas tran vdd_ready_fall find v(vdd) when rdy=0.5 fall=last
meas tran vref_ready_fall find v(vref) when rdy=0.5 fall=last
meas tran t_vref_out when vout=0.5 rise=1 from=200u
meas tran vdd_vref_out find v(vdd) when vout=0.5 rise=1 from=200u
let vref_peak_mv = vref_max * 1000
let vref_set_mv = vref_set * 1000
let vref_ready_fall_mv = vref_ready_fall * 1000
let ready_fall_us = t_ready_fall * 1e6
let vref_out_us = t_vref_out * 1e6
echo "vref_peak_mv = $&vref_peak_mv"
echo "vref_set_mv = $&vref_set_mv"
echo "ready_fall_us = $&ready_fall_us"
echo "vref_ready_fall_mv = $&vref_ready_fall_mv"
echo "vref_out_us = $&vref_out_us"
.endc
.end
