LNA design notes
================

The LNA has three cascode stages. Stage 1 is the transformer-feedback input
stage of ``doc/lna_stage1.rst``. Each interstage is two tanks coupled by a
55 fF series MIM that is also the DC block: the stage collector, tuned by
its load coil, and the next base, tuned by its base feed coil. The coupled
pair passes 78 to 88 GHz while process moves both resonances
(``doc/notes/band.rst``). Stage 2 (Nx = 6) has shunt feedback from its
collector to its base, a 285 ohm rppd in series with a 0.52 pF DC block, and
a 34.5 pH emitter coil. Its low input resistance is the main load of the
stage-1 collector, which sets the gain spread over corners (see below).
Stage 3 (Nx = 12) returns its emitter through a 160 pH coil and drives the
50 ohm balun through a 0.5 pF DC block. The three collector tanks carry only
light 2.5 kohm rppd damping. Every load coil returns to its own node (vl1 to
vl3), decoupled by 1 pF and fed from VCC through an 8 ohm rsil as wide as
its contact bars need. Stage 3 returns its emitter through a 4.2 ohm rsil
under the coil, which sets its current with the bias.

The core is drawn in ``layout/lna_core.py`` (230.4 x 92.8 um). The three
cascode pairs stand in one row along the edge where the coils attach, so every
coil-side pin sits over its device strip, and the supply comes in on a 5 um
TopMetal1 strap. ``doc/notes/lna_layout.rst`` gives the placement, the DC
paths with their via counts and the layout failures. The coils in
``circuits/lna.sp`` are tuned for the extracted core with its pin routes.

Results
-------

The lna testbench on the extracted core with its pin routes, from
``signoff run signoff/receiver.toml`` in the clean-clone CI run at b5bb6cf.

=========== ========== ========= ========= ========== ======== =========
Corner      S11 78-88  S11 75-92 S21 82    NF 82      mu min   stage-1
            GHz (dB)   GHz (dB)  GHz (dB)  GHz (dB)   1-200    current
=========== ========== ========= ========= ========== ======== =========
tt          -18.5      -13.9     17.2      4.90       1.014    4.43 mA
slow_cold   -16.0      -14.0     18.1      5.11       1.017    4.23 mA
slow_hot    -15.7      -14.3     16.9      7.01       1.020    4.23 mA
fast_cold   -18.4      -15.6     16.9      3.48       1.010    4.58 mA
fast_hot    -20.9      -17.0     16.2      4.83       1.012    4.73 mA
=========== ========== ========= ========= ========== ======== =========

The least mu is at 1 GHz in every corner, where the input and output DC
blocks make the network nearly passive. The drawn core has 430 fF of
extracted wiring capacitance.

The coils are tuned for the receiver's gain at the band edges, and the mixer
chain and the LNA-to-balun interface lose gain towards 88 GHz, so S21 rises
across the band at every corner, from 14.9 to 16.2 dB at 78 GHz to 18.0 to
21.8 dB at 88 GHz. Its peak lies above the band: 18.4 dB at 86.5 GHz at
slow_hot, 26.1 dB at 93 GHz at tt and 36.5 dB at 97.5 GHz at fast_cold,
where the two coupled tanks and the stage gains line up. mu is checked from
1 to 200 GHz, across the peak, and stays at 1.0097 or more at every corner
and at the eight crossings (``make crossed``). The kick bench rings down by
at least 77.5 dB at every corner.

On the schematic core, which has no wiring capacitance once the layout
exists, the same coils are detuned. The schematic run (``make schematic``,
same commit) gives S11 of -13.7 dB at tt and -11.2 dB at fast_cold, S21 of
11.6 dB at tt and 9.7 dB at slow_hot, and NF of 7.66 dB at slow_hot. The
receiver configuration must therefore simulate ``lna_core`` from its layout,
as it does for the other cores.

Gain over corners
-----------------

We first measured each cause alone, moving one setting of tt to its
slow_hot or fast_cold value. The runs are scratch copies of the lna testbench
(schematic), on the first-cut LNA with local supply decoupling added and the
committed first-cut bias core, where S21 is 21.1 dB at tt.

