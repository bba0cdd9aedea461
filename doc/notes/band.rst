Band
====

The specification's first paragraph asks for at least 12 dB of conversion
gain from the antenna pad over 78 to 88 GHz. Its conversion-gain rows are
measured at 82 GHz, so the project row ``band_gain`` in
``signoff/receiver.toml`` holds the gain at 78 and 88 GHz at every corner,
with every core extracted, in CI, and ``make cg-sweep`` gives six points
across the band outside CI.

The failure
-----------

With one tank at each LNA interstage, the collector and the next base joined
by a 0.4 pF DC block, the receiver held 12 dB at 78 GHz at every corner
(13.43 dB or more) and at 88 GHz at every corner but slow_hot, where it gave
7.40 dB (``make cg-sweep`` at 5e3643a, extracted; the same 7.40 dB from the
rx bench of ``band_gain`` at a605c75). At slow_hot the gain fell from 12.66
dB at 82 GHz to 11.67 dB at 84 GHz, 9.85 dB at 86 GHz and 7.40 dB at 88 GHz.

Budget by block, single tanks
-----------------------------

Each block is run alone from 50 ohm at 78, 82 and 88 GHz, with the LO
1 GHz below the RF at 0 dBm:

- LNA S21 and S22 between 50 ohm ports, from the lna bench of the clean-clone
  CI run at 5e3643a (1 to 200 GHz, extracted).
- Mixer and IF buffer from 50 ohm, from scratch copies of the rx_nf
  transient decks (``benches/rx_nf_tran.sp`` with the RF and LO frequencies
  changed, with and without RF), on the extracted netlists of the same run.
- Receiver, from ``make cg-sweep`` at 5e3643a (``doc/plots/cg_sweep.csv`` as
  committed then).

The interface column is the receiver less the two blocks. It was the LNA's
reflective output (|S22| of 0.7 to 0.9) working into the RF balun instead
of 50 ohm.

=========== ===== ======= ======= ======== ======== ========= =========
Corner      RF    LNA S21 LNA S22 Mixer    Sum      Receiver  Interface
            (GHz) (dB)    (dB)    (dB)     (dB)     (dB)      (dB)
=========== ===== ======= ======= ======== ======== ========= =========
tt          78    14.55   -1.7    -1.51    13.04    16.19     +3.15
tt          82    16.22   -1.4    -1.61    14.61    16.08     +1.46
tt          88    20.63   -1.6    -2.28    18.35    18.14     -0.21
slow_cold   78    15.62   -1.9    -2.62    13.00    15.03     +2.03
slow_cold   82    17.64   -1.9    -2.93    14.71    15.21     +0.50
slow_cold   88    18.82   -2.7    -3.89    14.93    13.71     -1.23
slow_hot    78    14.45   -2.1    -2.71    11.74    13.43     +1.70
slow_hot    82    15.85   -2.6    -3.09    12.76    12.66     -0.10
slow_hot    88    13.32   -2.5    -4.30    9.02     7.40      -1.62
fast_cold   78    14.18   -1.9    -1.10    13.08    16.29     +3.21
fast_cold   82    15.05   -1.5    -1.05    14.00    16.49     +2.50
fast_cold   88    17.47   -1.1    -1.37    16.10    16.87     +0.77
fast_hot    78    13.33   -1.8    -0.85    12.48    16.50     +4.02
fast_hot    82    14.43   -1.4    -0.75    13.68    16.40     +2.72
fast_hot    88    17.59   -1.0    -1.11    16.48    16.90     +0.43
=========== ===== ======= ======= ======== ======== ========= =========

From 82 to 88 GHz at slow_hot the receiver loses 5.26 dB: 2.53 dB in the
LNA, whose tanks peak near 83 GHz there, 1.21 dB in the mixer and buffer,
and 1.52 dB at the interface, which peaks below 78 GHz at every corner. At
the fast corners the LNA and the interface move the other way, so their gain
rises towards 88 GHz.

Cause
-----

