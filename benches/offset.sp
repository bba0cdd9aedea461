offset: mixer differential DC offset, LO source at 0 V, RF input terminated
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

* RF TERMINATION
rrf rfin 0 50

* LO AT DC THROUGH ITS SOURCE RESISTANCE
vlo losrc 0 dc 0
rlo losrc loin 50

xrx vcc 0 rfin loin ifp ifn iref rx

* IF LOAD: off-chip DC blocks into 2 x 50 ohm
cbp ifp outp 100p
cbn ifn outn 100p
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrx.mixp) v(xrx.mixn)

* The post script averages the second half of the run.
tran 10p 2n
wrdata offset.dat v(xrx.mixp) v(xrx.mixn)
.endc
.end
