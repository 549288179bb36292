* noise_parts: the output noise at VREF by source, for figures.py noise

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 10
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
* the nodesets at this run's temperature
alterparam ns_t = $temp
reset
op
noise v(vref) vsupply dec 20 10 100k 1
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
print all > noise_parts.txt
.endc
.end
