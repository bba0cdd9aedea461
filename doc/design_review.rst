Design review
=============

The receiver plan was reviewed before any circuit work by reading the
specification, the locked limits and the plan, with arithmetic on the plan's
numbers and no simulation. Each finding below has the failing case that
showed it, its severity, the fix taken into the circuits and benches, and the
run that now covers it. R11 and R12 came from a second reading
of the plan and were each shown by a short simulation before they were fixed.

Runs named ``CI`` are the benches of ``signoff run signoff/receiver.toml``
with every core drawn and extracted, unless a row names another
configuration. Their figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Mixer offset at slow_cold with the LO at DC. Each HBT instance has its
       own area factor of 10 % sigma whatever its Nx, so a quad of single
       undegenerated devices splits its current by area and gives about 30 mV
       rms across the loads, and about half of 40 samples miss 20 mV.
     - high
     - Each quad device is six separate Nx = 1 instances, each with its own
       112 ohm rppd emitter resistor (31 mV at balance). Two instances were
       not enough, because the area draw also scales each instance's emitter
       resistance. The load drop stays at or below 0.35 V. No current bleed,
       because the quad's DC current would then cap the signal current and
       the compression point.
     - ``offset`` bench, row offset_yield, 40 fixed-seed samples at slow_cold:
       40 within 20 mV, 7.1 mV rms, worst 15.2 mV (CI, extracted)
   * - R2
     - Conversion gain budget. Voltage gains were added after a 50 ohm power
       gain and the 3 dB between the 50 ohm source and the 100 ohm IF load
       was dropped, leaving 9 to 11 dB at slow_hot.
     - high
     - Budget written in the row's own terms: LNA S21 21 dB and a receiver
       conversion gain near 17 dB at typical.
     - ``rx`` bench, rows function_tt and conversion_gain. 18.88 dB at tt
       and 13.51 dB at slow_hot, the least (CI, extracted)
   * - R3
     - Input DC path. The pad node, the stage-1 base and the primary shared
       one node, so the 50 ohm source at 0 V held the base near ground and
       stage 1 was off.
     - high
     - cap_cmim DC blocks at the LNA input and output, pad to ground.
     - ``lna`` bench figure ic1_ma, 4.41 to 5.03 mA over the corners,
       project row stage1_current, rows s11 and nf_lna (CI, extracted)
   * - R4
     - An HBT sinking vcas or vblo, held 0.1 to 0.2 V below VCC, sees 1.7 to
       1.86 V at 1.98 V.
     - high
     - vcas comes from an rppd divider with no HBT under it. vblo is VCC less
       an rppd drop (R15), and the sink that draws it sits under a second
       rppd, so it sees at most 1.05 V at 1.98 V. The bias core is in the VCE
       check.
     - ``rx_full`` bench, row vce_max over the 41 conducting npn13G2
       instances of the receiver, bias core included. At most 1.21 V, at
       fast_cold (CI, extracted)
   * - R5
     - IF buffer sinks at slow_cold. With the emitters at 0.37 V the sinks had
       0.32 V of VCE and the follower clipped at -25 dBm.
     - medium
     - Buffer AC-coupled from the mixer, bases near VCC - 0.1 V, sinks of
       Nx 4 or more.
     - ``rx_full`` figure vce_min_v at the corner supply, 0.33 V at slow_cold
       and the least device a quad switch (CI, extracted). Project row
       compression. The compression point on the model is not built yet and
       stands in the pending list.
   * - R6
     - Mixer lower pair at slow_cold had 0.40 V of VCE at DC, near saturation
       at the -25 dBm peak.
     - medium
     - vblo 77 mV below VCC at slow_cold, lower pair Nx of 4 per side.
     - ``rx_full`` figure vce_min_v, whose least device is a quad switch at
       every corner (CI, extracted)
   * - R7
     - A DC level on the LO port cannot cross the LO balun, so ``.noise`` saw
       the balanced quad, whose conversion gain is zero.
     - medium
     - The quad bases are ports of mixer_core. ``rx_nf`` holds them at
       vblo +/- 0.25 V and takes the conversion gain from its own short
       transient.
     - ``rx_nf`` bench, stretch row nf_dsb (CI)
   * - R8
     - Stacks referenced to VBE peak with slow devices at -20 C, a case that
       the two 1.98 V corners do not hold.
     - medium
     - vce_max runs at every corner. R11 completes this fix.
     - ``rx_full`` at every corner (CI)
   * - R9
     - The stage-1 conductance formula left out the (1 + n) factor and rb.
     - medium
     - Full expression used for the hand design. The hand figures stand
       beside the refined ones in the stage-1 note.
     - ``lna`` bench, row s11 (CI)
   * - R10
     - CPU time of the model bench broke the 3 minute rule for a deck.
     - medium
     - Plain decks stay under 3 minutes at one corner. The model bench, one
       command by design, is not built yet.
     - CPU time per bench in the README
   * - R11
     - The VCE row never ran its own worst case. The 1.98 V corners use fast
       devices, and slow devices were run only at 1.62 V, so a slow chip at
       1.98 V and -20 C was never simulated although the limit is stated at
       1.98 V.
     - high
     - ``rx_full`` holds the supply at 1.98 V at every corner and keeps the
       corner's process and temperature. The locked row is unchanged.
     - ``rx_full`` run at 1.98 V at every corner, project row vce_supply on
       the printed supply. 1.20 V at slow_cold, 1.21 V at fast_cold (CI,
       extracted)
   * - R12
     - A 100 uA reference cannot set the stage currents through npn mirrors.
       Into an Nx = 1 reference it gives 0.41 to 0.45 mA in the Nx = 4 stage-1
       device at tt, slow_cold, slow_hot and fast_hot (one-device run), where
       4.5 mA is needed, and an npn-only mirror cannot multiply it up.
     - high
     - iref is 2.1 mA. It flows through a 50 ohm rsil into a plain Nx = 1
       reference at the signal devices' density, and an Nx = 1 replica of
       one lower-pair emitter, with its scaled emitter resistor, mirrors from
       the iref node. Stage currents then follow emitter ratios at every
       temperature.
     - ``lna`` figure ic1_ma with project row stage1_current (4.41 to
       5.03 mA), ``rx`` figure iref_margin_v with project row iref_headroom
       (at least 0.62 V, at slow_cold) (CI, extracted)
   * - R13
     - Gain over corners. The first cut gave 18.3 dB of conversion gain at
       tt, 4.7 dB at slow_hot and 29.5 dB at fast_cold. LNA S21 at slow_hot
       was 9 to 12 dB below tt from 75 to 120 GHz alike, so the loss was
       device gain and not tank detuning. Small capacitive taps into the next
       base divided by a capacitance that follows fT.
     - high
     - Each interstage is two tanks coupled by a small series MIM, so its
       own coil resonates the next base's capacitance instead of a divider
       taking it; the collector tanks are damped by rppd.
       Stage 2 has shunt feedback that loads stage 1 harder at the fast
       corners. The stage-2 and stage-3 bias follows absolute temperature and
       the rppd sheet resistance. The mixer's load and degeneration are both
       rsil, and its RF termination is rsil, so the drive falls at the fast
       corners.
     - ``rx`` at every corner, rows conversion_gain and function_tt: 14.28 dB
       at slow_hot to 17.14 dB at fast_cold, 2.9 dB of spread (CI,
       extracted). The schematic misses at slow_hot (10.22 dB), because the
       LNA is tuned to its drawn wiring
   * - R14
     - The mixer chain had no corner budget of its own. Balun, mixer and
       buffer from 50 ohm moved -3.3 and +2.4 dB against tt in the first cut.
     - high
     - Block runs at every corner found the slow_hot loss in the lower pair
       (rsil degeneration against an rppd load, 2.2 dB), the quad (0.7 dB)
       and the buffer (0.3 dB). Load and degeneration are now one material.
     - ``rx_nf`` figure cg_mix_db at every corner: -3.09 dB at slow_hot,
       -1.54 dB at tt, -0.95 dB at fast_cold (CI, extracted). The drawn core
       costs about 2 dB against its schematic, mostly at the lower-pair
       collectors
   * - R15
     - With vblo a fixed fraction of VCC, the quad's least VCE fell with VBE,
       to 0.065 V at fast_cold in the first cut.
     - high
     - vblo is VCC less the drop of a degenerated sink current, so
       VCC - vblo = 0.58 VCC - VBE and the quad and lower-pair headroom
       depend on VCC alone. The sink sits under a further rppd, so it sees at
       most 1.05 V at 1.98 V, which keeps the intent of R4.
     - ``rx_full`` figure quad_vce_min_v at every corner: at least 0.256 V, at
       slow_hot, and 0.455 V at fast_cold (CI, extracted); project row
       compression
   * - R16
     - A resistively matched stage 3 could not deliver the LNA output at
       -25 dBm with fast_cold gain, so either the VCE row or the input
       compression would fail.
     - high
     - The LNA's fast_cold gain fell from 31 to 20.4 dB. Stage 3 has no
       resistive output match. A one-device transient puts the LNA output
       P1dB near -1 dBm at fast_cold, 4 dB above its output at -25 dBm.
     - Project row compression, at most 0.94 dB, at fast_cold (CI,
       extracted); vce_max at most 1.21 V. The model's p1db row is not built
   * - R17
     - Stability was shown only with an ideal supply. With the 0.5 nH bond
       wire in every bench and no decoupling in the cores, the lna bench gave
       a least mu of 0.024 at tt.
     - medium
     - Every LNA load coil returns to its own node, decoupled by 1 pF and fed
       through 3.5 ohm. The mixer and buffer cores decouple their own supply,
       and the bias core holds a 30 pF bulk capacitor in four units, each
       damped by a 16 ohm rppd. A 4 ps pulse into rfin checks that the
       receiver rings down.
     - Row mu_lna: at least 1.0091, at 1 GHz, at fast_cold (CI, extracted).
       Project row settling: at most -83.0 dB, at fast_hot (CI, extracted)
   * - R18
     - At two instances per quad device the offset formula gives 8.8 mV rms
       against an 8 mV budget.
     - medium
     - Six instances per quad device with their own emitter resistors, kept
       in the drawn common-centroid quad.
     - Row offset_yield, 40 of 40 within 20 mV, 7.1 mV rms (CI, extracted);
       the mixer core's project row offset_sigma holds the 8 mV budget

