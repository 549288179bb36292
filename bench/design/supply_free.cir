* supply_free: VREF of the reference without dbg_ready on a slow supply fall from 1.32 V

.include spice/durabandgap.spice
.option method=gear reltol=1e-3 klu

* the top level without dbg_ready, so that VREF shows the supply the cores need
.subckt durabandgap_free VDD VSS VREF
xcore VDD VSS VREF GA GB A1 A2 B1 B2 CASP dbg_core
xampa VDD VSS A2 A1 GA IBA dbg_amp
xampb VDD VSS B2 B1 GB IBB dbg_amp
xkicka VDD VSS GA GA dbg_startup
xkickb VDD VSS GB GB dbg_startup
xbias VDD VSS GA CASP CASN IBA IBB dbg_bias
.ends

* up in 100 us to the corner's supply or 1.32 V, running by 250 us, then down to 0.8 V at
* 0.25 mV/us; VREF at {vdd} on the way down is the running value
.param vtop = {max(vdd, 1.32)} tend = {250u + (vtop - 0.8) * 4m}
vsupply supply 0 pwl(0 0 100u {vtop} 250u {vtop} {tend} 0.8)
rsupply supply vdd 10
cload vref 0 2p
xdut vdd 0 vref durabandgap_free
.tran 0.5u {tend}

.control
save v(vdd) v(vref)
run
write supply_free.raw
.endc
.end
