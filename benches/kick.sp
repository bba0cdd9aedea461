kick: ring-down of the receiver after a short pulse into rfin, LO held at its DC bias
.include cores.sp
.include ../circuits/rx.sp

* SUPPLY
* The IP is fed through a bond wire, modelled as 0.5 nH and 0.2 ohm from the
* ideal source, so the cores' own decoupling sets the supply impedance.
vdd vsrc 0 {vdd}
lbond vsrc vbond 0.5n
rbond vbond vcc 0.2

* REFERENCE
iref vcc iref dc 2.1m

* RF KICK
* A 200 mV, 4 ps triangle from 50 ohm, after 100 ps at the operating point.
* Its spectrum is flat to beyond 100 GHz, so it excites every tank, the
* supply loop and any mode that mu from the ports cannot see.
vrf rfsrc 0 dc 0 pwl(0 0 100p 0 102p 0.2 104p 0)
rrf rfsrc rfin 50

* LO AT DC THROUGH ITS SOURCE RESISTANCE
vlo losrc 0 dc 0
rlo losrc loin 50

xrx vcc 0 rfin loin ifp ifn iref rx

* IF LOAD
cbp ifp outp 100p
cbn ifn outn 100p
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrx.lnaout) v(ifp) v(ifn) v(vcc)

tran 0.5p 4n 0 0.5p
wrdata kick.dat v(xrx.lnaout) v(ifp) v(ifn) v(vcc)

setplot new
let index = 0
let t_kick = 100e-12
let t_last = 2.5e-9
let t_stop = 4e-9
wrdata kick_par.dat index t_kick t_last t_stop
.endc
.end
