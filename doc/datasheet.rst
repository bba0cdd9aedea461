lumen-front W-band receiver front-end
=====================================

lumen-front is one pixel channel of a passive millimetre-wave imager in IHP
SG13G2. It takes 78 to 88 GHz from the antenna pad and delivers a 1 GHz
differential IF into 2 x 50 ohm. Every active device is an npn13G2 HBT on a
single supply of 1.62 to 1.98 V. A focal-plane tile repeats the channel many
times, so it is designed to hold match, gain and noise at low supply across
the process spread rather than at the typical corner.

Design
------

The input stage is an HBT cascode (Nx = 4 for both devices, 4.7 mA at tt)
with shunt-series transformer feedback. The primary (66.7 pH) runs from the
base to a decoupled vb1 node and the secondary (18.2 pH, k = 0.189) from the
emitter to ground, the values of a drawable one-turn TopMetal2 and TopMetal1
pair from a filament sum. One parallel resonance of the primary tunes out
the 20 fF pad, the 0.5 pF DC block and the device capacitance, and the
feedback (n = M/Lp = 0.099) with the emitter's own inductance sets the real
part of the input admittance, so the input matches over the band with a
single resonance.

Two more cascode stages follow. Each interstage is two tanks coupled by a
55 fF series MIM that is also the DC block: one at the collector, tuned by
the load coil and lightly damped by a 2.5 kohm rppd, and one at the next
base, tuned by the base feed coil. The coupled pair passes 78 to 88 GHz
while process moves both resonances by several percent. Stage 2 (Nx = 6)
has 285 ohm of shunt feedback and a 34.5 pH emitter coil; the low input
resistance of the feedback loads the stage-1 collector harder at the fast
corners and so holds the LNA gain over process. Stage 3 (Nx = 12) has a
160 pH emitter coil over a 4.2 ohm rsil, which with its bias line sets its
current near 7.5 mA, and drives the 50 ohm RF balun through a 0.5 pF DC
block.

The mixer is a double-balanced Gilbert cell with no tail source. Each side of
the lower pair is two Nx = 2 halves, each over its own 44 ohm rsil to ground.
Each quad switch is six Nx = 1 instances with their own 133 ohm rppd emitter
resistors, which holds the untrimmed offset under mismatch. The loads are
rsil like the degeneration, so the mixer gain is a ratio of one resistor
material. The RF and LO baluns are lumped 1:1 transformers whose secondaries
are tuned and terminated inside the mixer core.

A differential emitter follower (Nx = 8 followers, Nx = 5 sinks at 6 mA each)
buffers the mixer through 5 pF coupling capacitors and drives the 2 x 50 ohm
load through off-chip DC blocks. The bias core turns the 2.1 mA reference
into every base line. Stages 2 and 3 get a current that rises with absolute
temperature and falls as the rppd sheet resistance rises, the quad gets a
vblo that tracks VBE, and the core holds the shared 30 pF bulk decoupling,
damped against the bond wire.

.. code-block:: text

    rfin o--+--||--[ LNA stage 1 ]--[ stage 2 ]--[ stage 3 ]--||--[ RF balun ]--+
            |  DC    xfmr feedback    cascode      cascode     DC                |
           === pad                    shunt fb                          [ Gilbert mixer ]--||--[ IF buffer ]--o ifp, ifn
            |  20 fF                                                             |         AC    emitter      to 2 x 50 ohm,
           gnd                                           loin o--||--[ LO balun ]-+               follower     off-chip DC blocks

    iref o--[ bias core: HBT mirrors, rppd and rsil lines, 30 pF damped bulk decoupling ]-- vb1 vb23 vcas vbm vblo vbif

