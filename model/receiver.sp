model: the extracted receiver, RF 82 GHz at -40 dBm, LO 81 GHz at 0 dBm
.include @HEADER@
.include @NETLIST@
.include @CIRCUITS@/rx.sp

* SUPPLY
vdd vsrc 0 {vdd}
lbond vsrc vbond 0.5n
rbond vbond vcc 0.2

* REFERENCE
iref vcc iref dc 2.1m

* RF: -40 dBm available from 50 ohm
vrf rfsrc 0 dc 0 sin(0 6.325m 82g)
rrf rfsrc rfin 50

* LO: 0 dBm available from 50 ohm
vlo losrc 0 dc 0 sin(0 0.6325 81g)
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
tran 0.25p @STOP@ 0 0.25p
wrdata receiver_tran.dat v(outp) v(outn)
.endc
.end
