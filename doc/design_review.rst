Design review
=============

The receiver plan was reviewed before any circuit work by reading the
specification, the locked limits and the plan, with arithmetic on the plan's
numbers and no simulation. Each finding below has the failing case that
showed it, its severity, the fix taken into the circuits and benches, and the
run that now covers it. R11 and R12 came from a second reading
of the plan and were each shown by a short simulation before they were fixed.

Runs named ``CI`` are the benches of ``signoff run signoff/receiver.toml``;
their figures are in the README's results table.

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
       141 ohm emitter resistor (about 40 mV at balance) bypassed by 100 fF.
       Two instances were not enough, because the area draw also scales each
       instance's emitter resistance. The load drop stays at or below 0.35 V.
       No current bleed, because the quad's DC current would then cap the
       signal current and the compression point.
     - ``offset`` bench, row offset_yield, 40 fixed-seed samples at slow_cold:
       40 within 20 mV, 5.5 mV rms, worst -15.4 mV (CI, schematic)
   * - R2
     - Conversion gain budget. Voltage gains were added after a 50 ohm power
       gain and the 3 dB between the 50 ohm source and the 100 ohm IF load
       was dropped, leaving 9 to 11 dB at slow_hot.
     - high
     - Budget written in the row's own terms: LNA S21 21 dB and a receiver
       conversion gain near 17 dB at typical.
     - ``rx`` bench, rows function_tt and conversion_gain. 18.28 dB at tt,
       but 4.74 dB at slow_hot, which stands in the pending list (CI,
       schematic)
   * - R3
     - Input DC path. The pad node, the stage-1 base and the primary shared
       one node, so the 50 ohm source at 0 V held the base near ground and
       stage 1 was off.
     - high
     - cap_cmim DC blocks at the LNA input and output, pad to ground.
     - ``lna`` bench figure ic1_ma, 4.5 to 5.1 mA over the corners, project
       row stage1_current, rows s11 and nf_lna (CI, schematic)
   * - R4
     - An HBT sinking vcas or vblo, held 0.1 to 0.2 V below VCC, sees 1.7 to
       1.86 V at 1.98 V.
     - high
     - vcas and vblo come from rppd dividers with no HBT under them. The bias
       core is in the VCE check.
     - ``rx_full`` bench, row vce_max over all 38 npn13G2 instances of the
       receiver, bias core included. At most 1.44 V, at fast_cold (CI,
       schematic)
   * - R5
     - IF buffer sinks at slow_cold. With the emitters at 0.37 V the sinks had
       0.32 V of VCE and the follower clipped at -25 dBm.
     - medium
     - Buffer AC-coupled from the mixer, bases near VCC - 0.1 V, sinks of
       Nx 4 or more.
     - ``rx_full`` figure vce_min_v at the corner supply, 0.35 V at slow_cold
       and the least device a quad switch (CI). The compression point on the
       model is not built yet and stands in the pending list.
   * - R6
     - Mixer lower pair at slow_cold had 0.40 V of VCE at DC, near saturation
       at the -25 dBm peak.
     - medium
     - vblo about 75 mV below VCC, lower pair Nx of 4 or more.
     - ``rx_full`` figure vce_min_v (CI)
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
     - ``rx_full`` second run at every corner, project row vce_supply on the
       printed supply. 1.17 V at slow_cold, 1.44 V at fast_cold (CI,
       schematic)
   * - R12
     - A 100 uA reference cannot set the stage currents through npn mirrors.
       Into an Nx = 1 reference it gives 0.41 to 0.45 mA in the Nx = 4 stage-1
       device at tt, slow_cold, slow_hot and fast_hot (one-device run), where
       4.5 mA is needed, and an npn-only mirror cannot multiply it up.
     - high
     - iref is 2.1 mA, split by an rsil ratio into a plain Nx = 1 reference at
       the signal devices' density and an Nx = 1 replica of one lower-pair
       emitter with its scaled emitter resistor. Stage currents then follow
       emitter ratios at every temperature.
     - ``lna`` figure ic1_ma with project row stage1_current (4.5 to 5.1 mA),
       ``rx`` figure iref_margin_v with project row iref_headroom (at least
       0.63 V, at slow_cold) (CI, schematic)
