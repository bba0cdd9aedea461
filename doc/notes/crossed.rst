Crossed corners
===============

The locked corners pair slow HBTs with slow passives, low supply and both
temperatures, and fast HBTs with fast passives and high supply. The
specification's ranges allow the other pairings as well, so we ran the
receiver's shorter benches once at eight crossings, outside CI, with every
core extracted. ``make crossed`` runs them from ``records/crossed.toml``, which
lists the corners below and the same benches and cores as the receiver
configuration. The run below used the circuits and drawn cores of ea53a71.

.. list-table::
   :header-rows: 1

   * - crossing
     - HBT
     - resistors and MIM
     - supply
     - temperature
   * - slow_cold_hv
     - wcs
     - wcs
     - 1.98 V
     - -20 C
   * - slow_hot_hv
     - wcs
     - wcs
     - 1.98 V
     - 85 C
   * - fast_cold_lv
     - bcs
     - bcs
     - 1.62 V
     - -20 C
   * - fast_hot_lv
     - bcs
     - bcs
     - 1.62 V
     - 85 C
   * - hbt_slow_rc_fast_hot_lv
     - wcs
     - bcs
     - 1.62 V
     - 85 C
   * - hbt_slow_rc_fast_cold_hv
     - wcs
     - bcs
     - 1.98 V
     - -20 C
   * - hbt_fast_rc_slow_cold_hv
     - bcs
     - wcs
     - 1.98 V
     - -20 C
   * - hbt_fast_rc_slow_hot_lv
     - bcs
     - wcs
     - 1.62 V
     - 85 C

Results
-------

Extracted cores, ``make crossed`` (``signoff sim records/crossed.toml lna rx
rx_nf kick rx_full``). The rx_nf figures are from a second run of that bench
alone, after rx_nf learnt to subtract its LO-only run. Columns follow the
order of the table above. The
compression row is the project's stand-in for the input P1dB: conversion gain
at -40 dBm less that at -25 dBm, at most 1 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - s_c_hv
     - s_h_hv
     - f_c_lv
     - f_h_lv
     - hs_rf_h_lv
     - hs_rf_c_hv
     - hf_rs_c_hv
     - hf_rs_h_lv
   * - conversion gain (dB)
     - >= 12
     - 16.81
     - 14.69
     - 19.82
     - 19.71
     - 12.02
     - 14.42
     - 22.64
     - 21.83
   * - S11, 78 to 88 GHz (dB)
     - <= -10
     - -12.90
     - -12.70
     - -12.57
     - -12.06
     - -11.76
     - -12.88
     - -13.05
     - -12.04
   * - LNA noise figure (dB)
     - <= 8
     - 5.02
     - 6.77
     - 3.49
     - 4.84
     - 7.20
     - 5.15
     - 3.36
     - 4.72
   * - LNA mu, 1 to 200 GHz
     - >= 1
     - 1.0144
     - 1.0177
     - 1.0091
     - 1.0110
     - 1.0111
     - 1.0091
     - 1.0141
     - 1.0176
   * - largest VCE at 1.98 V (V)
     - <= 1.5
     - 1.199
     - 1.080
     - 1.207
     - 1.176
     - 1.077
     - 1.178
     - 1.240
     - 1.198
   * - compression at -25 dBm (dB)
     - <= 1
     - 0.52
     - 0.27
     - **1.01**
     - 0.75
     - 0.26
     - 0.45
     - **1.24**
     - **1.69**
   * - least quad VCE at -25 dBm (V)
     -
     - 0.474
     - 0.391
     - 0.296
     - 0.211
     - 0.359
     - 0.577
     - 0.318
     - 0.122
   * - ring-down after a kick (dB)
     - <= -40
     - -87.0
     - -85.0
     - -84.2
     - -83.1
     - -78.8
     - -82.5
     - -91.7
     - -87.0
   * - supply power (mW)
     -
     - 80.5
     - 85.8
     - 62.2
     - 70.6
     - 65.4
     - 79.7
     - 83.9
     - 73.5
   * - reference headroom (V)
     - >= 0.3
     - 0.978
     - 1.038
     - 0.659
     - 0.722
     - 0.696
     - 0.991
     - 1.005
     - 0.703
   * - stage-1 current (mA)
     - 4 to 6
     - 4.67
     - 4.61
     - 4.54
     - 4.69
     - 4.41
     - 4.65
     - 4.95
     - 4.70
   * - mixer and buffer from 50 ohm (dB)
     -
     - -2.46
     - -2.17
     - -0.87
     - -0.35
     - -3.40
     - -3.73
     - 0.42
     - 0.39
   * - receiver DSB noise figure, estimate (dB)
     - <= 10
     - 5.27
     - 7.21
     - 3.64
     - 5.04
     - 7.93
     - 5.53
     - 3.45
     - 4.86

