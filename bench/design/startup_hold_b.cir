* startup_hold_b: core B held off by a PMOS on its gate line, let go at 150 us with core A running

.include spice/durabandgap.spice
.option method=gear reltol=1e-4 klu

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
cload vref 0 2p
xcore vdd 0 vref ga gb a1 a2 b1 b2 casp dbg_core
xampa vdd 0 a2 a1 ga iba dbg_amp
xampb vdd 0 b2 b1 gb ibb dbg_amp
xkicka vdd 0 ga ga dbg_startup
xkickb vdd 0 gb gb dbg_startup
xbias vdd 0 ga casp casn iba ibb dbg_bias

* hold switch, off from 150 us; its gate is driven through 10 kOhm with 1 us edges
vhold holdin 0 pwl(0 0 150u 0 151u {vdd} 600u {vdd})
rhold holdin hold 10k
xhold gb hold vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1

.control
tran 0.2u 600u
meas tran vref_held avg v(vref) from=130u to=150u
meas tran ga_held avg v(ga) from=130u to=150u
meas tran gb_held avg v(gb) from=130u to=150u
meas tran vref_final avg v(vref) from=550u to=600u
meas tran core_b_up when v(gb)={vdd - 0.3} fall=1 from=150u
meas tran vref_enter when v(vref)=0.5445 cross=last
let vref_held_mv = vref_held * 1000
let vref_final_mv = vref_final * 1000
let core_b_up_us = core_b_up * 1e6
let vref_last_cross_us = vref_enter * 1e6
echo "vref_held_mv = $&vref_held_mv"
echo "vref_final_mv = $&vref_final_mv"
echo "core_b_up_us = $&core_b_up_us"
echo "vref_last_cross_us = $&vref_last_cross_us"
.endc
.end
