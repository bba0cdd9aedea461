rx_full: collector-emitter extremes of every HBT at 1.98 V, RF 82 GHz at -25 dBm, LO 81 GHz at 0 dBm
.include ../circuits/rx.sp

* SUPPLY AND REFERENCE
* The supply is held at 1.98 V at every corner, whatever the corner's own vdd,
* because VBE-referenced stacks peak with slow devices at -20 C and the limit
* applies at 1.98 V.
vdd vcc 0 1.98
iref vcc iref dc 2.1m

* RF: -25 dBm available from 50 ohm, so 35.57 mV open-circuit amplitude
vrf rfsrc 0 dc 0 sin(0 35.57m 82g)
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

* every node voltage, for the HBT terminals anywhere in the hierarchy
tran 0.25p 1.5n 0 0.25p
let vcc_avg = mean(v(vcc))
echo "vcc_v = $&vcc_avg"
write rx_full.raw

set vcc_measured = $&vcc_avg
setplot new
let index = 0
let t_start = 0.5e-9
let t_stop = 1.5e-9
let vcc = $vcc_measured
wrdata rx_full_par.dat index t_start t_stop vcc
.endc
.end
