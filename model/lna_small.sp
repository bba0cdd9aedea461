model: LNA S-parameters and noise near 82 GHz, between 50 ohm ports with the pad
.include @HEADER@
.include @NETLIST@
.include @CIRCUITS@/passives.sp
.include @CIRCUITS@/lna.sp

* SUPPLY
vdd vsrc 0 {vdd}
lbond vsrc vbond 0.5n
rbond vbond vcc 0.2

* BIAS
iref vcc iref dc 2.1m
xbias vcc 0 iref vb1 vb23 vcas vbm vblo vbif bias_core

* PORTS
* The port resistance of an sp source is silent in .noise, so a separate source
* behind a real 50 ohm resistor is switched in for the noise run.
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
rport inp in 1m
vs ins 0 dc 0 ac 1
rs ins in 1e12
xpad in 0 pad
v2 out 0 dc 0 ac 0 portnum 2 z0 50

xlna vcc 0 in out vb1 vb23 vcas lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 15 76e9 90e9
wrdata lna_sp.dat S_1_1 S_2_1 S_1_2 S_2_2

alter rport 1e12
alter rs 50
noise v(out) vs lin 3 81e9 83e9
setplot noise1
wrdata lna_noise.dat inoise_spectrum
.endc
.end