Every HBT, rsil, rppd and cap_cmim sits in one of four drawn cores
(``lna_core``, ``mixer_core``, ``ifbuf_core``, ``bias_core``). Coils,
transformers and baluns are lumped 2-pi models (Q = 15 at 80 GHz, k = 0.6 in the baluns)
outside the cores, so every coil terminal is a pin on top metal. Each winding
has the DC resistance of a drawn TopMetal2 trace, and the rest of its loss sits
in an element that vanishes at DC. The cores' supply, ground and emitter
returns run on TopMetal1 and TopMetal2 straps within the process
specification's current limits, and every route from a device to a core pin
reaches the testbenches as a series R and L computed from the GDS.

Ports
-----

The receiver (``circuits/rx.sp``, subcircuit ``rx``):

========== ========= =========================================================
Port       Direction Description
========== ========= =========================================================
vcc        supply    1.62 to 1.98 V, fed through the bond wire
gnd        supply    ground, also the substrate tie
rfin       input     RF from the antenna pad, 78 to 88 GHz, 50 ohm, 20 fF pad
loin       input     LO, 0 dBm from 50 ohm at the RF frequency less 1 GHz
ifp, ifn   output    differential IF at 1 GHz into 2 x 50 ohm through off-chip
                     DC blocks
iref       input     bias reference current, 2.1 mA into the IP
========== ========= =========================================================

The cores bring out every coil and balun terminal, because the passives stay
lumped outside them.

============== ===================================================================
Core           Ports
============== ===================================================================
``lna_core``   vcc gnd in, stage 1 b1 vfb1 e1 c1 vl1, stage 2 b2 vfb2 e2 c2 vl2,
               stage 3 b3 vfb3 e3 c3 vl3, out, bias vb1 vb23 vcas
``mixer_core`` vcc gnd, RF balun rf rfp rfn rfct, LO balun lo lop lon loct,
               outputs outp outn, bias vbm vblo
``ifbuf_core`` vcc gnd inp inn outp outn vbif
``bias_core``  vcc gnd iref vb1 vb23 vcas vbm vblo vbif
============== ===================================================================

Operating conditions
--------------------

================================== =====================================================
Condition                          Range
================================== =====================================================
supply vcc                         1.62 to 1.98 V
temperature                        -20 to 85 C
RF input                           78 to 88 GHz from 50 ohm, characterised at -40 and
                                   -25 dBm
LO input                           0 dBm from 50 ohm, 1 GHz below the RF
IF load                            100 ohm differential (2 x 50 ohm to ground through
                                   DC blocks of 100 pF in the testbenches)
reference current                  2.1 mA into iref, from a source that needs at least
                                   0.3 V under vcc (row iref_headroom)
supply feed                        testbenches feed vcc through 0.5 nH and 0.2 ohm
ground                             every testbench joins the cores' gnd pins, the pad
                                   and the RF, LO and IF returns in one node with no
                                   impedance. With ground inductance shared between the
                                   pad and the LNA core, mu falls under 1 between about
                                   85 and 100 GHz.
================================== =====================================================

Every row is simulated at five corners. The HBT, resistor and MIM corners
move together with process.

=========== ======================== ======= ===========
Corner      Process (HBT, res, MIM)  Supply  Temperature
=========== ======================== ======= ===========
tt          typical                  1.80 V  27 C
slow_cold   wcs                      1.62 V  -20 C
slow_hot    wcs                      1.62 V  85 C
fast_cold   bcs                      1.98 V  -20 C
fast_hot    bcs                      1.98 V  85 C
=========== ======================== ======= ===========

Absolute limits
---------------

================================== ============ ==========================================
Limit                              Value        Source
================================== ============ ==========================================
VCE of any HBT, 1.98 V supply,     at most      the specification, row vce_max
RF -25 dBm and LO 0 dBm            1.5 V
npn13G2 BVCEO                      1.4 V        process specification, minimum
npn13G2 collector current          3.5 mA per   process specification (ICMAX)
                                   emitter
================================== ============ ==========================================

The largest VCE with every core extracted is 1.247 V at slow_cold (row
vce_max, clean-clone CI run at b5bb6cf), under both the 1.5 V limit and
BVCEO. The bias lines set
0.85 to 1.25 mA per emitter at tt (bias design notes, schematic). The IP
contains no ESD protection, and no condition outside the operating
conditions above was simulated.

