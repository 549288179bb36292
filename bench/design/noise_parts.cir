* noise_parts: each device's share of the output noise at VREF

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 10
cload vref 0 2p
xdut vdd 0 vref durabandgap
.nodeset v(xdut.ga)={vdd-0.44} v(xdut.gb)={vdd-0.44} v(vref)=0.55 v(xdut.casp)={vdd-0.62}
.nodeset v(xdut.a1)=0.58 v(xdut.a2)=0.58 v(xdut.b1)=0.63 v(xdut.b2)=0.63

.control
op
noise v(vref) vsupply dec 10 10 100k 1
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
print all > noise_parts.txt
.endc
.end
