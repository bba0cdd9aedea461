rx_full: collector-emitter extremes of every HBT and compression, RF 82 GHz at -25 dBm, LO 81 GHz at 0 dBm
.include cores.sp
.include ../circuits/rx.sp

* The supply and the RF level are parameters, so later runs can move them with alterparam.
.param vsupply={vdd}
.param rfamp=35.57m

* SUPPLY
* The IP is fed through a bond wire, modelled as 0.5 nH and 0.2 ohm from the
* ideal source, so the cores' own decoupling sets the supply impedance.
vdd vsrc 0 {vsupply}
lbond vsrc vbond 0.5n
rbond vbond vcc 0.2

* REFERENCE
iref vcc iref dc 2.1m

* RF: -25 dBm available from 50 ohm, so 35.57 mV open-circuit amplitude
vrf rfsrc 0 dc 0 sin(0 {rfamp} 82g)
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

* HEADROOM AT THE CORNER SUPPLY
* Every node voltage is written, for the HBT terminals anywhere in the hierarchy.
tran 0.25p 1.5n 0 0.25p
write rx_full.raw
wrdata rx_full_if.dat v(outp) v(outn)

* SMALL SIGNAL AT THE CORNER SUPPLY
* -40 dBm, the level of the rx bench, for the compression at -25 dBm.
alterparam rfamp = 6.325m
reset
tran 0.25p 1.5n 0 0.25p
wrdata rx_full_small.dat v(outp) v(outn)

* LIMIT AT 1.98 V
* The VCE limit is stated at 1.98 V. VBE-referenced stacks peak with slow
* devices at -20 C, so the last run holds 1.98 V at every corner and keeps
* the corner's process and temperature.
alterparam rfamp = 35.57m
alterparam vsupply = 1.98
reset
tran 0.25p 1.5n 0 0.25p
write rx_full_hv.raw
let vcc_hv = mean(v(vsrc))
echo "vcc_v = $&vcc_hv"

setplot new
let index = 0
let t_start = 0.5e-9
let t_stop = 1.5e-9
let rf_vs = 35.57e-3
let rf_vs_small = 6.325e-3
let f_if = 1e9
wrdata rx_full_par.dat index t_start t_stop rf_vs rf_vs_small f_if
.endc
.end
