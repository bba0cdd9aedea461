.include lna_core.sp

.subckt lna vcc gnd in out vb1 vb23 vcas
xcore vcc gnd in b1 vfb1 e1 c1 b2 vfb2 c2 b3 vfb3 c3 out vb1 vb23 vcas lna_core

* STAGE 1 FEEDBACK
* The dotted secondary end goes to ground and the undotted end to the emitter.
* Reversed, the feedback turns positive and cancels most of the input conductance.
xt1 b1 vfb1 gnd e1 gnd xfmr lp=59p ls=2.5p k=0.6   $ Lp tunes out pad, DC block and device, n = M/Lp = 0.12

* LOADS AND BASE FEEDS
xl1 vcc c1 gnd coil l=38p                    $ stage-1 load
xlb2 b2 vfb2 gnd coil l=40p                  $ stage-2 base feed, resonates the input
xl2 vcc c2 gnd coil l=200p                   $ stage-2 load
xlb3 b3 vfb3 gnd coil l=30p                  $ stage-3 base feed
xl3 vcc c3 gnd coil l=157p                   $ stage-3 load, shunt arm of the output match

.ends lna
