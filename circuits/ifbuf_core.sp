.subckt ifbuf_core vcc gnd inp inn outp outn vbif

* COUPLING
xc1 bp inp cap_cmim w=58e-6 l=58e-6 $ 5 pF, corner near 15 MHz with 2 kohm, bottom plate toward the mixer
xc2 bn inn cap_cmim w=58e-6 l=58e-6

* BASE BIAS
xr1 vcc bb gnd rppd w=2e-6 l=2.3e-6 b=0 $ 330 ohm, about 70 mV below VCC
xr2 bb gnd gnd rppd w=2e-6 l=66e-6 b=0 $ 8.6 kohm, 0.2 mA divider
xc3 bb gnd cap_cmim w=20e-6 l=20e-6
xr3 bb bp gnd rppd w=1e-6 l=7.7e-6 b=0 $ 2 kohm, light load on the mixer
xr4 bb bn gnd rppd w=1e-6 l=7.7e-6 b=0

* FOLLOWERS
xq1 vcc bp outp gnd npn13G2 Nx=8 $ low output resistance into 50 ohm
xq2 vcc bn outn gnd npn13G2 Nx=8

* SINKS
* No emitter resistor, so the plain diode reference on vbif sets the current.
xq3 outp sp gnd gnd npn13G2 Nx=5 $ 6 mA at the common 1.2 mA per emitter
xq4 outn sn gnd gnd npn13G2 Nx=5
xr5 vbif sp gnd rppd w=4e-6 l=1.3e-6 b=0 $ 100 ohm, 2 mV of base current drop
xr6 vbif sn gnd rppd w=4e-6 l=1.3e-6 b=0
xc5 sp gnd cap_cmim w=20e-6 l=20e-6
xc6 sn gnd cap_cmim w=20e-6 l=20e-6

* SUPPLY
xcd vcc gnd cap_cmim w=40e-6 l=40e-6 $ 2.4 pF, local decoupling of the follower collectors

.ends ifbuf_core
