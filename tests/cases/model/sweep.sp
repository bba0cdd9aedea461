model case: the Verilog-A receiver at two RF levels, parameters by hand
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

* The input resonates at 82 GHz in 20 mS, so rfin sees exactly half the source.
.model receiver lumen_rx g_in=20m c_in=100f l_in=37.67147p
+ lna_gain=10 lna_limit=0.3 lna_knee=2 lna_rout=50 lna_lout=0 lna_cout=0
+ mix_rin=50 mix_lin=0 mix_cin=0 lo_rin=50 lo_limit=0.1 mix_gain=2
+ if_pole=5g if_limit=0.4 if_knee=1 if_rout=10

x0 outp0 outn0 model_copy amplitude=6.32456m
x1 outp1 outn1 model_copy amplitude=63.2456m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25p 1.5n 0 0.25p
wrdata sweep.dat v(outp0) v(outn0) v(outp1) v(outn1)
.endc
.end
