.subckt bias_core vcc gnd iref vb1 vb23 vcas vbm vblo vbif

* REFERENCE SPLIT
* iref divides between the mixer replica (at iref) and the plain reference
* (behind rsplit). Both legs are set by rsil, so the split holds over
* temperature and each density follows the devices that mirror it.
xqm iref iref em1 gnd npn13G2 Nx=1         $ one lower-pair emitter, 0.85 mA
xrm1 em1 em2 gnd rsil w=2e-6 l=5.1e-6 b=0  $ four lower-pair emitter resistors in series,
xrm2 em2 em3 gnd rsil w=2e-6 l=5.1e-6 b=0  $ 89 ohm for the Nx = 4 pair's 22 ohm
xrm3 em3 em4 gnd rsil w=2e-6 l=5.1e-6 b=0
xrm4 em4 gnd gnd rsil w=2e-6 l=5.1e-6 b=0
xrsplit iref vbe gnd rsil w=2e-6 l=11.5e-6 b=0 $ 50 ohm, drops the replica's 75 mV less VT*ln(1.2/0.85)
xqp vbe vbe gnd gnd npn13G2 Nx=1           $ one emitter at 1.2 mA, the LNA and sink density
xcm iref gnd cap_cmim w=30e-6 l=30e-6      $ 1.35 pF, reference noise filter
xcp vbe gnd cap_cmim w=30e-6 l=30e-6       $ 1.35 pF, reference noise filter

* VBE LINES
* Each block isolates and decouples its own line.
xr1 vbe vb1 gnd rsil w=2e-6 l=1e-6 b=0     $ link, keeps the ports distinct nets
xr23 vbe vb23 gnd rsil w=2e-6 l=1e-6 b=0   $ link
xrif vbe vbif gnd rsil w=2e-6 l=1e-6 b=0   $ link
xrbm iref vbm gnd rsil w=2e-6 l=1e-6 b=0   $ link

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
