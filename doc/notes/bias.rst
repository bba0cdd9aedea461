Bias and IF buffer design notes
===============================

The bias core turns the bench reference (2.1 mA into iref) into the base
lines of every block, the cascode and LO bias, and the shared supply
decoupling. iref flows through a 50 ohm rsil into a plain Nx = 1 reference at
1.2 mA, which sets vb1 and vbif. The iref node is then 60 mV above that VBE,
and a replica of one lower-pair emitter (Nx = 1 over four of the lower pair's
22 ohm rsil in series) hangs from it as a mirror at 0.85 mA, which sets vbm.
The replica's collector current is drawn through a 65 ohm rppd from the iref
node, and the foot of that rppd is vb23. vcas is an rppd divider from VCC.
vblo is VCC less the drop of a degenerated sink current across an rppd of
the sink's own degeneration value.

======  ==========================================  =============================
Port    Sets                                        Value at tt (schematic)
======  ==========================================  =============================
iref    bench reference, 2.1 mA                     0.95 V, 0.85 V under VCC
vb1     stage 1, plain VBE line                     1.2 mA per emitter
vbif    buffer sinks, plain VBE line                1.2 mA per emitter
vb23    stages 2 and 3, PTAT line                   1.25 mA per emitter
vbm     mixer lower pair, replica line              0.85 mA per emitter
vcas    every cascode base                          VCC - 0.16 V
vblo    quad bases, tracks VBE                      VCC - 0.19 V
======  ==========================================  =============================

Every line leaves the core through a 1 um rsil link and is decoupled inside
the block that it feeds.

Stage 2 and 3 line
------------------

vb23 is the plain reference VBE, plus the 60 mV that the reference current
drops across the rsil split resistor, less the 58 mV that the replica
current and the stage base currents drop across the rppd. The two drops
cancel at 27 C, so stages 2 and 3 run at the reference density there. rsil
has a tempco of +3100 ppm/K, close to the 1/T of a PTAT voltage, while the
rppd of the damping resistors' length has about -170 ppm/K. vb23 therefore
rises against VBE by about 0.2 mV/K, and the stage current rises with
temperature. A higher rppd sheet resistance drops more across the rppd, so
the current falls with it, in step with the damping resistors. The kit's
res corners move rsil (+/-14 %) further than the rppd body (+/-10 %), so
across the wcs and bcs corners the current still rises with the corner, by
6 %, which gives the slow corners a little more gain.

The figures below are from a scratch bias-only testbench, the core with
stage loads as in the LNA (82 ohm rppd base feeds, collectors held at 1 V,
an Nx = 8 stage-3 device), with an ideal supply at the corner voltage
(schematic).
y21 is the stage-3 transadmittance at 82 GHz with its base driven directly,
times a 2 um by 0.61 um rppd (114 ohm at tt) taken at the corner, which is
the stage gain that the bias is meant to hold.

===========  =========  =========  ============  ==========  =========
Corner       stage 1    stage 3    lower pair    D = VCC -   y21 times
             Nx = 4     Nx = 8     per side      vblo        rppd
===========  =========  =========  ============  ==========  =========
tt           4.85 mA    10.01 mA   3.48 mA       191 mV      23.6 dB
slow_cold    4.71 mA    8.57 mA    3.50 mA       77 mV       23.0 dB
slow_hot     4.48 mA    10.69 mA   3.29 mA       142 mV      22.5 dB
fast_cold    5.07 mA    8.42 mA    3.57 mA       251 mV      24.4 dB
fast_hot     5.02 mA    11.85 mA   3.47 mA       321 mV      24.1 dB
===========  =========  =========  ============  ==========  =========

With the same testbench, typical devices and resistors, y21 times rppd moves
by -0.36 dB from -20 C to 85 C, against -1.44 dB with vb23 tied to the plain
reference. Over the five corners it spans 1.9 dB, against 3.3 dB. The spread
left is the HBT process.

LO bias
-------

A divider puts 0.58 VCC on the base of an Nx = 1 sink with a 328 ohm rppd
emitter resistor, and a second 328 ohm rppd from VCC to vblo carries the
sink current. D = VCC - vblo is then 0.58 VCC - VBE. The lower pair's VCE
at DC is VCC - D - VBE less the two emitter drops, which is 0.42 VCC less a
fixed 0.12 V, and the quad's VCE at DC is 0.58 VCC less the load drop.
Neither depends on VBE. D is 77 mV at slow_cold and grows to 321 mV at
fast_hot. The sink's collector sits under another 656 ohm, so it sees VCC
less four drops, 1.05 V at most at 1.98 V (slow_cold devices), and 1.33 V
at 1.62 V and -20 C.

Supply
------

The shared bulk capacitor is four 70 um cmim units (7.4 pF each), each with
its own 16 ohm rppd to gnd, so the four in parallel give 4 ohm, close to
sqrt(L/C) of the 0.5 nH bond wire with 30 pF. In an AC run of the bond wire,
5 pF of undamped local decoupling and the bulk capacitor, the supply
impedance peaks at 6.6 ohm near 1.4 GHz. Without the rppd it peaks at
56 ohm at 1.2 GHz, next to the IF. The IF buffer has its own 2.4 pF across
its supply.

Receiver runs
-------------

Schematic of every core, with the final bias core and with the LNA and mixer
as they stood at the time of the runs:

