* vref: VREF and supply current after a 10 us supply ramp

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap

.control
tran 0.1u 300u
meas tran vref_avg avg v(vref) from=250u to=300u
let vref_mv = vref_avg * 1000
echo "vref_mv = $&vref_mv"
meas tran supply_avg avg i(vsupply) from=250u to=300u
let idd_ua = -supply_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
