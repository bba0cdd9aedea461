* cascode pair
.subckt pair vcc b out gnd nx=1
xq1 mid b e1 gnd npn13g2 nx={nx}
Xq2 out vcc mid gnd
+ NPN13G2 Nx = 1
re e1 gnd 300
rc vcc out 300
.ends pair