=================== ============== ===============
Factor              to slow_hot    to fast_cold
=================== ============== ===============
HBT corner          -5.6 dB        +5.7 dB
temperature         -2.8 dB        +2.3 dB
supply              -0.7 dB        +0.5 dB
resistor corner     +0.3 dB        -0.3 dB
MIM corner          -0.5 dB        -0.6 dB
=================== ============== ===============

The HBT corner, split by model parameter (wcs and bcs values alone):
emitter resistance -2.2 and +2.3 dB, collector-base capacitance -0.8 and
+0.8 dB, transit time -0.7 and +0.7 dB, collector resistance -0.5 and
+0.5 dB, base resistance -0.5 and +0.5 dB, base-emitter capacitance -0.4 and
+0.4 dB, saturation currents -0.4 and +0.3 dB. The largest term is
therefore not fT but the emitter resistance. The npn13G2 carries
28.5 ohm of re per emitter, and at 1.2 mA per emitter gm*re is 1.3, so
gm_eff = gm/(1 + gm*re) follows re, which moves by -27 and +27 % at the
corners. A bias that holds gm does not hold gm_eff.

One Nx = 4 device at 1.2 mA per emitter, its current scaled with T/300 K
and with 260 ohm over the rppd sheet resistance (the stage-2 and 3 bias
law), has y21 at 82 GHz of 55, 66 and 81 mS at slow_hot, tt and fast_cold.
That is 3.4 dB from slow_hot to fast_cold, and still 1.6 dB for y21 times
an rppd, for every stage. Three such stages, plus a stage 3 that drives the
50 ohm balun and not an rppd, and a stage 1 at constant current, leave about
8 dB.

The spread target was missed after three recorded attempts. All are
schematic, scratch copies of the lna testbench, each searched by a bounded
Nelder-Mead run over the coils and damping resistors.

- Attempt 1: the plan topology, with 0.4 pF couplers, base feed coils, rppd
  damping and an Nx = 8 stage 3, searched for 16, 18 and 21 dB.
- Attempt 2: attempt 1 with 40 pH emitter coils on stages 2 and 3,
  searched for the least spread with tt near 18 dB.
- Attempt 3: attempt 2 with Nx = 6 and Nx = 12 and damping up to 390 ohm,
  centred between 14.3 and 22.7 dB.

======= ============= ======= ============== ============
Attempt S21 slow_hot  S21 tt  S21 fast_cold  NF slow_hot
======= ============= ======= ============== ============
1       10.3 dB       18.7 dB 25.3 dB        8.59 dB
2       9.3 dB        15.2 dB 19.1 dB        7.49 dB
3       14.3 dB       19.6 dB 22.7 dB        6.99 dB
======= ============= ======= ============== ============

Attempts 1 to 3 ran on the bias core of the time, whose vb23 line still
gave stage 2 nearly the same current at slow_hot and fast_cold. With the
committed PTAT vb23 line the design of attempt 3 gives 15.1, 20.1 and
22.8 dB on the schematic with wire estimates removed, 7.7 dB of spread, and
the drawn core gives 14.9, 20.0 and 22.7 dB (table above). Best figure:
7.8 dB of spread against the 5 dB target, 14.9 dB at slow_hot against 16 dB
and 22.7 dB at fast_cold against 21 dB.

Further notes on the spread:

- A vb1 line that rises with absolute temperature, emulated in a scratch
  bias, took the spread of an Nx = 10 variant of attempt 3 from 8.8 to only
  8.1 dB, because the stage-1 spread comes mostly from the HBT corner.
- A bias current that rises with re would hold gm_eff. A delta-VBE cell
  with a small area ratio does this in part, since the two devices' re
  drops enter its delta-VBE. That belongs to the bias core and was not
  tried.

Gain spread with stage-2 feedback
---------------------------------

The design above replaced the one of the previous section. The runs below
are scratch copies of the lna testbench on the extracted core with the
bias core as committed. One-factor runs were made on the first drawing
(S21 14.9, 20.0 and 22.7 dB at slow_hot, tt and fast_cold).

