* startup: VREF after a supply ramp from 0 to {vdd} in {tramp}

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.tran 0.2u {tramp + 300u}

.control
run
write startup.raw v(vref) v(vdd) v(ready)
* when each start-up last lets go of its gate line, in seconds
meas tran kick_a_release when v(xdut.xkicka.y)=0.3 fall=last
meas tran kick_b_release when v(xdut.xkickb.y)=0.3 fall=last
.endc
.end
