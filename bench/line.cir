* line: VREF settled at five supply steps from 1.08 to 1.32 V

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

* a 10 us ramp to 1.08 V, then 60 mV steps with 5 us edges, each held for 200 us
vsupply supply 0 pwl(0 0 10u 1.08 300u 1.08 305u 1.14 500u 1.14 505u 1.20 700u 1.20
+ 705u 1.26 900u 1.26 905u 1.32 1100u 1.32)
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap

.control
tran 0.2u 1100u
meas tran vref_108 avg v(vref) from=270u to=300u
meas tran vref_114 avg v(vref) from=470u to=500u
meas tran vref_120 avg v(vref) from=670u to=700u
meas tran vref_126 avg v(vref) from=870u to=900u
meas tran vref_132 avg v(vref) from=1070u to=1100u
let settled = vector(5)
let settled[0] = vref_108
let settled[1] = vref_114
let settled[2] = vref_120
let settled[3] = vref_126
let settled[4] = vref_132
let dvref_mv = (vecmax(settled) - vecmin(settled)) * 1000
echo "dvref_mv = $&dvref_mv"
.endc
.end
