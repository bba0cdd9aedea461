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
     - 13.24 / 18.88 / 18.83
     -
     -
     -
     -
   * - ``conversion_gain``
     - at least 12
     - dB
     - 13.24 / 18.88 / 18.83
     - 12.28 / 16.42 / 16.42
     - **10.19** / 13.51 / 13.79
     - 14.22 / 19.88 / 19.80
     - 13.03 / 19.76 / 19.70
   * - ``s11``
     - at most -10
     - dB
     - -10.86 / -12.35 / —
     - -11.29 / -12.26 / —
     - -11.49 / -11.95 / —
     - **-9.98** / -12.95 / —
     - -10.49 / -12.56 / —
   * - ``nf_lna``
     - at most 8
     - dB
     - 5.99 / 4.87 / —
     - 6.31 / 5.12 / —
     - **8.34** / 7.05 / —
     - 4.37 / 3.46 / —
     - 5.82 / 4.77 / —
   * - ``mu_lna``
     - at least 1
     -
     - 1.013 / 1.013 / —
     - 1.014 / 1.014 / —
     - 1.018 / 1.018 / —
     - 1.009 / 1.009 / —
     - 1.011 / 1.011 / —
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
     - 75.49 / 75.51 / —
     -
     -
     -
     -
   * - ``vce_max``
     - at most 1.5
     - V
     - 1.074 / 1.151 / —
     - 1.110 / 1.199 / —
     - 1.060 / 1.080 / —
     - 1.120 / 1.207 / —
     - 1.137 / 1.176 / —
   * - ``p1db``
     - at least -25
     - dBm
     - — / — / -23.00
     - — / — / -22.34
     - — / — / -20.80
     - — / — / -24.63
     - — / — / -22.75
   * - ``model_cg``
     - at most 1
     - dB
     - — / — / 0.05
     - — / — / 0.01
     - — / — / 0.29
     - — / — / 0.09
     - — / — / 0.07
   * - ``stage1_current``
     - 4 to 6
     - mA
     - 4.68 / 4.68 / —
     - 4.44 / 4.44 / —
     - 4.41 / 4.41 / —
     - 4.92 / 4.92 / —
     - 5.03 / 5.03 / —
   * - ``iref_headroom``
     - at least 0.3
     - V
     - 0.845 / 0.845 / —
     - 0.618 / 0.618 / —
     - 0.678 / 0.678 / —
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
     - 0.14 / 0.64 / 0.59
     - 0.15 / 0.53 / 0.46
     - 0.09 / 0.31 / 0.32
     - 0.24 / 0.94 / 0.91
     - 0.10 / 0.60 / 0.56
   * - ``settling``
     - at most -40
     - dB
     - -81.57 / -84.74 / —
     - -86.44 / -87.10 / —
     - -84.33 / -84.97 / —
     - -81.95 / -84.69 / —
     - -80.60 / -83.02 / —
   * - ``model_gain``
     - at least 12
     - dB
     - — / — / 18.83
     - — / — / 16.42
     - — / — / 13.79
     - — / — / 19.80
     - — / — / 19.70
   * - ``s11_wide`` (stretch)
     - at most -10
     - dB
     - **-9.19** / -10.08 / —
     - **-9.53** / -10.36 / —
     - **-9.85** / -10.34 / —
     - **-8.53** / -10.46 / —
     - **-8.89** / -10.07 / —
   * - ``nf_dsb`` (stretch)
     - at most 10
     - dB
     - 6.29 / 5.07 / —
     - 6.69 / 5.39 / —
     - 9.03 / 7.61 / —
     - 4.56 / 3.60 / —
     - 6.11 / 4.97 / —

A figure in bold misses its limit. A dash marks a figure that the source does not compute, "not run" a figure missing from its run, and an empty cell a corner at which the row is not judged.

.. list-table:: Source runs
   :header-rows: 1

   * - Figures
     - Command
     - Commit
     - Folder
   * - schematic
     - ``signoff sim signoff/receiver.toml kick lna offset rx rx_full rx_nf --schematic``
     - de2d7bb
     - ``build/schematic``
   * - extracted
     - ``signoff run signoff/receiver.toml`` (signoff 1.6c)
     - f9a361b
     - ``build/signoff/receiver``
   * - model
     - model bench of the extracted run
     - f9a361b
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

``stage1_current``
   Stage-1 collector current from the reference mirror, 4.7 mA at tt by design; an npn mirror fed from too small a reference gives a tenth of it.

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

``s11_wide``
   Worst S11 from 75 to 92 GHz.

``nf_dsb``
   Receiver DSB noise figure, a Friis estimate built on .noise.
