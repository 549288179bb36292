* model block: both amplifiers, the bias and the core's mirror, with each core's junction branch as a load

.include ${header}
.include ${netlist}
.option method=gear reltol=1e-6

vsupply vdd 0 {vdd}
xampa vdd 0 a2 ina ga iba dbg_amp
xampb vdd 0 b2 inb gb ibb dbg_amp
xbias vdd 0 ga casp casn iba ibb dbg_bias

* the core's mirror as drawn in dbg_core, each unit behind its cascode
xmpa1 dpa1 ga vdd vdd sg13_lv_pmos w=40u l=7u ng=4
xmca1 a1 casp dpa1 vdd sg13_lv_pmos w=40u l=4u ng=4
xmpa2 dpa2 ga vdd vdd sg13_lv_pmos w=40u l=7u ng=4
xmca2 a2 casp dpa2 vdd sg13_lv_pmos w=40u l=4u ng=4
xmpb1 dpb1 gb vdd vdd sg13_lv_pmos w=40u l=7u ng=4
xmcb1 b1 casp dpb1 vdd sg13_lv_pmos w=40u l=4u ng=4
xmpb2 dpb2 gb vdd vdd sg13_lv_pmos w=40u l=7u ng=4
xmcb2 b2 casp dpb2 vdd sg13_lv_pmos w=40u l=4u ng=4
xmpi1 dpi1 ga vdd vdd sg13_lv_pmos w=40u l=2.33u ng=4
xmci1 i1 casp dpi1 vdd sg13_lv_pmos w=120u l=4u ng=12
xmpi2 dpi2 ga vdd vdd sg13_lv_pmos w=40u l=2.33u ng=4
xmci2 i2 casp dpi2 vdd sg13_lv_pmos w=120u l=4u ng=12
xmpo dpo ga vdd vdd sg13_lv_pmos w=80u l=7u ng=8
xmco o casp dpo vdd sg13_lv_pmos w=80u l=4u ng=8
xmlo o o o vdd sg13_lv_pmos w=10u l=1u ng=2
xmps dps gb vdd vdd sg13_lv_pmos w=50u l=7u ng=5
xmcs nin2 casp dps vdd sg13_lv_pmos w=50u l=4u ng=5
xmnci nin2 nin2 nin 0 sg13_lv_nmos w=20u l=10u ng=2
xmn1 nin nin 0 0 sg13_lv_nmos w=32u l=40u ng=4
xmn2 ns nin 0 0 sg13_lv_nmos w=32u l=40u ng=4
xmnc s nin2 ns 0 sg13_lv_nmos w=20u l=10u ng=2

* amplifier inputs: a 0 V source at each negative input for the noise runs
vnoisea ina a1 0 ac 1
vnoiseb inb b1 0 ac 1

* branch 1 nodes held at the model's first solution, branch 2 nodes loaded by its conductance
ba1 a1h 0 v = pwl(temper, ${a1_table})
vmeter_a1 a1 a1h 0
ba2 a2l 0 i = v(a2l) * pwl(temper, ${a2_table})
vmeter_a2 a2 a2l 0
bb1 b1h 0 v = pwl(temper, ${b1_table})
vmeter_b1 b1 b1h 0
bb2 b2l 0 i = v(b2l) * pwl(temper, ${b2_table})
vmeter_b2 b2 b2l 0

* copies into their nodes' voltages
bi1 i1h 0 v = pwl(temper, ${b1_table})
vmeter_i1 i1 i1h 0
bi2 i2h 0 v = pwl(temper, ${qb2_table})
vmeter_i2 i2 i2h 0
bo oh 0 v = pwl(temper, ${vref_table})
vmeter_o o oh 0
bs sh 0 v = pwl(temper, ${vref_table})
vmeter_s s sh 0

.nodeset v(ga)={vdd-0.44} v(gb)={vdd-0.44} v(casp)={vdd-0.62} v(a2)=0.58 v(b2)=0.63
.nodeset v(xbias.pm)={vdd-0.44} v(xbias.nm)=0.22 v(iba)=0.63 v(ibb)=0.63

.control
save v(a1) v(a2) v(b1) v(b2) i(vmeter_a1) i(vmeter_a2) i(vmeter_b1) i(vmeter_b2) i(vmeter_i1) i(vmeter_i2) i(vmeter_o) i(vmeter_s)
* each sweep starts one step beyond 25 C; its first point is dropped, because the
* operating point from the nodesets can miss the amplifiers' self-biased current
dc temp 20 125 5
write loops_hot.raw
dc temp 30 -40 -5
write loops_cold.raw

* gm over current of the matched devices and the noise at each amplifier's input, at 27 C
delete all
option temp=27
op
let gm_unit_a = @n.xmpa2.nsg13_lv_pmos[gm] / @n.xmpa2.nsg13_lv_pmos[ids]
let gm_unit_b = @n.xmpb2.nsg13_lv_pmos[gm] / @n.xmpb2.nsg13_lv_pmos[ids]
let gm_injection = @n.xmpi1.nsg13_lv_pmos[gm] / @n.xmpi1.nsg13_lv_pmos[ids]
let gm_copy_a = @n.xmpo.nsg13_lv_pmos[gm] / @n.xmpo.nsg13_lv_pmos[ids]
let gm_copy_b = @n.xmps.nsg13_lv_pmos[gm] / @n.xmps.nsg13_lv_pmos[ids]
let gm_sink = @n.xmn1.nsg13_lv_nmos[gm] / @n.xmn1.nsg13_lv_nmos[ids]
let gm_input_a = @n.xampa.xm1.nsg13_lv_nmos[gm]
let gm_load_a = @n.xampa.xm3.nsg13_lv_pmos[gm]
let gm_input_b = @n.xampb.xm1.nsg13_lv_nmos[gm]
let gm_load_b = @n.xampb.xm3.nsg13_lv_pmos[gm]
echo "gm_unit_a = $&gm_unit_a"
echo "gm_unit_b = $&gm_unit_b"
echo "gm_injection = $&gm_injection"
echo "gm_copy_a = $&gm_copy_a"
echo "gm_copy_b = $&gm_copy_b"
echo "gm_sink = $&gm_sink"
echo "gm_input_a = $&gm_input_a"
echo "gm_load_a = $&gm_load_a"
echo "gm_input_b = $&gm_input_b"
echo "gm_load_b = $&gm_load_b"
noise v(ga) vnoisea dec 10 10 100k
let noise_input_a = inoise_total
echo "noise_input_a = $&noise_input_a"
noise v(gb) vnoiseb dec 10 10 100k
let noise_input_b = inoise_total
echo "noise_input_b = $&noise_input_b"
.endc
.end
