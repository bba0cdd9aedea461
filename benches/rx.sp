rx: receiver conversion gain and supply power, RF 82 GHz at -40 dBm, LO 81 GHz at 0 dBm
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

* FREQUENCIES
* The LO follows f_rf 1 GHz below, so a sweep of f_rf keeps the IF at 1 GHz.
.param f_rf=82g
.param f_lo={f_rf-1g}

* RF: -40 dBm available from 50 ohm, so 6.325 mV open-circuit amplitude
vrf rfsrc 0 dc 0 sin(0 6.325m {f_rf})
rrf rfsrc rfin 50

* LO: 0 dBm available from 50 ohm
vlo losrc 0 dc 0 sin(0 0.6325 {f_lo})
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
save v(outp) v(outn) i(vdd) v(vcc) v(iref)

* 1 ns window of whole IF, RF and LO cycles after 0.5 ns of settling
tran 0.25p 1.5n 0 0.25p
let vcc_avg = mean(v(vcc))
let iref_v = mean(v(iref))
wrdata rx_tran.dat v(outp) v(outn) i(vdd)
let iref_margin = vcc_avg - iref_v
echo "iref_margin_v = $&iref_margin"

set vcc_measured = $&vcc_avg
setplot new
let index = 0
let rf_vs = 6.325e-3
let f_if = 1e9
let t_start = 0.5e-9
let t_stop = 1.5e-9
let vcc = $vcc_measured
wrdata rx_par.dat index rf_vs f_if t_start t_stop vcc
.endc
.end