From 82 to 88 GHz at slow_hot the receiver lost 5.26 dB: 2.53 dB in the
LNA, whose tanks peaked near 83 GHz there, 1.21 dB in the mixer and buffer,
and 1.52 dB at the interface, which peaked below 78 GHz at every corner. At
the fast corners the LNA and the interface moved the other way, and the LNA
S21 peaked near 97 GHz at fast_cold. The HBT corners move cje by about 17 %,
cjc by 13 % and tf by 11 %, and the MIM corner moves its capacitance by 10 %,
so each tank's resonance moves by several percent with process, and one tank
narrow enough for the gain could not hold 78 to 88 GHz at all five corners.

Attempt 1: the single tanks rescanned
-------------------------------------

Scratch copies of the rx decks of the band sweep, each with the values
below written into it, at the points that bound the band. Each figure is
the conversion gain in dB from ``python3 -m lumen.post rx``. The first row
is the single-tank design. Interstage coils are xl1 and xlb2 (stage 1 to
2) and xl2 and xlb3 (stage 2 to 3), xl3 is the output coil and rf_balun_l
the RF balun.

======================================== ====== ====== ====== ====== ====== ====== ====== ======
Change                                   sh 78  sh 82  sh 88  sc 88  tt 78  tt 88  fc 78  fh 78
======================================== ====== ====== ====== ====== ====== ====== ====== ======
none                                     13.43  12.66  7.40   13.71  16.19  18.14  16.29  16.50
interstage 72 and 80 pH                  11.91  11.37  8.56   13.83  14.88  15.55  15.32  15.41
stage 1 to 2 at 72 pH                    12.75  11.91  7.46   13.30  15.68  16.66  15.93  16.11
stage 2 to 3 at 78 pH                    12.20  11.85  8.95   14.63  15.07  16.35  15.45  15.55
xl3 52 pH                                13.72  12.95  7.58   13.86  16.14  18.38  15.79  16.02
balun 70 pH                              14.57  13.60  7.99   14.24  16.67  18.80  15.71  15.88
balun 62 pH                              15.12  14.81  8.97   15.11  15.59  19.88  13.93  13.72
balun 62 pH, xl3 50 pH                   14.52  15.05  9.34   15.42  14.42  20.31  12.79  12.44
balun 55 pH, xl3 45 pH                   12.08  15.09  10.72  16.57  11.36  21.73  10.02  9.33
balun 62 pH, xl3 50 pH, stage 2 to 3 84  14.11  14.93  9.91   15.87  13.97  19.81  12.46  12.06
balun 70 pH, xl3 50 pH                   14.66  13.99  8.29   14.50  15.99  19.18  14.69  14.72
======================================== ====== ====== ====== ====== ====== ====== ====== ======

Raising the interstage tanks cost gain at 82 GHz at slow_hot, because their
peak there was already near 83 GHz and the LNA gain falls with the tank
impedance. Tuning the output and the balun higher lifted slow_hot at 88 GHz
by up to 3.3 dB, but the same shift took the fast corners at 78 GHz below
12 dB first. The best row for slow_hot at 88 GHz, 10.72 dB, took fast_hot
to 9.33 dB at 78 GHz.

Attempt 2: the single tanks searched on an AC model
---------------------------------------------------

An AC model of the RF path (the extracted LNA, the RF balun and the mixer
core up to the lower-pair bases, at each corner) was scaled to the
transient's conversion gain at 82 GHz, and a simplex search moved the four
interstage coils, xl3, the RF balun and the interstage MIMs to raise the
least of the ten band-edge points. Checked on the rx transient, its best
design gave 12.48 dB at fast_hot 78 GHz and 12.63 dB at slow_hot 88 GHz:
met, but by less than the bench's own error from its time step (up to
0.6 dB at 88 GHz, below). A retuned LO balun added 0.2 to 0.3 dB, and half
the quad devices at the same current lost about 5 dB. The single tanks were
left there.

Attempt 3: two coupled tanks at each interstage
-----------------------------------------------

The design as committed. xk12 and xk23 are 55 fF (6 x 6 um) instead of
0.4 pF, small against the next base's capacitance, so each interstage is two
tanks: one on the load coil at the collector, one on the base feed coil at
the next base, coupled through the MIM. A coupled pair passes a wider band
than one tank of the same gain. The stage-2 feedback rppd goes from 210 to
285 ohm, the mixer's xc12 from 22 to 9 fF, and the seven LNA coils and the
RF balun were searched on the same AC model with the extracted cores and
their routes, then checked on transient:

