* trip: the supply at which READY rises, on a supply ramp from 0 to {vdd} in {tramp}

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.tran 0.2u {tramp + 300u}

.control
run
write startup.raw v(vref) v(vdd) v(ready)
* high as measure.py reads it
let rdy = (v(ready) gt 0.5 * v(vdd)) and (v(ready) gt 0.1)
meas tran t_ready_first when rdy=0.5 rise=1
meas tran vdd_ready_first find v(vdd) when rdy=0.5 rise=1
meas tran vref_ready_first find v(vref) when rdy=0.5 rise=1
meas tran t_ready_rise when rdy=0.5 rise=last
meas tran vdd_ready_rise find v(vdd) when rdy=0.5 rise=last
meas tran vref_ready_rise find v(vref) when rdy=0.5 rise=last
let vdd_ready_rise_mv = vdd_ready_rise * 1000
let vref_ready_rise_mv = vref_ready_rise * 1000
let vdd_ready_first_mv = vdd_ready_first * 1000
let vref_ready_first_mv = vref_ready_first * 1000
echo "vdd_ready_rise_mv = $&vdd_ready_rise_mv"
echo "vref_ready_rise_mv = $&vref_ready_rise_mv"
echo "vdd_ready_first_mv = $&vdd_ready_first_mv"
echo "vref_ready_first_mv = $&vref_ready_first_mv"
.endc
.end
