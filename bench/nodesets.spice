* nodesets of the whole reference (instance xdut), shared by its DC and AC benches
* a start for the operating point near the running state at ns_t degrees C
.param ns_t=27 ns_dt={ns_t-27}
.nodeset v(xdut.ga)={vdd-0.437+1.0e-3*ns_dt} v(xdut.gb)={vdd-0.437+1.0e-3*ns_dt} v(vref)=0.55
.nodeset v(xdut.a1)={0.580-1.7e-3*ns_dt} v(xdut.a2)={0.580-1.7e-3*ns_dt} v(xdut.b1)={0.633-1.6e-3*ns_dt} v(xdut.b2)={0.633-1.6e-3*ns_dt}
.nodeset v(xdut.casp)={vdd-0.611+0.72e-3*ns_dt} v(xdut.casn)={0.610-1.3e-3*ns_dt}
.nodeset v(xdut.xbias.pm)={vdd-0.437+0.7e-3*ns_dt} v(xdut.xbias.nm)={0.221-0.85e-3*ns_dt} v(xdut.iba)={0.635-0.75e-3*ns_dt} v(xdut.ibb)={0.635-0.75e-3*ns_dt}
.nodeset v(xdut.xcore.qa2)={0.525-1.88e-3*ns_dt} v(xdut.xcore.qb2)={0.578-1.8e-3*ns_dt} v(xdut.xcore.nin)={0.312-0.45e-3*ns_dt} v(xdut.xcore.ns)={0.313-0.41e-3*ns_dt} v(xdut.xcore.nin2)={0.609-1.2e-3*ns_dt}
* dbg_ready released
.nodeset v(xdut.xready.da1)={vdd-0.356-1.10e-3*ns_dt} v(xdut.xready.da2)={vdd-0.356-1.10e-3*ns_dt} v(xdut.xready.db1)={vdd-0.357-1.10e-3*ns_dt} v(xdut.xready.db2)={vdd-0.357-1.10e-3*ns_dt} v(xdut.xready.g)={vdd-0.415-0.98e-3*ns_dt}
.nodeset v(xdut.xready.hold)={0.000+0.01e-3*ns_dt} v(xdut.xready.ka1)={vdd-0.171+2.88e-3*ns_dt} v(xdut.xready.ka1b)={0.005+0.11e-3*ns_dt} v(xdut.xready.ka2)={vdd-0.170+2.86e-3*ns_dt} v(xdut.xready.ka2b)={0.005+0.11e-3*ns_dt}
.nodeset v(xdut.xready.kb1)={vdd-0.167+2.81e-3*ns_dt} v(xdut.xready.kb1b)={0.004+0.10e-3*ns_dt} v(xdut.xready.kb2)={vdd-0.166+2.79e-3*ns_dt} v(xdut.xready.kb2b)={0.004+0.10e-3*ns_dt} v(xdut.xready.kn)={0.254-0.91e-3*ns_dt}
.nodeset v(xdut.xready.nb)={0.199-0.85e-3*ns_dt} v(xdut.xready.nokb)={0.000+0.00e-3*ns_dt} v(xdut.xready.nq)={0.228-1.00e-3*ns_dt} v(xdut.xready.ok)={vdd-0.015+0.33e-3*ns_dt} v(xdut.xready.p)={0.618-0.05e-3*ns_dt}
.nodeset v(xdut.xready.pe)={vdd-0.017+0.38e-3*ns_dt} v(xdut.xready.peb)={0.000+0.00e-3*ns_dt} v(xdut.xready.pl)={0.543-0.04e-3*ns_dt} v(xdut.xready.rn)={0.000+0.01e-3*ns_dt} v(xdut.xready.rw)={vdd-0.019+0.42e-3*ns_dt}
.nodeset v(xdut.xready.rwb)={0.000+0.00e-3*ns_dt} v(xdut.xready.su)={vdd-0.158+0.01e-3*ns_dt} v(xdut.xready.sub)={0.000+0.01e-3*ns_dt} v(xdut.xready.t1)={vdd-0.012+0.25e-3*ns_dt} v(xdut.xready.t2)={vdd-0.012+0.25e-3*ns_dt}
.nodeset v(xdut.xready.ta)={0.478-0.12e-3*ns_dt} v(xdut.xready.tb)={0.524-0.03e-3*ns_dt} v(xdut.xready.x)={0.048+0.05e-3*ns_dt} v(xdut.xready.xb)={vdd-0.003+0.05e-3*ns_dt} v(xdut.xready.xd)={0.000+0.00e-3*ns_dt}
.nodeset v(xdut.xready.xe)={0.000+0.00e-3*ns_dt} v(xdut.xready.y)={0.154+0.88e-3*ns_dt}
.nodeset v(ready)={vdd}