=============== ========= ========
Coil            Single    Coupled
                tanks     tanks
                (pH)      (pH)
=============== ========= ========
xl1             80        59
xlb2            80        180
xl2             88        87
xlb3            88        63
xle2            12        34.5
xle3            150       160
xl3             60        32
RF balun        78        160
=============== ========= ========

The coupling caps sit at the right of the 16.3 um slots that the old DC
blocks took in ``lna_core``, so the core keeps its size and wiring.

Three faults were met on the way, each in a run of the benches that gate
CI:

- The first extraction with the small caps gave mu 0.06 at 103 GHz at
  fast_cold. From then on the search held mu at 1 or more at every corner
  and at the eight crossings of ``records/crossed.toml``.
- Letting the crossings' gain rise took hbt_fast_rc_slow_cold_hv to mu 0.98
  near 98 GHz and hbt_fast_rc_slow_hot_lv to 1.2 to 1.6 dB of compression
  at -25 dBm, so the search capped the crossings' gain.
- A 242 pH stage-3 emitter coil expanded the LNA's gain by about 1 dB at
  -15 dBm (stage-3 current 6.77 to 7.28 mA) and the model bench could not
  fit its limiter, so xle3 stays at 160 pH, where the LNA compresses.

Result
------

``make cg-sweep`` in the work tree at b5bb6cf (documents changed, circuits
and layout as committed), extracted, RF -40 dBm, LO 1 GHz below at 0 dBm;
``doc/plots/cg_sweep.csv``. Conversion gain in dB:

=========== ====== ====== ====== ====== ====== ======
Corner      78     80     82     84     86     88
=========== ====== ====== ====== ====== ====== ======
tt          15.92  16.23  16.59  17.18  18.17  19.72
slow_cold   14.88  15.35  15.99  16.88  17.94  18.57
slow_hot    13.53  13.85  14.28  14.69  14.61  13.43
fast_cold   16.46  16.85  17.14  17.43  17.85  18.54
fast_hot    16.56  16.78  16.91  17.11  17.52  18.32
=========== ====== ====== ====== ====== ====== ======

The least point is 13.43 dB at slow_hot and 88 GHz, 1.43 dB over the limit,
and the row ``band_gain`` gives the same figures at 78 and 88 GHz in the
clean-clone CI run at b5bb6cf. At 82 GHz slow_hot now gives 14.28 dB
against 12.66 dB with the single tanks. The gain rises towards 88 GHz at
every corner but slow_hot, by up to 3.8 dB at tt, so a system that
integrates over the band sees a gain slope of that size.

The extracted LNA's S21 between 50 ohm ports (lna bench, same CI run)
peaks at 86.5 GHz at slow_hot and at 89 to 97.5 GHz at the other corners,
above the band; its |S22| is -2.1 to -4.7 dB at 78, 82 and 88 GHz:

=========== ============= ============= ============= =============
Corner      S21 78 GHz    S21 82 GHz    S21 88 GHz    S21 peak
            (dB)          (dB)          (dB)
=========== ============= ============= ============= =============
tt          15.64         17.16         20.86         26.1 at 93.0
slow_cold   16.20         18.07         21.81         22.1 at 89.0
slow_hot    15.00         16.87         17.98         18.4 at 86.5
fast_cold   15.79         16.93         18.85         36.5 at 97.5
fast_hot    14.95         16.17         18.55         32.4 at 96.5
=========== ============= ============= ============= =============

Time step
~~~~~~~~~

The rx bench steps at 0.25 ps. Scratch copies of the band_gain runs at
0.05 ps (the same decks, step and maximum step changed) give 14.00 dB at
slow_hot 88 GHz (13.43 dB at 0.25 ps), 13.48 dB at slow_hot 78 GHz (13.53),
16.43 dB at fast_cold 78 GHz (16.46) and 16.56 dB at fast_hot 78 GHz
(16.56). The bench's step costs up to 0.6 dB at 88 GHz and moves the other
points by at most 0.05 dB, so the least of the band stays over 13.4 dB at
either step.
