model: the Verilog-A receiver, RF 82 GHz power sweep, LO 81 GHz at 0 dBm
.include @HEADER@
.include @NETLIST@

* One copy for each RF level, each loaded as the receiver bench.
.subckt model_copy outp outn amplitude=6.325m
vrf rfs 0 dc 0 sin(0 {amplitude} 82g)
rrf rfs rfin 50
vlo los 0 dc 0 sin(0 0.6325 81g)
rlo los loin 50
n1 rfin loin ifp ifn 0 receiver
cbp ifp outp 100p
cbn ifn outn 100p
rlp outp 0 50
rln outn 0 50
.ends model_copy

.model receiver lumen_rx @PARAMETERS@

@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25p @STOP@ 0 0.25p
wrdata model_tran.dat @VECTORS@
.endc
.end
