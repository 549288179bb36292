* core_check: how far p may fall below its running value before dbg_ready's check that core B
* runs at its own current fails

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

vsupply vdd 0 {vdd}
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
* a current from p into the tap pl lowers p and leaves pl, and so the supply trip, within a few
* mV (rq1 about 0.44 Mohm between them): none to 20 us, then -100 nA (p about 44 mV up) from 40
* to 100 us, then up to 400 nA at 0.4 nA/us (p down at about 0.17 mV/us)
ishift xdut.xready.p xdut.xready.pl pwl(0 0 20u 0 40u -100n 100u -100n 1350u 400n)
.include $ROOT/bench/nodesets.spice
.tran 0.5u 1350u

.control
alterparam ns_t = $temp
reset
* where the nodesets fail, the operating point from a 10 us supply ramp
optran 1 0 0 50n 150u 10u
save v(vdd) v(xdut.xready.p) v(xdut.xready.pl) v(xdut.xready.y) v(xdut.xready.pe)
* stop once pe has fallen below 0.95 V on the rising shift: as y crosses the starved inverter's
* threshold ngspice may lose its time step (design notes, time steps lost at READY's edges)
stop when time gt 100u when v(xdut.xready.pe) lt 0.95
run
write core_check.raw
.endc
.end
