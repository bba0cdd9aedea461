.subckt lna_core vcc gnd in b1 vfb1 e1 c1 b2 vfb2 c2 b3 vfb3 c3 out vb1 vb23 vcas

* INPUT
xcin in b1 cap_cmim w=26e-6 l=26e-6          $ 1.0 pF DC block, the source sits at 0 V

* STAGE 1
xq1 m1 b1 e1 gnd npn13G2 Nx=4                $ 4.8 mA at the common density, NFmin 0.38 dB above its optimum
xq1c c1 cas1 m1 gnd npn13G2 Nx=4             $ cascode, same size as xq1
xrb1 vb1 vfb1 gnd rppd w=4e-6 l=1e-6 b=0     $ 82 ohm, 1.3 mV base-current drop at beta 300
xcb1 vfb1 gnd cap_cmim w=25e-6 l=25e-6       $ 0.94 pF, grounds the cold end of Lp
xrc1 vcas cas1 gnd rppd w=1e-6 l=1e-6 b=0    $ 330 ohm, isolates the shared vcas line
xcc1 cas1 gnd cap_cmim w=20e-6 l=20e-6       $ 0.6 pF cascode base decoupling

* INTERSTAGE 1 TO 2
* A small coupling capacitor taps the stage-1 tank, so stage 1 runs well below
* its available gain and the LNA stays near 22 dB.
xk12 c1 b2 cap_cmim w=5.1e-6 l=5.1e-6        $ 40 fF

* STAGE 2
xq2 m2 b2 gnd gnd npn13G2 Nx=4               $ 4.8 mA at the common density
xq2c c2 cas2 m2 gnd npn13G2 Nx=4             $ cascode
xrb2 vb23 vfb2 gnd rppd w=4e-6 l=1e-6 b=0    $ 82 ohm, 1.3 mV base-current drop
xcb2 vfb2 gnd cap_cmim w=25e-6 l=25e-6       $ 0.94 pF
xrc2 vcas cas2 gnd rppd w=1e-6 l=1e-6 b=0    $ 330 ohm
xcc2 cas2 gnd cap_cmim w=20e-6 l=20e-6       $ 0.6 pF
xrd2 vcc c2 gnd rppd w=2e-6 l=0.61e-6 b=0    $ 114 ohm load damping, sets gain and flatness

* INTERSTAGE 2 TO 3
xk23 c2 b3 cap_cmim w=5e-6 l=5e-6            $ 38 fF

* STAGE 3
xq3 m3 b3 gnd gnd npn13G2 Nx=5               $ 6.0 mA at the common density
xq3c c3 cas3 m3 gnd npn13G2 Nx=5             $ cascode
xrb3 vb23 vfb3 gnd rppd w=4e-6 l=1e-6 b=0    $ 82 ohm, 1.6 mV base-current drop
xcb3 vfb3 gnd cap_cmim w=25e-6 l=25e-6       $ 0.94 pF
xrc3 vcas cas3 gnd rppd w=1e-6 l=1e-6 b=0    $ 330 ohm
xcc3 cas3 gnd cap_cmim w=20e-6 l=20e-6       $ 0.6 pF
xrd3 vcc c3 gnd rppd w=2e-6 l=0.72e-6 b=0    $ 128 ohm load damping

* OUTPUT
xko c3 out cap_cmim w=15.2e-6 l=15.2e-6      $ 0.35 pF, series arm of the output match

* WIRE LOADS
cw1 b1 gnd 3f                                $ wire-load estimate
cw2 e1 gnd 2f                                $ wire-load estimate
cw3 c1 gnd 3f                                $ wire-load estimate
cw4 b2 gnd 3f                                $ wire-load estimate
cw5 c2 gnd 3f                                $ wire-load estimate
cw6 b3 gnd 3f                                $ wire-load estimate
cw7 c3 gnd 3f                                $ wire-load estimate

.ends lna_core
