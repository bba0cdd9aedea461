LNA design notes
================

These are the failures we met while taking the LNA to its first cut at the
typical corner, each with its cause and fix.

Gain of 45 dB
-------------

The first cut, with the hand-designed stage 1 and plain coil loads on stages 2
and 3, gave S21 of 45 dB at 82 GHz. The npn13G2 cascode has far more gain at
82 GHz than the 21 dB budget assumed, and with Q = 15 loads each stage kept
most of it. That much gain would take the receiver's input compression point
well below -25 dBm. We put rppd resistors of 114 and 128 ohm across the
stage-2 and stage-3 loads and tapped the stage-1 tank through a 40 fF
coupling capacitor. S21 is now 21 to 22 dB and stays within 2 dB from 78 to
88 GHz.

Source noise missing from .noise
--------------------------------

An sp port source (portnum, z0 50) contributes no noise in .noise. A check
with the port alone into a silent 50 ohm load returned zero input noise, so
the written noise density would have lacked the 4kT*50 that the noise figure
formula subtracts. The testbench now has a plain source behind a 50 ohm
resistor for the noise run. The two paths are switched with alter (1 mohm
and 1 Tohm series resistors), so the sp and noise runs see the same circuit.

Stage 1 at the minimum-noise density
------------------------------------

The one-device NFmin is lowest at 0.25 to 0.3 mA per emitter. At that
density with Nx = 16 and 4.8 mA, rb and the larger input capacitance already
give 38 to 58 mS of input conductance, and no Lp and Ls that we tried
reached S11 of -10 dB. With Nx = 4 at 1.2 mA the input matched, but the LNA noise
figure rose from 4.8 to 5.3 dB because stage 2 was no longer hidden. Stage 1
now runs at 1.2 mA per emitter, 0.38 dB above the device minimum.

Search drifting off the feedback
--------------------------------

A search with Ls free settled at 1.4 pH, where n is about 0.09 and the base
resistance carries most of the input conductance. That match would move
with rb over the corners instead of with the transformer. We bound Ls to
2.5 pH or more, which keeps n near the hand value.

Thin S11 margin
---------------

The first refined design held S11 at -15 dB in band for an NF of 4.8 dB.
Only 5 dB of margin was left for the corners, where the device capacitance
and gm move the resonance and the real part. The S11 target of the search
was lowered to -18 dB. S11 is now -19.6 dB (78 to 88 GHz) and -15.4 dB (75
to 92 GHz) for an NF of 5.1 dB, still well inside the 8 dB limit.

Reversed secondary
------------------

With the secondary reversed, as in the fault test, the feedback turns
positive. We expected the input conductance to go negative, but at 82 GHz it
falls from 21 mS to 2.4 mS and stays positive, because rb and the primary
loss still add to it. S11 is -1.5 dB in band, while mu stays at 1.002, so
only the s11 rows catch this fault. The comment at the transformer instance
states the collapse, not a negative conductance.
