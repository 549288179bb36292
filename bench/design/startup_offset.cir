* startup_offset: VREF after a supply ramp to {vdd} in {tramp}, amplifier A's input skewed by {offset}

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 10
cload vref 0 2p
xcore vdd 0 vref ga gb a1 a2 b1 b2 casp dbg_core
xampa vdd 0 inpa a1 ga iba dbg_amp
xampb vdd 0 b2 b1 gb ibb dbg_amp
xkicka vdd 0 ga ga dbg_startup
xkickb vdd 0 gb gb dbg_startup
xbias vdd 0 ga casp casn iba ibb dbg_bias

* offset source in series with amplifier A's positive input
voffset inpa a2 {offset}
.tran 0.2u {tramp + 300u}

.control
run
write startup.raw v(vref) v(vdd)
.endc
.end
