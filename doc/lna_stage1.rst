LNA stage 1
===========

Stage 1 is an npn13G2 cascode (Nx = 4 for both devices) with shunt-series
transformer feedback, the input stage described in Khanpour et al., "A Wideband
W-Band Receiver Front-End in 65-nm CMOS", Section III-B. A 0.5 pF cap_cmim DC
block sits between the pad node and the base, because the bench's 50 ohm
source is at 0 V. Its bottom plate faces the pad, where its capacitance to
the substrate costs the match least. The primary Lp runs from the base to a node decoupled by
0.94 pF and fed from vb1 through an 82 ohm rppd. The secondary Ls runs from
the emitter to ground with its dotted end at ground. Lp resonates once with the
pad, the DC block and the device capacitance, and the feedback sets the real
part of the input admittance.

With n = M/Lp, gm_eff = gm/(1 + gm*re) and y11 the device's short-circuit
input admittance at bias, the input conductance at resonance is

.. code-block:: text

   G_in = (1 + n) * (Re(y11) + n * gm_eff) + G_P

This is equation (7) of the same paper with the (1 + n) factor and the
base-resistance term kept. For the HBT both matter, because Re(y11) is about
5 mS at 82 GHz and n comes out near 0.13.

Current density
---------------

We took NFmin at 82 GHz from one common-emitter device (VCE 0.77 V, ideal
bias) with the noise parameters of the ngspice sp analysis, referred to
290 K. At 4.5 mA the figure was checked against a 9 x 9 grid of source
impedances run through .noise, and the two agree within 0.01 dB. NFmin
depends on the current per emitter, and Nx = 8 gives the same column within
0.03 dB.

============== =========== ========== ============== ==========
mA per emitter NFmin (dB)  Rn (ohm)   Zopt (ohm)     fT (GHz)
============== =========== ========== ============== ==========
0.15           2.14        61.8       71 + j102      135
0.25           2.07        54.7       78 + j99       181
0.30           2.07        52.6       80 + j97       198
0.50           2.12        48.0       84 + j89       246
0.75           2.23        45.0       84 + j80       282
1.00           2.35        43.1       83 + j72       304
1.20           2.45        42.0       81 + j66       316
1.50           2.59        40.6       79 + j60       329
2.00           2.82        39.0       74 + j51       340
============== =========== ========== ============== ==========

The device minimum is at 0.25 to 0.3 mA per emitter. We bias stage 1 at
1.2 mA per emitter, which costs 0.38 dB of NFmin and is the density of
stages 2 and 3, so one reference serves every stage. Both ways of using the
optimum density made the LNA worse:

- Nx = 16 at 4.8 mA. The input conductance is 38 to 58 mS even with Ls
  at 0.3 to 1 pH (rb in series with the larger input capacitance), so the
  input cannot be brought down to 20 mS and S11 stayed above -7 dB in every
  trial.
- Nx = 4 at 1.2 mA. After retuning Lp, Ls, the stage-1 load and the
  interstage capacitor for the same S11 and S21 targets, the LNA noise figure
  was 5.3 dB against 4.8 dB for the same tuning at 1.2 mA per emitter,
  because the lower stage-1 gain lets stage 2 be seen.

The paper also sets its first-stage density by the best overall noise
figure (Section III-B).

Hand design and refinement
--------------------------

The hand design uses the device at 4.8 mA: gm = 186 mS, re = 7.1 ohm from the
model card, and y11 = 5.1 + j16.1 mS from the one-device run. The base node
carries the pad through the DC block (19.6 fF), (1 + n) times the 31 fF of
y11, twice the 3.9 fF collector-base capacitance (the cascode holds the
collector gain near -1) and a 3 fF wire estimate. The primary Q is 15.

The refinement was a bounded search (600 ngspice runs) over Lp, Ls and every
interstage and output element of the finished LNA, with ideal mirrors at
1.2 mA per emitter. It held S11 below -18 dB from 78 to 88 GHz, S21 at
22 dB, NF below 5.2 dB and mu above 1.05 from 5 to 200 GHz, and Ls was kept
at 2.5 pH or more so that the match stays on the feedback. Rounded values
were then simulated in the committed testbench. With the core drawn, Lp is
50 pH, because the wiring adds about 12 fF at b1 and 11 fF at the input.
Lp moved from 48 to 50 pH when stage 2 gained shunt feedback, which
changed the stage-1 load (LNA notes, gain spread).

========================== ============ =============
Quantity                   Hand         Refined
========================== ============ =============
gm_eff                     80 mS
Capacitance at the base    65.8 fF
Lp                         57.3 pH      59 pH
G_P of the primary         2.3 mS       2.2 mS
n = M/Lp                   0.132        0.124
M                          7.6 pH       7.3 pH
Ls at k = 0.6              2.8 pH       2.5 pH
Re(Yin) at 82 GHz          20 mS target 21.0 mS
Im(Yin) at 82 GHz          0            -0.45 mS
========================== ============ =============

Yin includes the pad and is taken from the committed testbench with the
bias core. With the hand Lp and Ls in the otherwise finished LNA, the
testbench gives S11 of -17.8 dB (78 to 88 GHz) and -14.2 dB (75 to 92 GHz)
and NF 5.2 dB, so the hand design alone meets the input rows at typical.

Results at typical
------------------

The LNA between 50 ohm ports with the 20 fF pad, at 1.8 V and 27 C. The
first column is the first cut on the schematic with wire-load estimates,
an ideal supply and a 1 pF DC block, from the CI run of
``signoff run signoff/receiver.toml``. The second is the drawn core,
extracted, with the bond wire in the bench and Lp retuned to 50 pH, from
``signoff sim signoff/lna_core.toml lna --corner tt``. The other corners are
in the LNA notes.

======================= ================ ================
Figure                  First cut        Drawn core
======================= ================ ================
Stage-1 current         4.77 mA          4.68 mA
S11, 78 to 88 GHz       -18.7 dB         -12.4 dB
S11, 75 to 92 GHz       -15.0 dB         -10.1 dB
S21 at 82 GHz           22.3 dB          19.6 dB
NF at 82 GHz            5.0 dB           4.9 dB
mu, 1 to 200 GHz        1.002            1.013
======================= ================ ================

Note the following limits of these figures:

- The least mu is at 1 GHz, where S21 is near zero and mu reduces to that
  of the passive DC blocks.
- The drawn core loses about 5 dB of S11 margin to its wiring at b1, e1
  and the input. No Lp and Ls that we tried on the extracted core got
  below -13.5 dB.
