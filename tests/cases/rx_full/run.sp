vce test case for the flattener and raw reader
.lib cornerHBT.lib hbt_typ
.include cells.spice
.options method=gear reltol=1e-4

.param vsupply=1.8
vcc vcc 0 {vsupply}
vkick kick 0 pwl(0 1.0 20p 0.9 40p 1.0 400p 1.0) $ base kick before the window
vin in kick sin(0 0.03 20g 100p)
xtop vcc in out GND Stack
rload out 0 2k
voutp outp out dc 0
rna vcc outn 1k
rnb outn 0 1k

.control
set num_threads=1
tran 1p 400p
meas tran vcc_avg avg v(vcc) from=100p to=400p
write rx_full.raw
set wr_singlescale
set wr_vecnames
wrdata rx_full_if.dat v(outp) v(outn)
let vce_top = v(xtop.c2) - v(xtop.e2)
let vce_upper = v(out) - v(xtop.xlow.mid)
let vce_lower = v(xtop.xlow.mid) - v(xtop.xlow.e1)
meas tran top_max max vce_top from=100p to=400p
meas tran top_min min vce_top from=100p to=400p
meas tran upper_max max vce_upper from=100p to=400p
meas tran upper_min min vce_upper from=100p to=400p
meas tran lower_max max vce_lower from=100p to=400p
meas tran lower_min min vce_lower from=100p to=400p
meas tran kick_max max vce_top from=0 to=100p
meas tran kick_min min vce_lower from=0 to=100p
alterparam vsupply = 1.9
reset
tran 1p 400p
write rx_full_hv.raw
wrdata rx_full_small.dat v(outp) v(outn)
let t_start = 100p
let t_stop = 400p
let rf_vs = 0.06
let rf_vs_small = 0.01
let f_if = 20e9
wrdata rx_full_par.dat t_start t_stop rf_vs rf_vs_small f_if
let vce_top = v(xtop.c2) - v(xtop.e2)
let vce_upper = v(out) - v(xtop.xlow.mid)
let vce_lower = v(xtop.xlow.mid) - v(xtop.xlow.e1)
meas tran hv_top_max max vce_top from=100p to=400p
meas tran hv_upper_max max vce_upper from=100p to=400p
meas tran hv_lower_max max vce_lower from=100p to=400p
meas tran hv_lower_min min vce_lower from=100p to=400p
.endc
.end
