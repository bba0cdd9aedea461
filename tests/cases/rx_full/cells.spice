* LEAF CELLS
.include leaf/pair.spice

.subckt STACK vcc in out gnd
XQ3 c2 in e2 gnd npn13G2 Nx=2 ; own device at this level
r3 vcc c2 500
r4 e2 gnd 200
xlow vcc c2 out gnd
+ pair nx=1
.ends stack
