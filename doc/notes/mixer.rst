Mixer design notes
==================

The mixer is a double-balanced Gilbert cell with no tail source. Each side
of the lower pair is two Nx = 2 halves, each over its own 44 ohm rsil to
ground, and carries 3.4 mA. Each quad switch is six Nx = 1 instances, each
with its own 112 ohm rppd emitter resistor. The loads are rsil, 107 ohm each
in two halves, with 100 fF across each for LO rejection. The RF balun's
secondary is tuned and terminated inside the core in rsil, 250 ohm
differential at tt, and the LO balun's secondary is tuned by the drawn lop
and lon wiring and terminated in 240 ohm differential. The
core decouples its own supply with 2 pF of cap_cmim. The IF buffer follows in
its own core (``ifbuf_core``).

Gain is set by ratios. The load and the lower-pair degeneration are both
rsil, so their ratio holds over process, and their common tempco of
3100 ppm/K offsets the rise of VT/I and of the devices' own emitter and base
resistance with temperature. The rsil termination of the RF balun moves the
voltage at the lower-pair bases the useful way over corners (95 ohm a side
at fast_cold, 166 ohm at slow_hot).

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
buffer from 50 ohm with RF at -40 dBm and 82 GHz and LO at 0 dBm and 81 GHz,
from ``signoff sim signoff/receiver.toml rx_nf --corner CORNER`` with every
core extracted. The 400 ohm column is the previous design (rppd termination,
75 ohm LO termination, 200 fF IF capacitors), the last column the present
one.

=========  ======  =========  ===========  ===========
Corner     Budget  First cut  400 ohm      Present
=========  ======  =========  ===========  ===========
tt         +2.2    -3.78      -0.11        -0.67
slow_cold          -3.35      -1.46        -2.14
slow_hot   +0.5    -7.00      -2.17        -2.07
fast_cold  +3.0    -1.30      +1.00        -0.27
fast_hot           -4.73      +0.63        +0.28
=========  ======  =========  ===========  ===========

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

The first row is ``signoff run signoff/mixer_core.toml --only
drc,lvs,pex,spec`` on the present layout (7.40 mV). The second is from the
previous design, whose quad, loads and lower pair are unchanged.

Headroom and compression come from a scratch testbench of the mixer chain
alone (schematic bias core, extracted mixer core, schematic IF buffer into
2 x 50 ohm, ``build/mixer2/chain.py``), with the RF drive near what the LNA
delivers at -25 dBm at the receiver input. Compression is the gain at
-40 dBm less that at the drive, and VCE is the least over the window.

=========  ========  ===============  ===============  ===========
Corner     RF drive  Least quad VCE   Least lower VCE  Compression
=========  ========  ===============  ===============  ===========
slow_hot   -7 dBm    0.27 V           0.51 V           0.75 dB
tt         -4 dBm    0.33 V           0.57 V           1.01 dB
fast_cold  -2 dBm    0.40 V           0.62 V           1.75 dB
=========  ========  ===============  ===============  ===========

With the whole receiver, ``signoff sim signoff/receiver.toml rx rx_full
--corner CORNER`` (every core extracted) gives the following.

=========  =========  ===================  ===========  ==============
Corner     rx cg_db   rx_full cg, -25 dBm  Compression  Least quad VCE
=========  =========  ===================  ===========  ==============
slow_hot   12.11 dB   11.86 dB             0.25 dB      0.27 V
tt         19.33 dB   18.62 dB             0.71 dB      0.32 V
fast_cold  22.44 dB   20.86 dB             1.58 dB      0.39 V
=========  =========  ===================  ===========  ==============

The receiver's compression row (at most 1 dB) is still missed at
fast_cold, where it was 2.46 dB with the 400 ohm design.

Layout
------

``layout/mixer_core.py`` draws the core, 230 x 154 um. It is clean in DRC,
LVS matches 74 devices and 14 ports, and extraction adds 357 fF of wiring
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
  rf is no row, and the chain gain above includes the mismatch. The
  figures are for the 400 ohm design, and S11 at rf was not measured again
  with the present rsil termination.

LNA gain set by the supply network
  Adding the core's 2 pF supply capacitor raised the LNA's S21 at fast_cold
  from 25.0 to 31.0 dB in a copy of the lna bench with an ideal capacitor on
  its vcc, on an LNA whose load coils still returned straight to VCC. Once
  every LNA load coil returned to its own decoupled node (see the LNA notes),
  the same copy of the lna bench with the drawn LNA and bias cores gave
  22.73, 22.72 and 22.73 dB at fast_cold with 1 fF, 2 pF and 10 pF added on
  vcc, so the LNA no longer depends on the other cores' decoupling.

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

Linearity at the fast corners
-----------------------------

At fast_cold the LNA delivers about -2 dBm to the chain at -25 dBm into the
receiver, and at slow_hot about -7 dBm. We split the compression of the
scratch chain (``build/mixer2/chain.py``, extracted core) into the balun
(voltage at the bases), the lower pair (RF collector current per base
volt), the quad and load (IF volts per RF amp) and the buffer. With the
400 ohm design it was:

