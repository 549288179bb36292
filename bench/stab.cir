* stab: loop gain of each core at its amplifier output, voltage and current injection

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
xcore vdd 0 vref ga gb a1 a2 b1 b2 casp dbg_core
xampa vdd 0 a2 a1 outa iba dbg_amp
xampb vdd 0 b2 b1 outb ibb dbg_amp
xkicka vdd 0 ga ga dbg_startup
xkickb vdd 0 gb gb dbg_startup
xbias vdd 0 ga casp casn iba ibb dbg_bias
xready vdd 0 vref ready gb a1 a2 b1 b2 dbg_ready
cready ready 0 50f

* probes between each amplifier output and its gate line; dbg_bias stays on the loop side
vprobea outa ga dc 0 ac {probe_va}
iprobea 0 outa dc 0 ac {probe_ia}
vprobeb outb gb dc 0 ac {probe_vb}
iprobeb 0 outb dc 0 ac {probe_ib}
.param probe_va=0 probe_ia=0 probe_vb=0 probe_ib=0
* a start for the operating point near the running state at ns_t degrees C
.param ns_t=27 ns_dt={ns_t-27}
.nodeset v(ga)={vdd-0.437+1.0e-3*ns_dt} v(gb)={vdd-0.437+1.0e-3*ns_dt} v(vref)=0.55
.nodeset v(a1)={0.580-1.7e-3*ns_dt} v(a2)={0.580-1.7e-3*ns_dt} v(b1)={0.633-1.6e-3*ns_dt} v(b2)={0.633-1.6e-3*ns_dt}
.nodeset v(casp)={vdd-0.611+0.72e-3*ns_dt} v(casn)={0.610-1.3e-3*ns_dt}
.nodeset v(xbias.pm)={vdd-0.437+0.7e-3*ns_dt} v(xbias.nm)={0.221-0.85e-3*ns_dt} v(iba)={0.635-0.75e-3*ns_dt} v(ibb)={0.635-0.75e-3*ns_dt}
.nodeset v(xcore.qa2)={0.525-1.88e-3*ns_dt} v(xcore.qb2)={0.578-1.8e-3*ns_dt} v(xcore.nin)={0.312-0.45e-3*ns_dt} v(xcore.ns)={0.313-0.41e-3*ns_dt} v(xcore.nin2)={0.609-1.2e-3*ns_dt}
.nodeset v(xready.da1)={vdd-0.356-1.10e-3*ns_dt} v(xready.da2)={vdd-0.356-1.10e-3*ns_dt} v(xready.db1)={vdd-0.357-1.10e-3*ns_dt} v(xready.db2)={vdd-0.357-1.10e-3*ns_dt} v(xready.g)={vdd-0.415-0.98e-3*ns_dt}
.nodeset v(xready.hold)={0.000+0.01e-3*ns_dt} v(xready.ka1)={vdd-0.171+2.88e-3*ns_dt} v(xready.ka1b)={0.005+0.11e-3*ns_dt} v(xready.ka2)={vdd-0.170+2.86e-3*ns_dt} v(xready.ka2b)={0.005+0.11e-3*ns_dt}
.nodeset v(xready.kb1)={vdd-0.167+2.81e-3*ns_dt} v(xready.kb1b)={0.004+0.10e-3*ns_dt} v(xready.kb2)={vdd-0.166+2.79e-3*ns_dt} v(xready.kb2b)={0.004+0.10e-3*ns_dt} v(xready.kn)={0.254-0.91e-3*ns_dt}
.nodeset v(xready.nb)={0.199-0.85e-3*ns_dt} v(xready.nokb)={0.000+0.00e-3*ns_dt} v(xready.nq)={0.228-1.00e-3*ns_dt} v(xready.ok)={vdd-0.015+0.33e-3*ns_dt} v(xready.p)={0.618-0.05e-3*ns_dt}
.nodeset v(xready.pe)={vdd-0.017+0.38e-3*ns_dt} v(xready.peb)={0.000+0.00e-3*ns_dt} v(xready.pl)={0.543-0.04e-3*ns_dt} v(xready.rn)={0.000+0.01e-3*ns_dt} v(xready.rw)={vdd-0.019+0.42e-3*ns_dt}
.nodeset v(xready.rwb)={0.000+0.00e-3*ns_dt} v(xready.su)={vdd-0.158+0.01e-3*ns_dt} v(xready.sub)={0.000+0.01e-3*ns_dt} v(xready.t1)={vdd-0.012+0.25e-3*ns_dt} v(xready.t2)={vdd-0.012+0.25e-3*ns_dt}
.nodeset v(xready.ta)={0.478-0.12e-3*ns_dt} v(xready.tb)={0.524-0.03e-3*ns_dt} v(xready.x)={0.048+0.05e-3*ns_dt} v(xready.xb)={vdd-0.003+0.05e-3*ns_dt} v(xready.xd)={0.000+0.00e-3*ns_dt}
.nodeset v(xready.xe)={0.000+0.00e-3*ns_dt} v(xready.y)={0.154+0.88e-3*ns_dt}
.nodeset v(ready)={vdd}

.control
* the nodesets at this run's temperature
alterparam ns_t = $temp
reset
op
let vref_op_mv = v(vref) * 1000
echo "vref_op_mv = $&vref_op_mv"

alterparam probe_va=1
reset
ac dec 20 10 100meg
write stab_av.raw v(outa) i(vprobea)
alterparam probe_va=0
alterparam probe_ia=1
reset
ac dec 20 10 100meg
write stab_ai.raw v(outa) i(vprobea)
alterparam probe_ia=0

alterparam probe_vb=1
reset
ac dec 20 10 100meg
write stab_bv.raw v(outb) i(vprobeb)
alterparam probe_vb=0
alterparam probe_ib=1
reset
ac dec 20 10 100meg
write stab_bi.raw v(outb) i(vprobeb)
.endc
.end
