differential 1 GHz tone with a common-mode 82 GHz residue, and a 20 mA supply load
* outp - outn is 50 mV peak at 1 GHz, so with rf_vs = 10 mV the conversion gain is 10log10(50) dB.
* The supply draws 1.8 V / 90 ohm = 20 mA, which is 36 mW.

vcm cm 0 0.9
vrf rf cm sin(0 0.2 82g)
vifp outp rf sin(0 0.025 1g)
vifn rf outn sin(0 0.025 1g)
rp outp 0 1meg
rn outn 0 1meg
vdd vcc 0 1.8
rsupply vcc 0 90

.control
set num_threads=1
tran 4p 1.5n
set wr_singlescale
set wr_vecnames
wrdata rx_tran.dat v(outp) v(outn) i(vdd)
setplot new
let rf_vs = 0.01
let f_if = 1g
let t_start = 0.5n
let t_stop = 1.5n
let vcc = 1.8
wrdata rx_par.dat rf_vs f_if t_start t_stop vcc
.endc
.end