=========  ========  =====  =====  ==========  ======  =====
Corner     Drive     Balun  Lower  Quad, load  Buffer  Total
=========  ========  =====  =====  ==========  ======  =====
fast_cold  -2 dBm    -0.10  1.46   0.58        0.40    2.33
slow_hot   -7 dBm    0.03   0.15   0.21        0.30    0.70
=========  ========  =====  =====  ==========  ======  =====

The lower pair dominates at fast_cold. At -2 dBm its bases see 0.43 V peak
differential, and the RF current swing is 1.6 times the 3.5 mA bias of a
side, so each side cuts off for part of the cycle. Its input range is set by
the emitter voltage that it copies from the replica in ``bias_core``,
because a lower-pair device at the replica's density has the replica's
I times Re whatever its own resistor. That voltage is rsil, about 55 mV at
fast_cold against 100 mV at slow_hot. For a fixed slow_hot gain and a fixed
slow_hot load drop (held by the quad VCE), the sizes in this core change the
fast_cold input range only through what moves with the corner: the
termination, the quad's LO drive and the IF pole.

About 0.3 dB of the buffer's share is not compression. With the RF source
off, the 1 GHz bin of the IF output still holds about 0.1 mV from the
settling after the LO starts, which is 2 to 3 % of the output at -40 dBm,
and the rx_full bench measures in the same 0.5 to 1.5 ns window.

One factor at a time at fast_cold and slow_hot, on the extracted core:

- An rppd termination of 300 or 200 ohm differential lowered the base
  voltage by 0.4 or 1.0 dB at both corners, so the slow_hot gain fell with
  the fast_cold compression (2.18 and 1.96 dB).
- An rsil termination of the 400 ohm design's value raised the gain by 0.2 dB at
  slow_hot and lowered it by 0.34 dB at fast_cold.
- IF capacitors of 100 fF gained 0.17 dB at slow_hot and nothing at
  fast_cold. With 400 fF slow_hot lost 0.5 dB.
- An LO termination of 95 or 120 ohm a side gained 0.15 or 0.25 dB at
  slow_hot and cut the quad's share at fast_cold from 0.58 to 0.43 dB. The
  quad VCE at slow_hot fell by 7 or 14 mV.
- The buffer's base bias set 200 mV below VCC instead of 70 mV (a change in
  ``ifbuf_core``) changed nothing.

Three attempts, each with the 100 fF IF capacitors. The first two are the
scratch chain with the extracted 400 ohm core and the changed devices, the
third is the redrawn and extracted core. Compression is at -2 dBm at
fast_cold and at -7 dBm at slow_hot. The quad, loads and lower pair, which
set the offset, are unchanged in all three, and the third measures 7.40 mV
rms with 40 of 40 within 20 mV.

==============================================  ========  =====  =========  =========  ========
Attempt                                         slow_hot  tt     fast_cold  fast_cold  slow_hot
                                                gain      gain   gain       comp.      comp.
==============================================  ========  =====  =========  =========  ========
400 ohm design                                  -1.94     +0.03  +1.11      2.33       0.70
1. rppd 300 ohm, LO 95 ohm a side               -1.96     -0.17  +0.80      2.12       0.70
2. rsil 2 x 147 ohm, LO 95 ohm a side           -1.81     -0.35  +0.13      1.90       0.72
3. rsil 2 x 126 ohm, LO 120 ohm a side (drawn)  -1.88     -0.56  -0.18      1.75       0.75
==============================================  ========  =====  =========  =========  ========

We kept the third. Both targets are missed. The best of the three takes
0.6 dB off the fast_cold compression and keeps the slow_hot gain, but
0.5 dB at -2 dBm would need the lower-pair input range raised by about
6 dB at fast_cold against slow_hot. That is the replica's emitter voltage
in ``bias_core`` or a lower LNA gain at fast_cold, and neither is in this
core. At slow_hot the quad and the buffer reading take most of the 0.75 dB.

Termination for the receiver's compression row
-----------------------------------------------

With the LNA's spread narrowed, the receiver compressed 1.01 dB at -25 dBm at
fast_cold against the project row's 1 dB, with the 126 ohm termination. We
shortened the two termination rsil from 8 to 7.3 um (116 ohm at tt), which
lowers the drive at the lower-pair bases by about 0.5 dB at every corner.
With every core extracted (``signoff sim signoff/receiver.toml rx rx_full``):

=========  ===================  ===================  =================
Corner     conversion gain      compression          least quad VCE
           126 / 116 ohm (dB)   126 / 116 ohm (dB)   116 ohm (V)
=========  ===================  ===================  =================
slow_hot   13.66 / 13.51        0.32 / 0.31          0.26
tt         19.14 / 18.88        0.68 / 0.64          0.33
fast_cold  20.22 / 19.88        1.01 / 0.94          0.46
=========  ===================  ===================  =================

Open items
----------

- The extracted chain is 2.6 to 3.3 dB below the budget. Of the 2.1 dB lost
  to wiring at tt, ta and tb take 1.4 dB, the switch emitters 0.6 dB and
  lop and lon 0.1 dB.
- At fast_cold with -2 dBm at rf the chain compresses by 1.75 dB and at
  slow_hot with -7 dBm by 0.75 dB, against 0.5 dB wanted at both (see
  Linearity at the fast corners).
- The offset margin is small (7.4 and 7.6 of 8 mV rms), and one sample of
  40 falls outside 20 mV on the receiver's run.
