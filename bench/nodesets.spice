* nodesets of the whole reference (instance xdut), shared by its DC and AC benches
* a start for the operating point near the running state at ns_t degrees C
.param ns_t=27 ns_dt={ns_t-27}
.nodeset v(xdut.ga)={vdd-0.437+1.0e-3*ns_dt} v(xdut.gb)={vdd-0.437+1.0e-3*ns_dt} v(vref)=0.55
.nodeset v(xdut.a1)={0.580-1.7e-3*ns_dt} v(xdut.a2)={0.580-1.7e-3*ns_dt} v(xdut.b1)={0.633-1.6e-3*ns_dt} v(xdut.b2)={0.633-1.6e-3*ns_dt}
.nodeset v(xdut.casp)={vdd-0.611+0.72e-3*ns_dt} v(xdut.casn)={0.610-1.3e-3*ns_dt}
.nodeset v(xdut.xbias.pm)={vdd-0.437+0.7e-3*ns_dt} v(xdut.xbias.nm)={0.221-0.85e-3*ns_dt} v(xdut.iba)={0.635-0.75e-3*ns_dt} v(xdut.ibb)={0.635-0.75e-3*ns_dt}
.nodeset v(xdut.xcore.qa2)={0.525-1.88e-3*ns_dt} v(xdut.xcore.qb2)={0.578-1.8e-3*ns_dt} v(xdut.xcore.nin)={0.312-0.45e-3*ns_dt} v(xdut.xcore.ns)={0.313-0.41e-3*ns_dt} v(xdut.xcore.nin2)={0.609-1.2e-3*ns_dt}
