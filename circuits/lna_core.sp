.subckt lna_core vcc gnd in b1 vfb1 e1 c1 vl1 b2 vfb2 e2 c2 vl2 b3 vfb3 e3 c3 vl3 out vb1 vb23 vcas

* INPUT
xcin b1 in cap_cmim w=18.3e-6 l=18.3e-6       $ 0.5 pF DC block, bottom plate on the pad side where it costs the match least

* STAGE 1
xq1 m1 b1 e1 gnd npn13G2 Nx=4                 $ 4.7 mA at the common density, NFmin 0.38 dB above its optimum
xq1c c1 cas1 m1 gnd npn13G2 Nx=4              $ cascode, same size as xq1
xrb1 vb1 vfb1 gnd rppd w=4e-6 l=1e-6 b=0      $ 82 ohm, 1.3 mV base-current drop at beta 300
xcb1 vfb1 gnd cap_cmim w=25e-6 l=25e-6        $ 0.94 pF, grounds the cold end of Lp
xrc1 vcas cas1 gnd rppd w=2e-6 l=2.27e-6 b=0  $ 330 ohm, isolates the shared vcas line
xcc1 cas1 gnd cap_cmim w=20e-6 l=20e-6        $ 0.6 pF cascode base decoupling
xrd1 vl1 c1 gnd rppd w=2e-6 l=18.96e-6 b=0    $ 2.5 kohm, light damping, the stage-2 input loads this tank

* INTERSTAGE 1 TO 2
* xk12 is small against the base capacitance, so c1 and b2 stay two tanks,
* one on the load coil and one on the base feed coil, and xk12 sets their
* coupling. The coupled pair passes a wider band than one tank of the same
* gain, which the corners need because they move both resonances by several
* percent.
xk12 c1 b2 cap_cmim w=6e-6 l=6e-6             $ 55 fF coupling, also the DC block

* STAGE 2
* Shunt feedback through xrf2 sets the stage-2 gain and gives it a low input
* resistance, about xrf2 over the loop gain. At the fast corners the loop gain
* rises and loads the stage-1 tank harder, so stage 1 loses the gain that its
* faster device brings and the LNA gain spread shrinks.
xq2 m2 b2 e2 gnd npn13G2 Nx=6                 $ 7.0 mA at tt, 5.9 mA at fast_cold
xq2c c2 cas2 m2 gnd npn13G2 Nx=6              $ cascode
xrb2 vb23 vfb2 gnd rppd w=4e-6 l=1e-6 b=0     $ 82 ohm, 1.8 mV base-current drop
xcb2 vfb2 gnd cap_cmim w=25e-6 l=25e-6        $ 0.94 pF
xrc2 vcas cas2 gnd rppd w=2e-6 l=2.27e-6 b=0  $ 330 ohm
xcc2 cas2 gnd cap_cmim w=20e-6 l=20e-6        $ 0.6 pF
xrd2 vl2 c2 gnd rppd w=2e-6 l=18.96e-6 b=0    $ 2.5 kohm, light damping
xrf2 c2 f2 gnd rppd w=2e-6 l=1.93e-6 b=0      $ 285 ohm feedback
xcf2 b2 f2 cap_cmim w=18.6e-6 l=18.6e-6       $ 0.52 pF feedback DC block

* INTERSTAGE 2 TO 3
xk23 c2 b3 cap_cmim w=6e-6 l=6e-6             $ 55 fF coupling, as xk12

* STAGE 3
* The stage-3 line shares vb23 with stage 2 at twice the emitter count, so
* the rsil under the emitter sets the current, not the emitter coil. At 80 GHz
* it adds 4 ohm to the coil's 80 ohm of reactance.
xq3 m3 b3 d3 gnd npn13G2 Nx=12                $ 7.5 mA at tt, half the density of stage 2 for output swing
xre3 d3 e3 gnd rsil w=12e-6 l=5.89e-6 b=0     $ 4.2 ohm, 32 mV at 7.5 mA, contact bars of 35 contacts for 7.8 mA
xq3c c3 cas3 m3 gnd npn13G2 Nx=12             $ cascode
xrb3 vb23 vfb3 gnd rppd w=8e-6 l=1e-6 b=0     $ 41 ohm, half of xrb2 for the larger base current
xcb3 vfb3 gnd cap_cmim w=25e-6 l=25e-6        $ 0.94 pF
xrc3 vcas cas3 gnd rppd w=2e-6 l=2.27e-6 b=0  $ 330 ohm
xcc3 cas3 gnd cap_cmim w=20e-6 l=20e-6        $ 0.6 pF
xrd3 vl3 c3 gnd rppd w=2e-6 l=18.96e-6 b=0    $ 2.5 kohm, light damping beside the 50 ohm load

* OUTPUT
xko c3 out cap_cmim w=18.3e-6 l=18.3e-6       $ 0.5 pF DC block into the 50 ohm balun

* SUPPLY
* Each load coil returns to its own decoupled node, fed from vcc through a
* small rsil. Without it the three stages share the bond-wire inductance and
* the LNA oscillates. Each rsil is as wide as its contact bars need for the
* stage current at 0.3 mA a contact.
xs1 vcc vl1 gnd rsil w=8e-6 l=7.86e-6 b=0     $ 8 ohm, contact bars of 23 contacts for 5 mA
xd1 vl1 gnd cap_cmim w=26e-6 l=26e-6          $ 1.0 pF
xs2 vcc vl2 gnd rsil w=12e-6 l=12.43e-6 b=0   $ 8 ohm, contact bars of 35 contacts for 7.9 mA
xd2 vl2 gnd cap_cmim w=26e-6 l=26e-6          $ 1.0 pF
xs3 vcc vl3 gnd rsil w=12e-6 l=12.43e-6 b=0   $ 8 ohm, 35 contacts for 7.8 mA, 60 mV drop
xd3 vl3 gnd cap_cmim w=26e-6 l=26e-6          $ 1.0 pF

.ends lna_core
