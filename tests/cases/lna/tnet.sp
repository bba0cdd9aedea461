resistor T-network between 50 ohm ports, and a 50 ohm divider for noise
.temp 16.85

* T-NETWORK
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
ra p1 mid 25
rb mid p2 25
rs mid 0 100

* DIVIDER
vsrc src 0 dc 0 ac 1
rsrc src out 50
rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 200 1g 200g
wrdata lna_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
noise v(out) vsrc lin 3 81g 83g
setplot noise1
wrdata lna_noise.dat inoise_spectrum
.endc
.end