Electrical characteristics
--------------------------

The table and the curves below come from the clean-clone CI run at
b5bb6cf (extracted and model) and from the benches run on the schematics at
the same commit, with the redrawn cores, their pin routes and the stage-1
transformer at the values of a drawable pair. The wiring rows have no
schematic figure, because the wiring bench reads the drawn cores.

Each cell gives three figures for its corner: on the schematic, with every
core extracted from its layout, and on the Verilog-A model. The binding rows
are judged extracted. The schematic misses some rows, because the LNA coils
are tuned to the drawn core, whose wiring adds 12 to 21 fF to each RF node.

.. include:: characteristics.rst

Further figures of the extracted receiver, from the same CI run at
b5bb6cf:

=============================================== ======= ========= ======== ========= ========
Figure                                          tt      slow_cold slow_hot fast_cold fast_hot
=============================================== ======= ========= ======== ========= ========
LNA S21 at 82 GHz (dB)                          17.16   18.07     16.87    16.93     16.17
conversion gain at -25 dBm (dB)                 16.16   15.50     13.86    16.57     16.55
mixer and IF buffer from 50 ohm (dB)            -1.54   -3.03     -3.09    -0.95     -0.39
least VCE at the corner supply, -25 dBm (V)     0.351   0.322     0.249    0.477     0.387
=============================================== ======= ========= ======== ========= ========

The 40 mismatch samples at slow_cold give a mixer offset of 6.42 mV rms,
with the worst sample at -12.6 mV.

Curves
------

Each picture names the run that made it in its bottom line, with the
signoff version, the commit and the netlist. ``doc/plots/plots.py`` draws
them from a run of the receiver configuration (``make plots`` takes the last
whole run), and the conversion gain against frequency comes from
``make cg-sweep``.

.. figure:: plots/lna_s11.png

   LNA input match between 50 ohm ports with the 20 fF pad, extracted, five corners.

.. figure:: plots/lna_s21.png

   LNA gain between 50 ohm ports, extracted, five corners.

.. figure:: plots/lna_nf.png

   LNA noise figure from .noise, referred to 290 K, extracted, five corners.

.. figure:: plots/conversion_gain.png

   Conversion gain against RF frequency with the LO 1 GHz below, RF -40 dBm, extracted, five corners.

The specification asks for at least 12 dB from 78 to 88 GHz. Over the
five corners and six frequencies the least gain is 13.43 dB, at slow_hot
and 88 GHz (``make cg-sweep`` in the work tree at b5bb6cf, extracted; the
project row ``band_gain`` gives the same figures at 78 and 88 GHz in the CI
run). The gain rises towards 88 GHz at every
corner but slow_hot, by up to 3.8 dB at tt, because the LNA's S21 rises
across the band. Its peak lies at 86.5 GHz (18.4 dB) at slow_hot and at
89 to 97.5 GHz at the other corners, up to 36.5 dB at fast_cold, where mu
stays at 1.0097 or more (lna bench of the CI run).

.. figure:: plots/offset.png

   Untrimmed mixer offset of 40 mismatch samples at slow_cold, LO at DC bias, extracted.

.. figure:: plots/compression.png

   IF output power against available RF power at 82 GHz, the model's sweep at each corner with its P1dB marked, and the extracted receiver at -40 and -25 dBm (rx_full).

Behavioural model
-----------------

``model/rx.va`` (module ``lumen_rx``, ports rfin, loin, ifp, ifn, gnd) is a
Verilog-A model of the whole receiver for system simulation, compiled by
``make model`` with OpenVAF into ``build/model/rx.osdi``. It holds the input
admittance near 82 GHz, the LNA's gain, noise, output impedance and
compression, the mixer input impedance, a mixer that multiplies by a limited
LO, and an IF stage with its own compression, output resistance and pole.
Each limiter is a tanh with a fitted knee, because the LNA holds its gain
longer and then bends harder than a plain tanh. The ``model`` bench fits every
parameter at each corner from block runs of the extracted cores, so a model
card belongs to one corner and is written to ``model_fit.dat`` in that
corner's run folder. The model is fitted at 82 GHz and has no frequency
response beyond its input network, its output impedances and the IF pole.

