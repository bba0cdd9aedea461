.. Written by doc/characteristics.py from build/schematic (schematic) and build/signoff/receiver (extracted and model); edit the script, not this file.

.. list-table:: Electrical characteristics. Each corner gives schematic / extracted / model.
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - ``function_tt``
     - at least 12
     - dB
     - 12.74 / 16.59 / 16.36
     -
     -
     -
     -
   * - ``conversion_gain``
     - at least 12
     - dB
     - 12.74 / 16.59 / 16.36
     - 12.03 / 15.99 / 15.71
     - **10.22** / 14.28 / 14.28
     - 13.61 / 17.14 / 16.95
     - 12.66 / 16.91 / 16.79
   * - ``s11``
     - at most -10
     - dB
     - -13.74 / -18.48 / —
     - -15.18 / -15.97 / —
     - -16.96 / -15.69 / —
     - -11.17 / -18.39 / —
     - -12.70 / -20.89 / —
   * - ``nf_lna``
     - at most 8
     - dB
     - 5.43 / 4.90 / —
     - 5.68 / 5.11 / —
     - 7.66 / 7.01 / —
     - 3.88 / 3.48 / —
     - 5.30 / 4.83 / —
   * - ``mu_lna``
     - at least 1
     -
     - 1.014 / 1.014 / —
     - 1.016 / 1.017 / —
     - 1.020 / 1.020 / —
     - 1.010 / 1.010 / —
     - 1.011 / 1.012 / —
   * - ``offset_yield``
     - at least 0.95
     -
     -
     - 1.000 / 1.000 / —
     -
     -
     -
   * - ``power``
     - at most 100
     - mW
     - 73.73 / 73.75 / —
     -
     -
     -
     -
   * - ``vce_max``
     - at most 1.5
     - V
     - 1.074 / 1.183 / —
     - 1.108 / 1.247 / —
     - 1.058 / 1.136 / —
     - 1.100 / 1.222 / —
     - 1.140 / 1.192 / —
   * - ``p1db``
     - at least -25
     - dBm
     - — / — / -21.40
     - — / — / -22.16
     - — / — / -21.95
     - — / — / -22.45
     - — / — / -20.74
   * - ``model_cg``
     - at most 1
     - dB
     - — / — / 0.24
     - — / — / 0.28
     - — / — / 0.00
     - — / — / 0.18
     - — / — / 0.12
   * - ``band_gain`` at f_rf=78g
     - at least 12
     - dB
     - **10.49** / 15.92 / —
     - **9.98** / 14.88 / —
     - **8.16** / 13.53 / —
     - **11.55** / 16.46 / —
     - **10.33** / 16.56 / —
   * - ``band_gain`` at f_rf=88g
     - at least 12
     - dB
     - 15.31 / 19.72 / —
     - 14.13 / 18.57 / —
     - 12.15 / 13.43 / —
     - 16.16 / 18.54 / —
     - 15.62 / 18.32 / —
   * - ``stage1_current``
     - 4 to 6
     - mA
     - 4.43 / 4.43 / —
     - 4.23 / 4.23 / —
     - 4.23 / 4.23 / —
     - 4.58 / 4.58 / —
     - 4.73 / 4.73 / —
   * - ``stage3_current``
     - 5 to 9
     - mA
     - 6.89 / 6.89 / —
     - 6.32 / 6.32 / —
     - 7.46 / 7.46 / —
     - 5.92 / 5.92 / —
     - 7.60 / 7.60 / —
   * - ``iref_headroom``
     - at least 0.3
     - V
     - 0.845 / 0.845 / —
     - 0.618 / 0.618 / —
     - 0.678 / 0.677 / —
     - 1.019 / 1.019 / —
     - 1.082 / 1.082 / —
   * - ``vce_supply``
     - at least 1.979
     - V
     - 1.980 / 1.980 / —
     - 1.980 / 1.980 / —
     - 1.980 / 1.980 / —
     - 1.980 / 1.980 / —
     - 1.980 / 1.980 / —
   * - ``compression``
     - at most 1
     - dB
     - 0.20 / 0.43 / 0.37
     - 0.20 / 0.50 / 0.43
     - 0.11 / 0.42 / 0.40
     - 0.33 / 0.57 / 0.55
     - 0.18 / 0.37 / 0.32
   * - ``settling``
     - at most -40
     - dB
     - -83.08 / -81.94 / —
     - -84.22 / -83.83 / —
     - -82.73 / -82.58 / —
     - -84.24 / -79.98 / —
     - -81.52 / -77.53 / —
   * - ``model_gain``
     - at least 12
     - dB
     - — / — / 16.36
     - — / — / 15.71
     - — / — / 14.28
     - — / — / 16.95
     - — / — / 16.79
   * - ``wiring_current``
     - at most 1
     -
     - not run / 0.756 / —
     - not run / 0.750 / —
     - not run / 0.713 / —
     - not run / 0.898 / —
     - not run / 0.884 / —
   * - ``wiring_ir``
     - at most 20
     - mV
     - not run / 7.46 / —
     - not run / 7.27 / —
     - not run / 7.64 / —
     - not run / 7.60 / —
     - not run / 8.25 / —
   * - ``s11_wide`` (stretch)
     - at most -10
     - dB
     - -12.21 / -13.91 / —
     - -13.38 / -13.96 / —
     - -14.85 / -14.28 / —
     - -10.09 / -15.65 / —
     - -11.35 / -16.95 / —
   * - ``nf_dsb`` (stretch)
     - at most 10
     - dB
     - 6.06 / 5.21 / —
     - 6.38 / 5.42 / —
     - 8.81 / 7.48 / —
     - 4.31 / 3.77 / —
     - 5.94 / 5.18 / —