The voltage gain of each stage at 82 GHz showed where the spread sits:

=========== =============== ========== ==========
Corner      stage 1 (in to  stage 2    stage 3
            c1)
=========== =============== ========== ==========
slow_hot    8.4 dB          3.2 dB     4.5 dB
tt          12.0 dB         4.4 dB     4.4 dB
fast_cold   14.8 dB         4.6 dB     4.1 dB
=========== =============== ========== ==========

Stage 1 carries 6.4 of the 7.8 dB. Its input is matched, so its
transconductance follows fT (237 and 420 GHz at the two corners), and its
current barely matters.

- Stage-2/3 current, through an offset in the vb23 line. 30 mV more
  (9.2 and 15.7 mA) added only 0.35 dB at slow_hot, since the emitter coils
  already set the gain of stages 2 and 3. 30 mV less at fast_cold (2.5 and
  4.4 mA) took 1.9 dB off, at the cost of the output P1dB. A steeper vb23
  law was therefore not pursued, and the bias core is unchanged.
- Stage-1 current, through an offset in vb1 (for measurement only).
  3.3 to 5.6 mA moved S21 by -0.6 and +0.3 dB at slow_hot.
- Tank detuning. Interstage coils 20 % smaller cut the stage-1 spread from
  6.4 to 5.2 dB, but cost 2.3 dB at tt and 0.5 dB of NF at slow_hot.
- Shunt feedback, 400 ohm with a 0.2 pF DC block. On stage 2 it gave 13.3,
  17.4 and 19.5 dB (6.3 dB of spread), on stage 3 13.8, 18.3 and 20.7 dB
  (6.9 dB). The stage-2 feedback works mostly through stage 1. Its input
  resistance falls where its loop gain rises, so it loads the stage-1 tank
  harder at the fast corners, and the stage-1 spread fell from 6.4 to
  5.0 dB.

Each attempt was a bounded Nelder-Mead search at slow_hot and fast_cold for
the largest margin to 16.5 and 20.5 dB, with S11 held below -11.5 dB and
mu above 1.004. Attempts 1 and 2 change the element values in the first
drawing's extracted netlist, and attempt 3 was drawn.

- Attempt 1: feedback on stages 2 and 3 (250 ohm or more), damping, coils
  and Lp searched, NF at most 6.9 dB.
- Attempt 2: stage-2 feedback down to 30 ohm, damping up to 6 kohm and NF
  at most 7 dB. It met both ends at 82 GHz by putting 82 GHz on the lower
  skirt at the fast corners. S21 at fast_cold ran from 18.0 dB at 78 GHz to
  24.4 dB at 88 GHz, which only moves the spread across the band, so it was
  rejected.
- Attempt 3: attempt 2 with the in-band slope held near the first drawing's
  own (at fast_cold no more than 2.3 dB above the 82 GHz value from 78 to
  88 GHz, at slow_hot no more than 1 dB below), no stage-3 feedback and
  damping of 2.5 kohm at most. Drawn, extracted and its coils retuned.

======= ========= ======= ========== ========= ========== ==========
Attempt S21       S21 tt  S21        NF        NF         S11 worst
        slow_hot          fast_cold  slow_hot  fast_cold  78-88 GHz
======= ========= ======= ========== ========= ========== ==========
1       15.4 dB   19.7 dB 21.6 dB    6.96 dB   3.43 dB    -12.2 dB
2       16.8 dB   19.9 dB 20.2 dB    7.04 dB   3.51 dB    -10.9 dB
3       16.6 dB   19.6 dB 20.4 dB    7.05 dB   3.46 dB    -12.0 dB
======= ========= ======= ========== ========= ========== ==========

Attempt 3 is the committed design (results table above). Over all five
corners S21 at 82 GHz spans 16.6 to 20.4 dB, 3.9 dB against 7.8 dB before.
Over the band the least S21 at slow_hot rose from 14.4 to 15.6 dB and the
greatest at fast_cold fell from 24.6 to 22.7 dB.

