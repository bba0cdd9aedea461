.subckt bias_core vcc gnd iref vb1 vb23 vcas vbm vblo vbif

* REFERENCE SPLIT
* iref divides between the mixer replica (at iref) and the plain reference
* (behind rsplit). Both legs are set by rsil ratios, so the split holds over
* temperature and the current densities follow the devices that mirror them.
xqm iref iref em gnd npn13G2 Nx=1         $ replica of one lower-pair emitter
xrm em gnd gnd rsil w=1e-6 l=16.3e-6 b=0  $ 114 ohm, lower-pair emitter resistor times its Nx
xrsplit iref vbe gnd rsil w=1e-6 l=11.9e-6 b=0  $ 83 ohm, drops the replica's 0.1 V less VT*ln(Ip/Im)
xqp vbe vbe gnd gnd npn13G2 Nx=1          $ one emitter at the signal devices' density
xcm iref gnd cap_cmim w=30e-6 l=30e-6     $ 1.35 pF, reference noise filter
xcp vbe gnd cap_cmim w=30e-6 l=30e-6      $ 1.35 pF, reference noise filter

* VBE LINES
* Each block isolates and decouples its own line.
xr1 vbe vb1 gnd rsil w=2e-6 l=1e-6 b=0    $ link, keeps the ports distinct nets
xr23 vbe vb23 gnd rsil w=2e-6 l=1e-6 b=0  $ link
xrif vbe vbif gnd rsil w=2e-6 l=1e-6 b=0  $ link
xrbm iref vbm gnd rsil w=2e-6 l=1e-6 b=0  $ link

* CASCODE AND LO BIAS
* Dividers from VCC with about 100 ohm source impedance, so no HBT sits
* under a node held near VCC.
xrct vcc vcas gnd rppd w=6e-6 l=2.5e-6 b=0   $ top of vcas, 0.15 V drop
xrcb vcas gnd gnd rppd w=2e-6 l=9.3e-6 b=0   $ bottom of vcas
xcc vcas gnd cap_cmim w=30e-6 l=30e-6        $ 1.35 pF
xrlt vcc vblo gnd rppd w=6e-6 l=2.4e-6 b=0   $ top of vblo, 0.075 V drop
xrlb vblo gnd gnd rppd w=2e-6 l=18.5e-6 b=0  $ bottom of vblo
xcl vblo gnd cap_cmim w=30e-6 l=30e-6        $ 1.35 pF

.ends bias_core
