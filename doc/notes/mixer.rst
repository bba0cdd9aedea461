Mixer design notes
==================

The mixer is a double-balanced Gilbert cell with no tail source. Each side
of the lower pair is two Nx = 2 halves, each over its own 44 ohm rsil to
ground, and carries 3.4 mA. Each quad switch is six Nx = 1 instances, each
with its own 112 ohm rppd emitter resistor. The loads are rsil, 107 ohm each
in two halves, with 200 fF across each for LO rejection. The RF balun's
secondary is tuned and terminated in 400 ohm differential inside the core,
and the LO balun's secondary is tuned by the drawn lop and lon wiring. The
core decouples its own supply with 2 pF of cap_cmim. The IF buffer follows in
its own core (``ifbuf_core``).

Gain is set by ratios. The load and the lower-pair degeneration are both
rsil, so their ratio holds over process, and their common tempco of
3100 ppm/K offsets the rise of VT/I and of the devices' own emitter and base
resistance with temperature.

Ports
-----

Every port is a labelled pin on TopMetal2. The balun terminals are ports
because the baluns stay lumped outside the core.

==========  ==========================================================
Port        Net
==========  ==========================================================
vcc, gnd    supply, and gnd also ties the substrate
rf          RF balun primary, 9 fF to gnd
rfp, rfn    RF balun secondary, lower-pair bases
rfct        RF balun centre tap, vbm through 100 ohm, 1 pF to gnd
lo          LO balun primary, 20 fF to gnd
lop, lon    LO balun secondary, quad bases (held static by rx_nf)
loct        LO balun centre tap, vblo through 100 ohm, 1 pF to gnd
outp, outn  mixer outputs to the IF buffer
vbm, vblo   bias lines from ``bias_core``
==========  ==========================================================

Results
-------

The conversion gain is ``cg_mix_db`` of the rx_nf bench, balun, mixer and
buffer from 50 ohm with RF at -40 dBm and 82 GHz and LO at 0 dBm and 81 GHz.
The schematic column comes from
``signoff sim signoff/receiver.toml rx_nf --corner CORNER``. The extracted
column comes from the same bench with the receiver configuration given the
layout key of ``mixer_core`` (``build/layout/mixer_core.gds``), and the
other cores as the receiver configuration sets them.

=========  ======  =========  ==========  ===========
Corner     Budget  First cut  Schematic   Extracted
=========  ======  =========  ==========  ===========
tt         +2.2    -3.78      +1.99       -0.11
slow_cold          -3.35      +1.04       -1.46
slow_hot   +0.5    -7.00      +0.32       -2.17
fast_cold  +3.0    -1.30      +2.66       +1.00
fast_hot           -4.73      +2.24       +0.63
=========  ======  =========  ==========  ===========

The offset budget is 8 mV rms at slow_cold, and the project row
offset_sigma holds the extracted core to it. Both runs take 40 samples at
slow_cold, the first with ``signoff run signoff/mixer_core.toml`` and the
second with
``signoff sim signoff/receiver.toml offset --corner slow_cold --samples 40``.

=====================================  ======  ============
Run                                    Sigma   Within 20 mV
=====================================  ======  ============
mixer_core configuration, extracted    7.4 mV  40 of 40
receiver configuration, schematic      7.6 mV  39 of 40
=====================================  ======  ============

Headroom and compression come from a scratch testbench of the mixer chain
alone (bias core, schematic core, IF buffer into 2 x 50 ohm), with the RF
source set to what the LNA budget delivers at -25 dBm at the receiver input.

=========  ========  ===============  ===============  ===========
Corner     RF drive  Least quad VCE   Least lower VCE  Compression
=========  ========  ===============  ===============  ===========
slow_hot   -9 dBm    0.23 V           0.48 V           0.4 dB
tt         -7 dBm    0.32 V           0.53 V           0.6 dB
fast_hot   -5 dBm    0.31 V           0.60 V           0.9 dB
fast_cold  -4 dBm    0.36 V           0.55 V           1.6 dB
=========  ========  ===============  ===============  ===========

With the whole receiver, ``signoff sim signoff/receiver.toml rx_full`` gave
a least quad VCE of 0.25 V at slow_hot and 0.28 V at fast_cold (schematic
mixer), against 0.065 V at fast_cold in the first cut. Its compression at
-25 dBm was 0.4 dB at slow_hot and 2.7 dB at fast_cold, where the receiver's
small-signal gain was 26.0 dB, 5 dB over the plan's 21 dB.

Layout
------

``layout/mixer_core.py`` draws the core, 230 x 154 um. It is clean in DRC,
LVS matches 74 devices and 14 ports, and extraction adds 361 fF of wiring
capacitance in all.

- The quad is two rows of twelve switches facing each other across the
  buses that they share (ta, lop, lon, tb). Every column holds one pair's
  two switches, q3 over q4 or q5 over q6, so that the resistors of a column
  return to the same node. Each device has the same number of instances in
  each row and the same mean position in x, and each row ends in a dummy.
- The load halves are drawn ABBA (xr7a, xr8a, xr8b, xr7b) between two
  dummies, and the lower-pair halves ABBA (xq1a, xq2a, xq2b, xq1b), each
  over its own resistor.
- Dummy transistors have c, b and e tied to a substrate tap, and dummy
  resistors have both ends on vcc, so LVS drops them.
- ta and tb leave the quad 24 um apart and reach the lower pair on separate
  buses, because coupling between them shunts the RF signal.

The planted fault ``tests/faults/quad_swap.patch`` swaps the base wires of
the q3/q4 pair. ``signoff run signoff/mixer_core.toml --only lvs,faults -v``
shows LVS failing with it and passing without it.

Block runs over corners
-----------------------

