* COIL
* Two pi sections. The shunt capacitance puts self-resonance at 300 GHz for any
* inductance. The series resistance alone would give Q = 16 at 80 GHz, and the
* shunt capacitance brings the coil's own Q down to 15 there.
.subckt coil a b gnd l=50p
.param rs='2*3.14159265*80e9*l/16'
.param csh='2.35/((2*3.14159265*300e9)**2*l)'
l1 a m1 'l/2'
r1 m1 n 'rs/2'
l2 n m2 'l/2'
r2 m2 b 'rs/2'
c1 a gnd 'csh/4'
c2 n gnd 'csh/2'
c3 b gnd 'csh/4'
.ends coil

* TRANSFORMER
* Port order carries the dot: p1 and s1 are the dotted ends, so a current into
* p1 induces a current out of s1 through a load on s1-s2. Swapping s1 and s2
* reverses the secondary.
.subckt xfmr p1 p2 s1 s2 gnd lp=50p ls=5p k=0.6
.param rp='2*3.14159265*80e9*lp/16'
.param rsec='2*3.14159265*80e9*ls/16'
.param cp='2.35/((2*3.14159265*300e9)**2*lp)'
.param cs='2.35/((2*3.14159265*300e9)**2*ls)'
lp1 p1 pm1 'lp/2'
rp1 pm1 pn 'rp/2'
lp2 pn pm2 'lp/2'
rp2 pm2 p2 'rp/2'
cp1 p1 gnd 'cp/4'
cp2 pn gnd 'cp/2'
cp3 p2 gnd 'cp/4'
ls1 s1 sm1 'ls/2'
rs1 sm1 sn 'rsec/2'
ls2 sn sm2 'ls/2'
rs2 sm2 s2 'rsec/2'
cs1 s1 gnd 'cs/4'
cs2 sn gnd 'cs/2'
cs3 s2 gnd 'cs/4'
k1 lp1 ls1 k
k2 lp2 ls2 k
.ends xfmr

* BALUN
* 1:1, single-ended primary from in to gnd, secondary halves from outp to ct
* and ct to outn. The dot is at in and outp.
.subckt balun in outp outn ct gnd l=60p k=0.6
.param rw='2*3.14159265*80e9*l/16'
.param cw='2.35/((2*3.14159265*300e9)**2*l)'
lp1 in pm1 'l/2'
rp1 pm1 pn 'rw/2'
lp2 pn pm2 'l/2'
rp2 pm2 gnd 'rw/2'
cp1 in gnd 'cw/4'
cp2 pn gnd 'cw/2'
ls1 outp sm1 'l/2'
rs1 sm1 ct 'rw/2'
ls2 ct sm2 'l/2'
rs2 sm2 outn 'rw/2'
cs1 outp gnd 'cw/4'
cs2 ct gnd 'cw/2'
cs3 outn gnd 'cw/4'
k1 lp1 ls1 k
k2 lp2 ls2 k
.ends balun

* PAD
.subckt pad p gnd
c1 p gnd 20f
.ends pad