==================================================================  ====================================================
Run                                                                 Result
==================================================================  ====================================================
``signoff sim signoff/receiver.toml lna --corner tt``               ic1_ma 4.68, s21_db 18.1, mu_min 1.013
``signoff sim signoff/receiver.toml lna --corner slow_cold``        ic1_ma 4.44, s21_db 17.1, mu_min 1.015
``signoff sim signoff/receiver.toml lna --corner slow_hot``         ic1_ma 4.41, s21_db 13.6, mu_min 1.018
``signoff sim signoff/receiver.toml lna --corner fast_cold``        ic1_ma 4.92, s21_db 20.7, mu_min 1.010
``signoff sim signoff/receiver.toml lna --corner fast_hot``         ic1_ma 5.03, s21_db 18.7, mu_min 1.012
``signoff sim signoff/receiver.toml rx --corner tt``                cg_db 19.5, power_mw 74.4, iref_margin_v 0.845
``signoff sim signoff/receiver.toml rx_full --corner slow_cold``    vce_max_v 1.11, vce_min_v 0.334 (quad)
``signoff sim signoff/receiver.toml rx_full --corner tt``           vce_max_v 1.12, vce_min_v 0.339 (quad)
``signoff sim signoff/receiver.toml rx_full --corner fast_cold``    vce_max_v 1.17, vce_min_v 0.396 (quad)
``signoff sim signoff/receiver.toml rx_full --corner fast_hot``     vce_max_v 1.19, vce_min_v 0.362 (quad)
==================================================================  ====================================================

The stage-1 current stays within 4.4 to 5.1 mA. The quad's least VCE at
-25 dBm is 0.33 to 0.40 V at all four corners, where the first cut had
0.065 V at fast_cold. The bias core's own sink is never the highest VCE.

IF buffer
---------

The buffer is unchanged in its sizes. Its coupling capacitors now have their
bottom plate on the mixer side, and it has a 2.4 pF local decoupling
capacitor. The cores are drawn with every device in one row, the capacitors
in a second row, and each net on its own Metal3 track between them.

=====================================================================  ==============================================
Run                                                                    Result
=====================================================================  ==============================================
``signoff run signoff/ifbuf_core.toml --only drc,lvs,pex,spec``        DRC clean, LVS match (16 devices), 34154 um2
conversion gain, extracted buffer, tt                                  19.4 dB
slow_cold / slow_hot                                                   16.7 / 12.3 dB
fast_cold / fast_hot                                                   22.7 / 20.3 dB
``signoff run signoff/bias_core.toml --only drc,lvs,pex,spec``         DRC clean, LVS match (33 devices), 68143 um2
power, extracted bias core, tt                                         74.4 mW
=====================================================================  ==============================================

Both rows hold, with the other cores as schematics as they stood at the time.
The buffer costs 0.13 dB at tt against its schematic (19.54 dB from
``signoff sim signoff/receiver.toml rx --corner tt``, 19.40 dB from
``signoff sim signoff/ifbuf_core.toml rx --corner tt``).

Failures met on the way
-----------------------

These are the failures we met on the way, each with its cause and fix.

Stage current from a fixed drop under the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first vb23 took the replica current through a 23 ohm rppd below the
  plain reference, so vb23 sat 20 mV under it. The stage-3 current fell by
  30 % (6.85 mA at tt in Nx = 8) and hardly moved with temperature (6.58 mA
  at slow_cold, 6.65 mA at slow_hot).
- Cause: the npn13G2 emitter resistance is 28.5 ohm for one emitter, more
  than VT/I at 1 mA, so a VBE shift moves the current only about half as
  much as the exponential predicts. A current-mode PTAT source is out of
  reach too, because without pnp devices it needs a node two VBE up, 1.9 V
  at slow_cold against a 1.62 V supply.
- Fix: the PTAT part is the rsil drop under iref, whose tempco does the work,
  and the rppd drop only cancels it at 27 C.

Base currents taken from the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Every line comes from one reference, so the base currents of all mirrored
  devices (about 38 mA over beta) come out of iref, and every mirror loses
  3 to 5 % from -20 C to 85 C as beta falls.
- Left in place. The rsil drop of the stage 2 and 3 line more than covers
  it, and stage 1 stays inside its 4 to 6 mA row.

vblo as a fixed fraction of VCC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first cut's divider kept vblo 75 to 93 mV under VCC at every corner,
  so the quad's VCE fell with VBE (R15).
- Fix: the sink under vblo described above. It is degenerated by the same
  328 ohm that sets D, and its collector hangs under another 656 ohm, so its
  own VCE stays far under the limit.

Metal4 drops that did not land
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first bias layout lost the four damping resistors' gnd ends (LVS) and
  failed M4.b and M4.d, because a Metal4 drop going down started 0.15 um
  below its via pad instead of overlapping it.
- Fix: the drop overlaps the pad on the side away from its track.

Buffer gain lost to the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The first buffer layout, with the coupling capacitors' bottom plates on
  the follower bases and the bp and bn tracks side by side, lost 0.18 dB of
  conversion gain at tt against its schematic. Cutting the extracted netlist
  down showed 0.10 dB from the base capacitance to gnd and 0.07 dB from the
  couplings between the base and input nets.
- Fix: the bottom plates moved to the mixer side and bb runs between the base
  tracks. The loss is now 0.13 dB.
