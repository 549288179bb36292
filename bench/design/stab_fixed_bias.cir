* stab_fixed_bias: loop gain of core A, amplifier A biased from a fixed source of the designed current

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 10
cload vref 0 2p
xcore vdd 0 vref ga gb a1 a2 b1 b2 casp dbg_core
xampa vdd 0 a2 a1 outa ibfixed dbg_amp
xampb vdd 0 b2 b1 outb ibb dbg_amp
xkicka vdd 0 ga ga dbg_startup
xkickb vdd 0 gb gb dbg_startup
xbias vdd 0 ga casp casn iba ibb dbg_bias

* the designed bias current, measured in a copy of amplifier A's input diode
vmeasure iba ibcopy 0
xmcopy ibcopy ibcopy 0 0 sg13_lv_nmos w=4u l=10u ng=1 m=1
ifixed vdd ibfixed dc {ibias}

* probes between each amplifier output and its gate line; dbg_bias stays on the loop side
vprobea outa ga dc 0 ac {probe_va}
iprobea 0 outa dc 0 ac {probe_ia}
vprobeb outb gb dc 0 ac {probe_vb}
iprobeb 0 outb dc 0 ac {probe_ib}
.param probe_va=0 probe_ia=0 probe_vb=0 probe_ib=0 ibias=0.73u
.nodeset v(ga)={vdd-0.45} v(gb)={vdd-0.45}
.nodeset v(xbias.pm)={vdd-0.44} v(xbias.nm)=0.22 v(ibb)=0.63

.control
* set the fixed source to the current that dbg_bias gives at this corner, then hold it
op
let iba_ua = i(vmeasure) * 1e6
echo "iba_ua = $&iba_ua"
let iba = i(vmeasure)
alterparam ibias = $&iba
reset
op
let ifixed_ua = @ifixed[dc] * 1e6
echo "ifixed_ua = $&ifixed_ua"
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
.endc
.end
