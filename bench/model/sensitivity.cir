* model check: VREF against an offset at each amplifier's positive input, whole reference at 27 C

.include ${header}
.include ${netlist}
.option method=gear reltol=1e-4 temp=27

vsupply vdd 0 {vdd}
cload vref 0 2p
xcore vdd 0 vref ga gb a1 a2 b1 b2 casp dbg_core
xampa vdd 0 inpa a1 ga iba dbg_amp
xampb vdd 0 inpb b1 gb ibb dbg_amp
xkicka vdd 0 ga ga dbg_startup
xkickb vdd 0 gb gb dbg_startup
xbias vdd 0 ga casp casn iba ibb dbg_bias
voffseta inpa a2 0
voffsetb inpb b2 0
.nodeset v(ga)={vdd-0.44} v(gb)={vdd-0.44} v(vref)=0.55 v(casp)={vdd-0.62}
.nodeset v(a1)=0.58 v(a2)=0.58 v(b1)=0.63 v(b2)=0.63

.control
save v(vref)
dc voffseta -100u 100u 100u
write sensitivity_a.raw
dc voffsetb -100u 100u 100u
write sensitivity_b.raw
.endc
.end
