* copies: each output copy's current against its branch over temperature, from ammeters

* the core with ammeters, written by bench/design/ammeters.py (make probes)
.include $ROOT/build/design/dbg_core_probe.spice
.option method=gear reltol=1e-4

.subckt durabandgap VDD VSS VREF
xcore VDD VSS VREF GA GB A1 A2 B1 B2 CASP dbg_core_probe
xampa VDD VSS A2 A1 GA IBA dbg_amp
xampb VDD VSS B2 B1 GB IBB dbg_amp
xkicka VDD VSS GA GA dbg_startup
xkickb VDD VSS GB GB dbg_startup
xbias VDD VSS GA CASP CASN IBA IBB dbg_bias
.ends

vsupply vdd 0 {vdd}
cload vref 0 2p
xdut vdd 0 vref durabandgap
.include $ROOT/bench/nodesets.spice

.control
let t0 = 5 * floor($temp / 5 + 0.5)
alterparam ns_t = $&t0
reset
save v(vref) v(xdut.a2) v(xdut.b2) v(xdut.xcore.qa2) v(xdut.xcore.qb2) v(xdut.xcore.nin) v(xdut.xcore.ns) v(xdut.xcore.nin2) v(xdut.xcore.dpa2) v(xdut.xcore.dpo) v(xdut.xcore.dpb2) v(xdut.xcore.dps)
+ i(v.xdut.xcore.vs_mpa1) i(v.xdut.xcore.vs_mpa2) i(v.xdut.xcore.vs_mpb1) i(v.xdut.xcore.vs_mpb2) i(v.xdut.xcore.vs_mpo) i(v.xdut.xcore.vs_mps) i(v.xdut.xcore.vs_mpi1) i(v.xdut.xcore.vs_mpi2)
+ i(v.xdut.xcore.vd_mca1) i(v.xdut.xcore.vd_mca2) i(v.xdut.xcore.vd_mcb1) i(v.xdut.xcore.vd_mcb2) i(v.xdut.xcore.vd_mco) i(v.xdut.xcore.vd_mcs) i(v.xdut.xcore.vd_mci1) i(v.xdut.xcore.vd_mci2)
+ i(v.xdut.xcore.vd_mn1) i(v.xdut.xcore.vs_mn1) i(v.xdut.xcore.vs_mn2) i(v.xdut.xcore.vd_mnc) i(v.xdut.xcore.vs_mnc)
dc temp $&t0 125 5
write copies_hot.raw
dc temp $&t0 -40 -5
write copies_cold.raw
.endc
.end
