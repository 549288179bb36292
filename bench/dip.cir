* dip: the supply dips to {vdip} for 20 us with 1 us edges, after a 10 us ramp to {vdd}

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu
.param vdip=0.5

vsupply supply 0 pwl(0 0 10u {vdd} 110u {vdd} 111u {vdip} 130u {vdip} 131u {vdd})
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.tran 0.1u 300u

.control
run
write dip.raw v(vref) v(vdd) v(ready)
.endc
.end