At every corner the model's conversion gain agrees with the extracted
receiver within 0.28 dB (row model_cg, worst at slow_cold, CI run at
b5bb6cf). The input P1dB, taken on the model, is least at fast_cold
(-22.45 dBm), where the gain is highest. The fitting and
its results are described in ``doc/notes/model.rst``.

Touchstone files
----------------

``make touchstone`` writes the extracted LNA's S-parameters at every corner to
``build/touchstone/lna_CORNER.s2p`` (1 to 200 GHz, 50 ohm, the 20 fF pad at
port 1), for use in other RF tools.

Crossed corners
---------------

The locked corners move the HBTs, the passives, the supply and the
temperature together. Run at eight crossings of those ranges (``make
crossed`` in the work tree at b5bb6cf, extracted, recorded in
``doc/notes/crossed.rst``), every block works, and gain, match, noise,
stability, VCE, settling, bias and compression hold. The least conversion
gain is 12.34 dB (slow HBTs with low-value passives at 1.62 V and 85 C),
and the worst compression at -25 dBm 0.91 dB (fast HBTs with high-value
passives at 1.62 V and 85 C).

Layout
------

The four cores are drawn from the kit's device cells by the scripts in
``layout/``. Each passes the kit's KLayout DRC with no error and matches its
schematic in LVS. Areas and wiring capacitance are the signoff figures
``CELL.area_um2`` and ``CELL.wiring_fF`` of ``signoff run signoff/CORE.toml`` in the
clean-clone CI run at b5bb6cf.
The coils, transformers and baluns are not drawn, so the channel's full area
is not known yet.

============== ============== =========== ================
Core           Size (um)      Area (um2)  Wiring (fF)
============== ============== =========== ================
``lna_core``   230.4 x 92.8   21381       430
``mixer_core`` 164.2 x 130.9  21492       596
``ifbuf_core`` 164.4 x 94.0   15459       246
``bias_core``  485.9 x 82.5   40063       429
============== ============== =========== ================

Every wire and via array of the four cores carries its DC current within
the process specification's densities for 11 years at 105 C, and every
device sits within 20 mV of its core's supply or ground pin. The project's
wiring bench meshes each DC net from the GDS and feeds it with every
device terminal's current at the corner (README, section Wiring). Worst
ratio of current to limit and worst drop in mV, CI run at b5bb6cf:

============== ============ ============ ============ ============ ============
Core           tt           slow_cold    slow_hot     fast_cold    fast_hot
============== ============ ============ ============ ============ ============
``lna_core``   0.65 / 7.5   0.60 / 6.9   0.70 / 7.6   0.66 / 7.3   0.77 / 8.3
``mixer_core`` 0.76 / 7.3   0.75 / 7.3   0.71 / 6.9   0.78 / 7.6   0.77 / 7.5
``ifbuf_core`` 0.42 / 4.1   0.40 / 3.9   0.38 / 3.7   0.46 / 4.5   0.46 / 4.5
``bias_core``  0.73 / 3.5   0.66 / 3.2   0.66 / 3.1   0.90 / 4.3   0.88 / 4.2
============== ============ ============ ============ ============ ============

.. figure:: layout/lna_core.png

   ``lna_core``: three cascode slices side by side above a channel of Metal4 tracks.

.. figure:: layout/mixer_core.png

   ``mixer_core``: the quad in two facing rows of twelve switches, loads and lower pair drawn ABBA.

.. figure:: layout/ifbuf_core.png

   ``ifbuf_core``: followers, sinks and the 5 pF coupling capacitors.

.. figure:: layout/bias_core.png

   ``bias_core``: references, mirrors and the 30 pF damped bulk capacitor.