NF at slow_hot is 7.05 dB, a little above the 7 dB we aimed for. With Lp at
51.4 pH it is 6.98 dB, but S11 from 75 to 92 GHz then rises to -9.7 dB at
tt and fast_hot, so we kept 50 pH and the stretch row.

Stage 3 now carries 7.5 mA at tt and 5.9 mA at fast_cold, lower than
before, because its 150 pH emitter coil drops about 40 mV at DC. Its gain
is near 0 dB, and it remains the buffer that holds the output P1dB near
-1 dBm at fast_cold.

Receiver with this LNA
----------------------

Every core extracted, with the mixer core as committed, from
``signoff sim signoff/receiver.toml rx rx_full --corner CORNER``:

=========== ============== ================== ==============
Corner      conversion     conversion gain    compression
            gain (rx)      at -25 dBm         at -25 dBm
=========== ============== ================== ==============
slow_hot    13.66 dB       13.34 dB           0.32 dB
tt          19.14 dB       18.46 dB           0.68 dB
fast_cold   20.22 dB       19.21 dB           1.01 dB
=========== ============== ================== ==============

Before the feedback these were 12.02, 20.22 and 24.50 dB with 2.46 dB of
compression at fast_cold. The compression row (at most 1 dB) is still
missed by 0.01 dB at fast_cold. The LNA itself compresses by 0.16 dB there,
so the rest is the mixer chain.

A coil set centred 0.15 dB lower (S21 16.51 and 20.28 dB at slow_hot and
fast_cold) gave 13.52, 19.02 and 20.22 dB with 1.01 dB of compression at
fast_cold. In the receiver the LNA drives the balun, not 50 ohm, and its
gain there at fast_cold did not move, so we kept the coils above.

Feedback capacitor plate
------------------------

The first drawing of attempt 3 put the bottom plate of the feedback
capacitor on b2, which added 5.6 fF there. S21 was 16.6, 20.6 and 21.1 dB
before any retuning. With the top plate on b2 and the same coils it was
16.8, 20.9 and 21.3 dB, so the plates were swapped.

Feedback wiring after extraction
--------------------------------

Attempt 3 predicted 17.1, 19.5 and 19.9 dB (2.8 dB of spread over all five
corners) on the first drawing's parasitics. The drawn feedback path adds a
track for f2 (5 fF), the capacitor plate at b2 and 0.9 fF from c1 to f2.
After retuning the feedback resistor, the capacitor and the coils on the
extracted core, the spread is 3.9 dB.

Supply decoupling
-----------------

With the bond wire in the bench and no decoupling in the core, the LNA
oscillated (``signoff sim signoff/receiver.toml lna --corner tt``, schematic:
mu_min 0.024, NF 7.03 dB). Each load coil now returns to its own node with
1 pF to ground and a 3.5 ohm rsil from VCC. In scratch copies of the
testbench on the first-cut gain design, mu is 1.005 to 1.009 at all five
corners, and the rsil value (1 to 14 ohm) changes mu by less than 0.01.

Emitter coil resistance
-----------------------

The coil model has the same series resistance at DC as at 80 GHz, 1.6 ohm
for 50 pH. Under an Nx = 10 stage 3 it dropped 12 mV and cut the current
from about 9.5 to 7.6 mA. We raised stage 3 to Nx = 12, which carries 10.8 mA at tt and
8.8 mA at fast_cold.

Stage 2 compresses first
------------------------

At fast_cold and -25 dBm in, stage 1 puts about 90 mV on the stage-2 base,
and stage 2 compressed before stage 3 did (0.4 dB at -25 dBm with Nx = 4).
Raising stage 2 to Nx = 6 moved the output P1dB up by only 0.3 dB. The
retuned drawn design has 0.2 dB of compression at -25 dBm.

Base taps against the emitter Metal2
------------------------------------

The first DRC run failed M2.b six times. A via stack on the npn13G2 base
strip gets a 0.4 um Metal2 pad from the drawing module, which came within
0.15 um of the emitter Metal2. Each base is now tapped on a Metal1 stub
2.3 um below the device origin.

Script errors in batch KLayout
------------------------------

``klayout -zz`` drops the text of ``sys.exit``, and the first runs of the
layout script ended silently without a GDS. The script now prints the
reason before it exits.