Cases found while drawing the cores
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - A core's own configuration simulated the other three cores from their
       schematics. The LNA's coils are tuned to its drawn wiring, which adds
       12 to 21 fF to each RF node, so on its schematic the LNA gave 6.5 dB
       less S21 at slow_hot and the IF buffer core's conversion_gain row read
       10.04 dB at slow_hot.
     - high
     - Every bench includes the four cores as drawn, extracted by
       ``make extract``. A configuration replaces each core that it lists
       with its own extraction, so every configuration simulates every core
       as drawn.
     - ``signoff run signoff/ifbuf_core.toml``, row conversion_gain, 13.51 dB
       at slow_hot (CI, extracted)
   * - R20
     - The mixer's extracted netlist keeps each drawn quad dummy as one npn
       with collector, base and emitter on gnd, and the VCE check read 0 V
       from it.
     - low
     - ``rx_full`` leaves out every HBT whose collector and emitter share a
       net, which a dummy always does.
     - ``rx_full`` figure vce_min_v; a test with a shorted dummy

Cases found at the crossed corners
----------------------------------

The locked corners move the HBTs, the resistors and MIM, the supply and the
temperature together. The receiver's shorter benches were run once, outside
CI, at eight crossings of those ranges (``make crossed``), and the
conversion gain was swept over the band (``make cg-sweep``). Both runs used
the extracted cores. Figures per crossing are in ``doc/notes/crossed.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - Fast HBTs with slow (high) resistors, the pairing that no locked corner
       holds, give 21.8 to 22.6 dB of conversion gain, and the mixer's lower
       pair then runs out of signal current at -25 dBm. Gain at -25 dBm falls
       1.69 dB (1.62 V, 85 C) and 1.24 dB (1.98 V, -20 C) below that at
       -40 dBm, and 1.01 dB at fast HBTs and passives with 1.62 V and -20 C.
     - medium
     - None. More linear range in the lower pair costs gain at every
       corner in the same ratio, because the load drop is held by the quad's
       headroom, and the least-gain crossing keeps only 0.02 dB over 12 dB.
       Three attempts (a lower balun termination, a larger stage-3 emitter
       coil, more lower-pair degeneration) each took that crossing under
       12 dB, the best to 0.95 dB of compression with 10.93 dB of gain. The
       cure is a flatter gain over the passives or a bleed current into the
       mixer outputs, both changes of the architecture. The redrawn cores
       meet it: at most 0.91 dB (``make crossed`` at b5bb6cf).
     - ``make crossed``, figure rx_full.compression_db
   * - R22
     - At slow_hot the gain fell to 7.40 dB at 88 GHz: single interstage
       tanks peaked near 83 GHz.
     - high
     - Interstages are tank pairs coupled by 55 fF MIMs; coils retuned;
       project row band_gain.
     - band_gain: least 13.43 dB, slow_hot 88 GHz (CI, extracted)