A figure in bold misses its limit. A dash marks a figure that the source does not compute, "not run" a figure missing from its run, and an empty cell a corner at which the row is not judged.

.. list-table:: Source runs
   :header-rows: 1

   * - Figures
     - Command
     - Commit
     - Folder
   * - schematic
     - ``signoff sim signoff/receiver.toml kick lna offset rx rx_full rx_nf --schematic``
     - b5bb6cf
     - ``build/schematic``
   * - extracted
     - ``signoff run signoff/receiver.toml`` (signoff 1.6c)
     - b5bb6cf
     - ``build/signoff/receiver``
   * - model
     - model bench of the extracted run
     - b5bb6cf
     - ``build/signoff/receiver/spec/model``

Conditions of each row:

``function_tt``
   Conversion gain of the whole receiver, coherent transient FFT, transistors. Judged at tt alone (the whole receiver converting RF 82 GHz to IF 1 GHz on transistors, at typical alone).

``conversion_gain``
   IF power into 100 ohm over available RF power, RF 82 GHz, LO 81 GHz at 0 dBm, extracted transistors.

``s11``
   Worst S11 from 78 to 88 GHz, 20 fF pad behind 50 ohm, extracted transistors.

``nf_lna``
   LNA noise figure at 82 GHz from .noise, referred to 290 K, extracted transistors.

``mu_lna``
   Least mu stability factor from 1 to 200 GHz, extracted transistors.

``offset_yield``
   Share of 40 mismatch samples whose untrimmed mixer differential DC offset, LO at DC bias, is within 20 mV. Judged at slow_cold alone (the specification sets the offset at 1.62 V and -20 C).

``power``
   Supply power of the receiver in operation, from a transient. Judged at tt alone (the specification sets power at 1.8 V, 27 C, typical).

``vce_max``
   Largest collector-emitter voltage of any HBT, RF -25 dBm at 82 GHz and LO 0 dBm, extracted transistors; held at every corner because VBE-referenced stacks peak with wcs devices at -20 C.

``p1db``
   Input 1 dB compression point at 82 GHz, on the model.

``model_cg``
   Conversion gain of the model against the extracted transistors at the same corner, magnitude of the difference.

``band_gain``
   Conversion gain at both band edges, RF 78 and 88 GHz with the LO 1 GHz below at 0 dBm, extracted transistors; the 82 GHz rows hold the centre.

``stage1_current``
   Stage-1 collector current from the reference mirror, 4.7 mA at tt by design; an npn mirror fed from too small a reference gives a tenth of it.

``stage3_current``
   Stage-3 collector current, 5.9 to 7.6 mA over the corners, set by the vb23 line and the rsil under its emitter; left to its emitter coil's DC resistance it would run near 13 mA.

``iref_headroom``
   VCC less the iref node, room for a real reference source under the supply.

``vce_supply``
   Supply of the VCE bench, held at 1.98 V at every corner so that slow devices at -20 C meet the limit's own supply.

``compression``
   Conversion gain at -40 dBm less that at -25 dBm, RF 82 GHz, both at the corner supply; stands for the model's input P1dB row on transistors.

``settling``
   Ring-down after a 4 ps pulse into rfin: peak-to-peak over the last 1.5 ns of 3.9 ns against the whole, worst of the LNA output, the IF output and VCC; a mode that does not decay stays near 0 dB.

``model_gain``
   Conversion gain of the fitted model at RF 82 GHz, -40 dBm, LO 81 GHz at 0 dBm; the model's own figure, so a circuit fault is seen to move it.

``wiring_current``
   Worst DC current over its limit in any rectangle of metal or via array of the four drawn cores, from a resistive mesh of their GDS fed with every device terminal's current at the corner; the process specification's densities for 11 years at 105 C.

``wiring_ir``
   Worst DC drop from a core pin to a device terminal in the same mesh, with typical sheet resistance at every corner.

``s11_wide``
   Worst S11 from 75 to 92 GHz.

``nf_dsb``
   Receiver DSB noise figure, a Friis estimate built on .noise.
