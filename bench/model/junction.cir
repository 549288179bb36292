* model block: diode-connected npn13G2 instances over temperature, and one off leak dummy

.include ${header}
.option method=gear reltol=1e-6 abstol=1e-16 vntol=1e-8

* one instance a current, each substrate on its own source
ijunction1 0 c1 2n
xq1 c1 c1 0 s1 npn13G2 nx=1
vsubstrate1 s1 0 0
ijunction2 0 c2 4n
xq2 c2 c2 0 s2 npn13G2 nx=1
vsubstrate2 s2 0 0
ijunction3 0 c3 8n
xq3 c3 c3 0 s3 npn13G2 nx=1
vsubstrate3 s3 0 0
ijunction4 0 c4 16n
xq4 c4 c4 0 s4 npn13G2 nx=1
vsubstrate4 s4 0 0
ijunction5 0 c5 32n
xq5 c5 c5 0 s5 npn13G2 nx=1
vsubstrate5 s5 0 0
ijunction6 0 c6 64n
xq6 c6 c6 0 s6 npn13G2 nx=1
vsubstrate6 s6 0 0
ijunction7 0 c7 128n
xq7 c7 c7 0 s7 npn13G2 nx=1
vsubstrate7 s7 0 0
ijunction8 0 c8 256n
xq8 c8 c8 0 s8 npn13G2 nx=1
vsubstrate8 s8 0 0
ijunction9 0 c9 512n
xq9 c9 c9 0 s9 npn13G2 nx=1
vsubstrate9 s9 0 0

* leak dummy as on the Q1 nodes: collector on the node, base and emitter on VSS
vdummy d 0 0.55
xqdummy d 0 0 sd npn13G2 nx=10
vsubstrated sd 0 0

.control
dc temp -40 125 5
write junction.raw v(c1) i(vsubstrate1) v(c2) i(vsubstrate2) v(c3) i(vsubstrate3) v(c4) i(vsubstrate4) v(c5) i(vsubstrate5) v(c6) i(vsubstrate6) v(c7) i(vsubstrate7) v(c8) i(vsubstrate8) v(c9) i(vsubstrate9) i(vdummy) i(vsubstrated)
.endc
.end
