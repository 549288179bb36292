* tc: VREF against temperature, box-method TC

.include spice/durabandgap.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
cload vref 0 2p
cready ready 0 50f
xdut vdd 0 vref ready durabandgap
.include $ROOT/bench/nodesets.spice

.control
* two sweeps out from the run's temperature on the 5 C grid, where the nodesets hold
let t0 = 5 * floor($temp / 5 + 0.5)
alterparam ns_t = $&t0
reset
dc temp $&t0 125 5
write tc_hot.raw v(vref)
* VREF at 25 C from the sweep that holds it
if t0 <= 25
  meas dc vref_at_25 find v(vref) at=25
  let vref_25c_mv = vref_at_25 * 1000
  echo "vref_25c_mv = $&vref_25c_mv"
end
dc temp $&t0 -40 -5
write tc_cold.raw v(vref)
if t0 > 25
  meas dc vref_at_25 find v(vref) at=25
  let vref_25c_mv = vref_at_25 * 1000
  echo "vref_25c_mv = $&vref_25c_mv"
end
.endc
.end