Cases found in the wiring of the drawn cores
--------------------------------------------

The drawn cores were read against the process specification's current limits
and sheet resistances ("SG13G2 Process Specification", section 2.15), with
copies of the ``lna`` bench that carried route resistance, route inductance
and coil DC resistance. R23 to R26 and R28 are findings of that reading. R35
to R37 were met while the cores were redrawn and the receiver retuned, and
``doc/notes/receiver.rst`` gives each with its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - The stage-1 emitter reached its pin through 14.7 ohm and 21.6 pH
       (``lumen.routes`` on the first drawn LNA), against a 2.5 pH
       secondary, and no bench saw it. With every route in the lna bench on
       the schematic, stage 1 ran at 2.35 mA, S21 fell to 0.9 dB and the NF
       rose to 10.8 dB at tt.
     - high
     - The LNA core was redrawn with every emitter under its pin on a via
       array (e1 0.76 ohm and 3.9 pH). Every pin's route R and L, from the
       GDS at build time, sits between the core and its level above in every
       bench.
     - rows s11, nf_lna and stage1_current with the routes (CI, extracted);
       ``tests/test_routes.py``
   * - R24
     - The LNA supply entered on one TopVia1 and a 0.61 um Metal4 track. The
       wiring bench on the first drawn cores gave a worst ratio of 24.8 (LNA),
       11.2 (mixer), 14.6 (IF buffer) and 4.5 (bias) at tt, and 681 mV from
       the LNA's vcc pin to stage 3.
     - high
     - All four cores redrawn on TopMetal1 and TopMetal2 supply and ground
       straps, with currents picked up along the device strips and via arrays
       sized by current.
     - ``wiring`` bench, rows wiring_current and wiring_ir at every corner
       (CI); the layout fault supply_strap fails wiring_current
   * - R25
     - The coil model's series resistance, omega L/Q at 80 GHz, also acted
       at DC, and stage 3's current was set by the 4.7 ohm of its emitter
       coil. A drawn winding has about 0.4 ohm there.
     - high
     - Windings with a TopMetal2 DC resistance and an R-L loss element with a
       40 GHz corner, Q still 15 at 80 GHz. Stage 3 gets a 4.2 ohm rsil under
       its emitter inside the core.
     - ``tests/test_passives.py``; project row stage3_current (CI)
   * - R26
     - One current per net cannot judge the LNA supply, which carries 21 mA
       at its pin and 5 to 8 mA in its branches.
     - medium
     - The wiring bench meshes each DC net from the GDS, feeds every device
       terminal's simulated current in at its pin shape and takes density,
       via-cut current and drop from the solution.
     - ``tests/test_wiring.py`` (straight bar, L bend, via array, unequal
       injections in both orders, an unattributed shape)
   * - R28
     - The model bench killed any ngspice run after 600 s of wall-clock time,
       and a loaded machine failed three rows through it.
     - medium
     - No wall-clock limit in the bench. Its time is bounded by the
       configuration's ``minutes``. Its block runs are one deck per RF level,
       four at a time, so that no transient takes the time steps of another
       level, and rx_nf is split the same way.
     - ``lumen/model_bench.py``, ``lumen/spice.py``; clean-clone CI at
       a9cc9a0, model bench 183 to 243 s of ngspice CPU a corner and every
       model row met at every corner
   * - R33
     - The stage-1 pair (Lp 50 pH, Ls 2.5 pH, k 0.6) cannot be drawn. A
       TopMetal1 secondary with n near 0.1 has 18 to 21 pH of its own at k
       near 0.2, which adds about omega_T Ls to the input.
     - high
     - A filament sum of the drawn layers (``lumen/filament.py``, with
       known-answer tests) searched one-turn pairs (``make xfmr-search``),
       stage 1 was derived again with the emitter inductance counted, and
       the first pair found, Lp 66.7 pH, Ls 18.2 pH, k 0.189, replaced the
       lumped values. Drawing it and its field solve are still to come.
     - rows s11 and nf_lna at every corner (CI); ``doc/lna_stage1.rst``,
       section on the realisable transformer
   * - R35
     - The kit's resistor cells carry each head's current through one contact
       bar, w - 0.14 um long, at 0.3 mA a contact. The LNA supply feeds (w =
       2 um) carried 7.3 to 7.9 mA through 6 contacts, the mixer loads were at
       1.46 times the limit and the vblo sink resistors at 1.16 at fast_hot.
     - high
     - Those resistors were widened at the same resistance (8 and 12 um in
       the LNA, 5.2 and 2.8 um in the mixer, 2 um in the bias core). The
       wiring bench judges every resistor head and every rppd and rhigh body.
     - row wiring_current at every corner (CI)
   * - R36
     - The redrawn mixer's rfp and rfn routes (1.5 ohm, 7 pH) and lop and lon
       routes (2.6 ohm, 23 pH) moved the RF match below 74 GHz and took 3.8 dB
       off the mixer chain at slow_hot. The conversion gain there fell to
       8.6 dB.
     - high
     - RF and LO pins at the centre of their trees (0.34 ohm and 2.4 pH, 0.32
       ohm and 6.7 pH), RF tuning MIM from 41 to 22 fF, RF termination
       doubled, LO termination 185 ohm, baluns of 78 and 50 pH. The band
       work of R22 then set the RF tuning MIM to 9 fF and the RF balun to
       160 pH.
     - row conversion_gain at slow_hot (CI, extracted)
   * - R37
     - The 40-sample offset spread moved from 6.95 to 8.07 mV rms on the
       schematic when one rsil was added to the LNA, because the mismatch
       draws follow the order of the instances. The 8 mV budget lay inside
       the sampling spread.
     - medium
     - Quad emitter resistors from 112 to 133 ohm (37 mV at balance).
     - rows offset_sigma (mixer core) and offset_yield (CI, extracted)
   * - R38
     - Every bench joins all grounds in one ideal node. With the LNA's
       grounds behind 0.1 ohm and 2 pH, mu falls to 0.14 at 97 GHz
       (fast_cold).
     - high
     - Stated in the datasheet's operating conditions; no fix yet.
     - scratch lna bench copies