The first cut lost 3.2 dB at slow_hot and gained 2.5 dB at fast_cold
against tt. We split the chain in a scratch testbench that records the RF
voltage at the lower-pair bases, the lower pair's RF collector current, the
IF voltage at the loads and the buffer output, all from one transient.

=========  ========  ============  ====================  ======
Corner     Bases/Vs  Lower-pair    Quad, IF volts per    Buffer
                     gm at 82 GHz  amp of RF current
=========  ========  ============  ====================  ======
tt         0.568     23.7 mS       40.1 ohm              0.842
slow_cold  0.569     23.6 mS       42.8 ohm              0.833
slow_hot   0.567     18.5 mS       36.9 ohm              0.811
fast_cold  0.558     30.8 mS       40.6 ohm              0.871
fast_hot   0.556     23.5 mS       36.8 ohm              0.849
=========  ========  ============  ====================  ======

The RF drive does not move. At slow_hot the lower pair costs 2.2 dB, the
quad 0.7 dB (including the 10 % higher rppd load) and the buffer 0.3 dB.
One factor at a time from slow_hot, 27 C recovers 2.0 dB, typical HBTs
1.3 dB and typical resistors -0.25 dB, while typical MIMs and 1.8 V move
less than 0.1 dB. The lower pair's loss is the rsil degeneration rising by
35 % (process and 3100 ppm/K) under an rppd load that rises by 11 %, plus
VT/I. The quad's is device speed at 81 GHz.

Design failures and fixes
-------------------------

Degeneration and load in two materials
  The first cut had rsil degeneration and rppd loads. Moving both to rsil
  takes the ratio out of process and temperature and leaves the spread to
  VT/I and the devices. The bias core's replica already uses the lower-pair
  rsil, so the current is unchanged. The rsil load rises to 0.47 V at
  slow_hot, which the quad VCE above absorbs.

Quad emitter resistors on rsil
  The 141 ohm emitter resistors were rsil 1 x 19 um, with about 1.4 fF to
  substrate at each emitter. A short rppd of the same value gained 1.1 dB.

IF current through the quad emitter resistors
  With the LO running, the IF current circulates from one switch's emitters
  to the other's through both resistors. Shorting them gained 3.0 dB on the
  schematic, and the first cut's 100 fF bypass capacitors do nothing for
  this at 1 GHz. A 1 pF capacitor between matching instances of the two
  switches recovered 1.7 dB of it on the schematic. Drawn, it failed. In
  two rows below the quad the emitter tracks and bottom plates put 5 to
  11 fF on each emitter and the extracted chain lost 6.6 dB. Placed over
  the switch pairs, the plates coupled to the LO buses and the loss was
  8.0 dB. We removed the capacitors and lowered the resistors instead. At
  100 ohm the extracted chain gained 1.2 dB, but the receiver's offset run
  gave 8.0 mV sigma with one sample at -24 mV. At 112 ohm it gains 0.9 dB
  and the offset is back inside the budget (see Results), against 6.1 mV
  at 141 ohm.

Wire capacitance at ta and tb
  In one 26-slot row the ta and tb buses ran 200 um side by side. Extraction
  gave 25 fF on each and 9 fF between them, which cost 2.9 dB. Two facing
  rows halved the buses, and columns that return both rows to the same node
  removed the parallel stubs between ta and tb. The extracted loss fell from
  4.4 to 2.9 dB.

Balun tuning with the drawn wiring
  The drawn lop and lon buses add about 18 fF each and 7 fF between them,
  which detuned the LO secondary. We removed its 10 fF tuning capacitor.
  The RF termination was raised from 95 to 280 and then to 400 ohm
  differential for the base voltage, with the capacitors retuned on the
  extracted core. S11 at rf on the extracted core (scratch testbench, LO
  off) is -11.0, -15.2 and -11.7 dB at 78, 82 and 88 GHz at tt, but
  -7.9 dB at 78 GHz at fast_cold and -9.3 dB at 88 GHz at slow_hot. S11 at
  rf is no row, and the chain gain above includes the mismatch.

LNA gain set by the supply network
  Adding the core's 2 pF supply capacitor raised the LNA's S21 at fast_cold
  from 25.0 to 31.0 dB in a copy of the lna bench with an ideal capacitor on
  its vcc, and the receiver gain followed. The LNA's gain depends on the
  impedance of the shared VCC at 82 GHz, so the lna bench must see the other
  cores' decoupling.

Gain attempts
-------------

The schematic is within 0.4 dB of the per-corner budget. The extracted core
misses it by 2 to 2.7 dB. Each attempt below is a full layout, with the
conversion gain at tt from the scratch testbench of the chain alone (same
sources and loads as rx_nf).

=====================================================  =========  =========
Attempt                                                Schematic  Extracted
=====================================================  =========  =========
1 pF cross capacitors in two rows, one-row quad        +2.6       -4.0
1 pF cross capacitors over the switch pairs            +2.6       -5.4
No cross capacitors, one-row quad, buses narrowed      +1.0       -2.5
Two-row quad, 400 ohm termination, 100 ohm resistors   +2.3       +0.3
As above, 112 ohm resistors (the design)               +2.1       0.0
=====================================================  =========  =========

Open items
----------

- The extracted chain is 2 to 2.7 dB below the budget. Of the 2.1 dB lost
  to wiring at tt, ta and tb take 1.4 dB, the switch emitters 0.6 dB and
  lop and lon 0.1 dB.
- At fast_cold with -4 dBm at rf the chain compresses by 1.6 dB. The gain
  raised at the lower-pair bases comes out of its input range.
- The offset margin is small (7.4 and 7.6 of 8 mV rms), and one sample of
  40 falls outside 20 mV on the receiver's run.
