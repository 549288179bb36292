* trip_fall: dbg_ready's supply trip on a slow supply fall from the running state at 1.12 V

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

* down from 1.12 V to 0.8 V at 0.0625 mV/us, from an ideal source: the trip lags a falling
* supply by about 10 us, under 1 mV at this rate (design notes, eighth cut)
.param vtop = 1.12 tend = {(vtop - 0.8) * 16m}
vsupply vdd 0 pwl(0 {vtop} {tend} 0.8)
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice
.tran 0.5u {tend}

.control
alterparam ns_t = $temp
reset
* where the nodesets fail, the operating point from a 10 us supply ramp
optran 1 0 0 50n 150u 10u
save v(vdd) v(vref) v(xdut.xready.su) v(xdut.xready.sub)
* stop once the trip's inverter leaves VSS: the release snaps off within 1 us, and ngspice
* loses its time step there (design notes, time steps lost at READY's edges)
stop when v(xdut.xready.sub) gt 0.1
run
write trip_fall.raw
.endc
.end
