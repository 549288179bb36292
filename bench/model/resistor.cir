* model block: rppd pieces of the core's lengths over temperature

.include ${header}
.option reltol=1e-6

* each piece at the core's branch current, body on VSS
iunit 0 unit 3u
xunit unit 0 0 rppd w=1u l=200u b=0
ir0a 0 r0a 3u
xr0a r0a 0 0 rppd w=1u l=${r0a_length}u b=0
ir0b 0 r0b 3u
xr0b r0b 0 0 rppd w=1u l=${r0b_length}u b=0
itail 0 tail 3u
xtail tail 0 0 rppd w=1u l=${tail_length}u b=0

.control
dc temp -40 125 5
write resistor.raw v(unit) v(r0a) v(r0b) v(tail)
.endc
.end
