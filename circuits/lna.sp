* The drawn core's route R and L to each pin, from its GDS (make routes)
.include ../build/routes/lna_core.sp

.subckt lna vcc gnd in out vb1 vb23 vcas
xcore vcc gnd in b1 vfb1 e1 c1 vl1 b2 vfb2 e2 c2 vl2 b3 vfb3 e3 c3 vl3 out vb1 vb23 vcas lna_core_routed

* STAGE 1 FEEDBACK
* The dotted secondary end goes to ground and the undotted end to the emitter.
* Reversed, the feedback turns positive and cancels most of the input conductance.
* Lp, Ls and k are the filament sum of a drawable pair (python3 -m lumen.winding):
* a 40 um TopMetal2 square of 4 um trace over a 24 x 12 um TopMetal1 loop of
* 8 um trace on its lower side, via stack to the emitter included.
xt1 b1 vfb1 gnd e1 gnd xfmr lp=66.7p ls=18.2p k=0.189   $ n = M/Lp = 0.099, the emitter's 18 pH adds omega_T Ls to the input

* INTERSTAGE COILS
* Each interstage is two tanks coupled by the small series MIM in the core:
* the load coil tunes the collector node and the base feed coil the next base.
* The coupled pair passes 78 to 88 GHz at every corner, where one tank of the
* same gain tuned near 82 GHz at slow_hot left the top of the band outside it.
* All seven coils and the RF balun coil are tuned together on the extracted
* cores with their routes.
xl1 vl1 c1 gnd coil l=59p                    $ stage-1 load
xlb2 b2 vfb2 gnd coil l=180p                 $ stage-2 base feed
xl2 vl2 c2 gnd coil l=87p                    $ stage-2 load
xlb3 b3 vfb3 gnd coil l=63p                  $ stage-3 base feed

* EMITTER DEGENERATION
xle2 e2 gnd gnd coil l=34.5p                 $ stage 2, series feedback beside the shunt feedback of xrf2
xle3 e3 gnd gnd coil l=160p                  $ stage 3, series feedback that keeps the output stage linear

* OUTPUT
xl3 vl3 c3 gnd coil l=32p                    $ stage-3 load, with the DC block and the RF balun coil sets the output interface across the band

.ends lna
