Receiver and bias design notes
==============================

The receiver is the LNA, the mixer with its baluns and the IF buffer, biased
from one reference current. The bias core splits iref (2.1 mA) between two
Nx = 1 references through rsil resistors. One is a plain diode at 1.2 mA per
emitter, the density of every LNA stage and of the buffer sinks. The other is
a replica of one lower-pair emitter of the mixer with four of its 22 ohm
emitter resistors in series (0.85 mA). vcas and vblo come from rppd dividers.
The failures below were met while putting the blocks together, each with its
cause and fix.

100 uA reference
----------------

- A 100 uA reference into an Nx = 1 diode gave 0.41 to 0.45 mA in the Nx = 4
  stage-1 device (tt, slow_cold, slow_hot and fast_hot), where 4.8 mA is
  needed. An npn mirror copies a density, so the reference must run at the
  signal devices' own density.
- Fix: iref of 2.1 mA, split into a reference at the signal density and a
  degenerated replica for the mixer. The stage-1 current is 4.5 to 5.1 mA over
  the five corners, held by the project row stage1_current.

First bias core at the wrong densities
--------------------------------------

- The first core put 1.07 mA into the plain reference and 114 ohm under the
  replica. The LNA lost 0.8 dB of S21, and the mixer lower pair ran at
  4.2 mA per side, which took the load drop past 0.35 V.
- Fix: the split resistor sets 1.2 mA and 0.85 mA, the replica resistor is
  four of the lower pair's own rsil units, and the buffer sinks moved from
  Nx = 8 at 0.75 mA to Nx = 5 at the common 1.2 mA per emitter.

ngspice crash on a second transient
-----------------------------------

- rx_full first moved the supply for its second transient with ``alter``.
  ngspice then stopped with a heap corruption (``malloc(): unsorted double
  linked list corrupted``) at the start of the second run.
- Fix: the supply is a parameter, moved with ``alterparam`` and ``reset``.

VCE bench without the corner supply
-----------------------------------

- rx_full at a fixed 1.98 V was refused by signoff, because a deck that never
  uses the corner supply cannot honour a corner.
- Fix: rx_full runs twice. The first run at the corner's own supply gives the
  least VCE (headroom at 1.62 V), and the second at 1.98 V gives the largest,
  with the corner's process and temperature.

Figures from meas lines
-----------------------

- ``meas`` prints ``name = value``, so every intermediate average in a deck
  became a judged figure.
- Fix: intermediate values are taken with ``let`` and ``mean()``, which print
  nothing. Only the figures meant for signoff are echoed.

Plot names after several analyses
---------------------------------

- In rx_nf the transient follows an sp and two noise runs, so its plot is not
  ``tran1`` and the supply read back from it was missing.
- Fix: the measured supply is carried through an ngspice variable into the
  parameter plot.

Gain collapse at slow_hot
-------------------------

- The receiver gives 18.3 dB at tt but 4.7 dB at slow_hot, and the LNA noise
  figure rises to 8.15 dB. With each factor alone, against the LNA S21 of
  22.3 dB at tt, wcs HBTs cost 5.5 dB, 85 C costs 2.8 dB, wcs MIM 1.0 dB and
  1.62 V 0.7 dB. Together the LNA falls to 12.3 dB and the mixer loses a
  further 3.2 dB.
- Cause: the device capacitance and transit time are part of three narrow
  interstage tanks, so a slow corner both lowers fT and detunes the tanks.
  fast_cold shows the other side, 29.5 dB of conversion gain.
- Not fixed in this first cut, which was sized at typical. The rows
  conversion_gain and nf_lna stand in the pending list with these figures.