Every block works at every crossing. Match, noise, stability, VCE, settling,
bias and power hold with margin. Two things move outside what the locked
corners show.

- Conversion gain spans 12.02 to 22.64 dB, against 13.51 to 19.88 dB at the
  locked corners. The gain-setting resistors (the LNA's rppd damping, the
  mixer's rsil loads and balun termination) raise the gain when they are high,
  and the locked corners pair high resistors with slow HBTs, so the two partly
  cancel. Crossed, they add. The least gain, slow HBTs with low resistors at
  1.62 V and 85 C, still meets 12 dB, by 0.02 dB.
- Compression at -25 dBm misses 1 dB at the three high-gain crossings with
  fast HBTs (1.01, 1.24 and 1.69 dB). A run that probed the chain at
  hbt_fast_rc_slow_hot_lv and fast_cold put the compression in the mixer (LNA
  output 0.04 and 0.11 dB, mixer output 1.56 and 0.86 dB, buffer output 1.69
  and 0.94 dB). At fast_cold the quad keeps 0.46 V of VCE, and the tail node
  of the quad compresses with the IF, so it is the lower pair's signal current
  reaching its bias current. At hbt_fast_rc_slow_hot_lv the quad also nears
  saturation (0.12 V), because the high rsil load drops more and VBE is low.

The lower pair's linear range is (I R_E + V_T) over the RF amplitude at its
bases, while its gain into the load is I R_L over (I R_E + V_T). With the load
drop I R_L held by the quad's headroom, more linear range costs conversion gain
at every corner in the same ratio, and the least-gain corner has 1.5 dB to
spare. A real cure takes the gain spread out (less gain at fast HBTs with high
resistors) or adds headroom to the load, for example a bleed current into the
mixer outputs. Both change the architecture.

Attempts
--------

Three smaller changes were tried, each on the extracted netlists of the
rx_full runs above (the changed resistor lengths written into the extracted
mixer core, the coil value into the LNA), at the worst crossing for
compression, the least-gain crossing and the two locked corners that bound
the same rows. Each figure is from ``python3 -m lumen.post rx_full`` on that
run.

.. list-table::
   :header-rows: 1

   * - attempt
     - compression at hbt_fast_rc_slow_hot_lv (dB)
     - conversion gain at hbt_slow_rc_fast_hot_lv (dB)
     - conversion gain at slow_hot (dB)
     - compression at fast_cold (dB)
   * - design as drawn
     - 1.69
     - 12.02
     - 13.51
     - 0.94
   * - 1. RF balun termination 20 % lower (rsil 7.3 to 5.84 um)
     - 1.50
     - **11.41**
     - 13.10
     - 0.79
   * - 2. stage-3 emitter coil 150 to 200 pH
     - 1.32
     - **11.55**
     - 13.12
     - 0.75
   * - 3. lower-pair degeneration 44 to 58 ohm (rsil 11.5 to 15.3 um)
     - 0.95
     - **10.93**
     - 12.36
     - 0.88

Every attempt takes the least-gain crossing below 12 dB before the worst one
reaches 1 dB of compression, except the third, which meets the compression
by cutting the lower pair's current (vbm is held, so the larger resistor
carries less current and the quad keeps 0.17 V instead of 0.12 V) and then
misses the gain by 1.07 dB. The two crossings pull the same gain the opposite
way, so with these knobs the compression row at the crossings is out of
reach. The design stayed as drawn, and the three compression misses were
listed as unmet in ``signoff/pending`` with these figures until the redrawn
cores below met them.

Run on the redrawn cores
------------------------

The same five benches at the eight crossings, ``signoff sim
records/crossed.toml lna rx rx_nf kick rx_full -j 2`` in the work tree at
5e3643a: the cores redrawn for their wiring, every pin route's R and L, the
coils' DC resistance and the stage-1 transformer at the values of a drawable
pair. Columns follow the order of the first table.