Drawn input detuned
-------------------

The first extraction put 23.5 fF on b1, against a 3 fF estimate, mostly the
DC block's bottom plate and a 55 um track, and S11 rose to -7 dB. We moved
the DC block over stage 1, turned its bottom plate to the pad side and cut
it from 1 pF to 0.5 pF, which leaves 12 fF on b1 and 11 fF on the input.
With Lp retuned from 59 to 48 pH, S11 is -12.5 dB or better at every
corner, against -18 dB for the same design without wiring capacitance. In
scratch runs that removed the extracted capacitors of one net at a time
(b1, e1, vfb1 or the input), none gained more than 0.8 dB, so the loss is
spread over the stage-1 wiring.


Reversed secondary on the drawn core
------------------------------------

With the drawn core and the coils above, the reversed secondary of the
fault test gives S11 of -1.9 dB at tt, -7.0 dB at slow_hot and +1.9 dB at
fast_cold, where mu falls to -1.5 (scratch copies of the testbench,
extracted core). The positive feedback now overcomes the input loss at the
fast corner, so the fault fails the mu row there as well as the s11 rows.

First cut at typical
--------------------

These are the failures met while taking the LNA to its first cut at the
typical corner, each with its cause and fix.

Gain of 45 dB
~~~~~~~~~~~~~

The first cut, with the hand-designed stage 1 and plain coil loads on stages 2
and 3, gave S21 of 45 dB at 82 GHz. The npn13G2 cascode has far more gain at
82 GHz than the 21 dB budget assumed, and with Q = 15 loads each stage kept
most of it. That much gain would take the receiver's input compression point
well below -25 dBm. We put rppd resistors of 114 and 128 ohm across the
stage-2 and stage-3 loads and tapped the stage-1 tank through a 40 fF
coupling capacitor. S21 is now 21 to 22 dB and stays within 2 dB from 78 to
88 GHz.

Source noise missing from .noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An sp port source (portnum, z0 50) contributes no noise in .noise. A check
with the port alone into a silent 50 ohm load returned zero input noise, so
the written noise density would have lacked the 4kT*50 that the noise figure
formula subtracts. The testbench now has a plain source behind a 50 ohm
resistor for the noise run. The two paths are switched with alter (1 mohm
and 1 Tohm series resistors), so the sp and noise runs see the same circuit.

Stage 1 at the minimum-noise density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The one-device NFmin is lowest at 0.25 to 0.3 mA per emitter. At that
density with Nx = 16 and 4.8 mA, rb and the larger input capacitance already
give 38 to 58 mS of input conductance, and no Lp and Ls that we tried
reached S11 of -10 dB. With Nx = 4 at 1.2 mA the input matched, but the LNA noise
figure rose from 4.8 to 5.3 dB because stage 2 was no longer hidden. Stage 1
now runs at 1.2 mA per emitter, 0.38 dB above the device minimum.

Search drifting off the feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A search with Ls free settled at 1.4 pH, where n is about 0.09 and the base
resistance carries most of the input conductance. That match would move
with rb over the corners instead of with the transformer. We bound Ls to
2.5 pH or more, which keeps n near the hand value.

Thin S11 margin
~~~~~~~~~~~~~~~

The first refined design held S11 at -15 dB in band for an NF of 4.8 dB.
Only 5 dB of margin was left for the corners, where the device capacitance
and gm move the resonance and the real part. The S11 target of the search
was lowered to -18 dB. S11 is now -19.6 dB (78 to 88 GHz) and -15.4 dB (75
to 92 GHz) for an NF of 5.1 dB, still well inside the 8 dB limit.

Reversed secondary
~~~~~~~~~~~~~~~~~~

With the secondary reversed, as in the fault test, the feedback turns
positive. We expected the input conductance to go negative, but at 82 GHz it
falls from 21 mS to 2.4 mS and stays positive, because rb and the primary
loss still add to it. S11 is -1.5 dB in band, while mu stays at 1.002, so
only the s11 rows catch this fault. The comment at the transformer instance
states the collapse, not a negative conductance.