=============================== ======== ======== ======== ======== ======== ======== ======== ========
figure                          s_c_hv   s_h_hv   f_c_lv   f_h_lv   hs_h_lv  hs_c_hv  hf_c_hv  hf_h_lv
=============================== ======== ======== ======== ======== ======== ======== ======== ========
conversion gain (dB)            15.04    13.47    16.74    16.75    11.56    13.18    17.98    17.78
S11, 78 to 88 GHz (dB)          -16.89   -17.01   -19.19   -20.01   -16.45   -17.38   -17.79   -19.06
LNA noise figure (dB)           5.32     7.22     3.78     5.29     7.61     5.46     3.64     5.15
LNA mu, 1 to 200 GHz            1.016    1.020    1.010    1.012    1.012    1.010    1.016    1.020
largest VCE at 1.98 V (V)       1.250    1.139    1.203    1.158    1.117    1.219    1.229    1.167
compression at -25 dBm (dB)     0.42     0.28     0.53     0.40     0.30     0.37     0.51     0.77
least quad VCE at -25 dBm (V)   0.486    0.399    0.322    0.238    0.363    0.582    0.393    0.160
ring-down after a kick (dB)     -85.3    -84.3    -82.1    -82.3    -78.6    -82.0    -90.2    -85.7
supply power (mW)               79.0     82.6     61.7     68.8     63.9     79.2     82.1     70.3
receiver DSB NF, estimate (dB)  5.54     7.55     4.02     5.55     8.21     5.82     3.79     5.31
=============================== ======== ======== ======== ======== ======== ======== ======== ========

The compression misses above belong to the earlier cores. With the routes,
the retuned mixer, the single interstage tanks of 80 and 88 pH and the lower
stage-1 gain of the drawable transformer, the worst crossing compressed
0.77 dB. The gain moved the other way: the least-gain crossing, slow HBTs
with fast passives at 1.62 V and 85 C, gave 11.56 dB against the 12 dB
limit, 1.1 dB under the least locked corner (slow_hot, 12.66 dB).

Run on the coupled interstages
------------------------------

The same five benches at the eight crossings, ``make crossed`` (``signoff sim
records/crossed.toml lna rx rx_nf kick rx_full -j 2``) in the work tree at
b5bb6cf, where each LNA interstage is two tanks coupled by a 55 fF MIM and
the coils and the RF balun are retuned for the band (``doc/notes/band.rst``).
Columns follow the order of the first table.

=============================== ======== ======== ======== ======== ======== ======== ======== ========
figure                          s_c_hv   s_h_hv   f_c_lv   f_h_lv   hs_h_lv  hs_c_hv  hf_c_hv  hf_h_lv
=============================== ======== ======== ======== ======== ======== ======== ======== ========
conversion gain (dB)            15.73    14.38    17.33    17.17    12.34    13.52    18.90    18.57
S11, 78 to 88 GHz (dB)          -16.60   -16.21   -19.69   -19.94   -15.60   -17.28   -18.04   -19.16
LNA noise figure (dB)           5.03     6.81     3.50     4.87     7.04     5.08     3.44     4.83
LNA mu, 1 to 200 GHz            1.017    1.020    1.010    1.012    1.012    1.010    1.016    1.020
largest VCE at 1.98 V (V)       1.247    1.136    1.222    1.192    1.123    1.227    1.240    1.204
compression at -25 dBm (dB)     0.46     0.31     0.60     0.41     0.28     0.39     0.63     0.91
least quad VCE at -25 dBm (V)   0.479    0.391    0.314    0.232    0.357    0.580    0.375    0.155
ring-down after a kick (dB)     -83.5    -82.2    -81.3    -79.1    -78.3    -82.5    -76.7    -78.3
supply power (mW)               78.9     82.5     61.6     68.7     63.9     79.1     81.9     70.1
receiver DSB NF, estimate (dB)  5.35     7.24     3.78     5.20     7.71     5.58     3.65     5.07
=============================== ======== ======== ======== ======== ======== ======== ======== ========

Every row holds at every crossing. The least gain, at hbt_slow_rc_fast_hot_lv,
is 12.34 dB, above the 11.56 dB of the single tanks, so no crossed row stands
in ``signoff/pending``. The worst compression is 0.91 dB at
hbt_fast_rc_slow_hot_lv, which pairs high gain with the least quad VCE
(0.155 V), 0.09 dB under its limit. The conversion gain spans 12.34
to 18.90 dB, against 14.28 to 17.14 dB at the locked corners.
