# lumen-front

lumen-front is a W-band receiver front-end IP in IHP SG13G2. It is one pixel
channel of a passive millimetre-wave imager. It takes 78 to 88 GHz from the
antenna pad and delivers a 1 GHz differential IF into 2 x 50 ohm. Every active
device is an npn13G2 HBT on a single 1.8 V supply.

The input stage is an HBT cascode with shunt-series transformer feedback. One
parallel resonance of the primary tunes out the pad and device capacitance, and
the feedback sets the real part of the input admittance, so the input matches
over a wide band with a single resonance. Two cascode gain stages, a lumped
balun into a double-balanced Gilbert mixer with a resistively degenerated lower
pair, and a differential emitter-follower IF buffer follow. An HBT mirror
network biases every block from one bench reference current.

```
 rfin o--+--||--[ LNA stage 1 ]--[ stage 2 ]--[ stage 3 ]--||--[ RF balun ]--+
         |  DC    xfmr feedback    cascode      cascode     DC                |
        === pad                                                      [ Gilbert mixer ]--||--[ IF buffer ]--o ifp, ifn
         |  20 fF                                                             |         AC                  to 2 x 50 ohm,
        gnd                                           loin o--||--[ LO balun ]-+                            off-chip DC blocks

 iref o--[ bias: HBT mirrors and rppd dividers ]-- vb1 vb23 vcas vbm vblo vbif to every block
```

## Results

Every figure below comes from the schematic, with estimated wire loads and no
extracted layout, in the `signoff run signoff/receiver.toml` that `make test`
runs (signoff 1.6c, ngspice 45, the PDK's corner libraries). A row that misses
its limit stands in `signoff/pending` with its cause.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| conversion gain, RF 82 GHz, IF 1 GHz (dB) | at least 12 | 18.28 | 14.01 | **4.74** | 29.53 | 21.02 |
| LNA S11, 78 to 88 GHz, worst (dB) | at most -10 | -18.69 | -18.31 | -16.77 | -17.67 | -18.74 |
| LNA noise figure at 82 GHz (dB) | at most 8 | 5.04 | 5.67 | **8.15** | 3.59 | 4.96 |
| LNA mu, 1 to 200 GHz, least | at least 1 | 1.0023 | 1.0028 | 1.0028 | 1.0019 | 1.0019 |
| largest VCE at 1.98 V, -25 dBm RF (V) | at most 1.5 | 1.194 | 1.171 | 1.118 | 1.438 | 1.270 |
| supply power (mW) | at most 100, tt | 68.98 | | | | |
| mixer offset within 20 mV, 40 samples | at least 0.95 | | 1.0 (40 of 40, 5.5 mV rms) | | | |
| input P1dB on the model (dBm) | at least -25 | not built | | | | |
| model against transistors (dB) | at most 1 | not built | | | | |
| LNA S11, 75 to 92 GHz, stretch (dB) | at most -10 | -14.98 | -14.76 | -14.13 | -14.21 | -15.03 |
| receiver DSB noise figure, Friis estimate from .noise, stretch (dB) | at most 10 | 5.29 | 6.20 | **10.31** | 3.61 | 5.11 |

The project holds three rows of its own at every corner. They guard the bias
reference and the VCE bench:

| project row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| stage-1 collector current (mA) | 4 to 6 | 4.77 | 4.51 | 4.52 | 5.01 | 5.14 |
| VCC less the iref node (V) | at least 0.3 | 0.857 | 0.629 | 0.688 | 1.030 | 1.095 |
| supply of the VCE run (V) | at least 1.979 | 1.98 | 1.98 | 1.98 | 1.98 | 1.98 |

Further figures of the same run:

| figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| LNA S21 at 82 GHz (dB) | 22.30 | 17.83 | 12.35 | 30.97 | 25.76 |
| mixer and IF buffer conversion gain from 50 ohm (dB) | -3.74 | -3.32 | -6.96 | -1.26 | -4.69 |
| least VCE at the corner supply, -25 dBm RF (V) | 0.265 | 0.350 | 0.354 | 0.065 | 0.175 |

The gain spread over corners is the open problem of this first cut, which was
sized at typical. Slow devices at 85 C detune the three narrow LNA tanks, and
fast devices at -20 C give 31 dB of LNA gain, which drives the mixer quad into
saturation at -25 dBm.

Stage 1 is an HBT cascode (Nx = 4, 4.8 mA) with a 59 pH primary and 2.5 pH
secondary at k = 0.6. The hand design and its refinement are in
`doc/lna_stage1.rst`.

## Ports

| port | direction | description |
|---|---|---|
| vcc | supply | 1.62 to 1.98 V |
| gnd | supply | ground |
| rfin | input | RF from the antenna pad, 78 to 88 GHz, 50 ohm |
| loin | input | LO, 0 dBm from 50 ohm at RF - 1 GHz |
| ifp, ifn | output | differential IF, into 2 x 50 ohm through off-chip DC blocks |
| iref | input | bias reference current, 2.1 mA into the IP |

## Use

Two commands do all the set-up on a fresh machine. The first simulates the
receiver at typical and prints its figures, the second runs the tests and the
sign-off:

```
make run
make test
```

`make bench BENCH=lna CORNER=slow_hot` runs one bench at one corner.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every bench |
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | device models and corners |
| `signoff` | the project's sign-off, `signoff run signoff/receiver.toml` |
| Python 3 with numpy, scipy, scikit-rf and pytest | measurement code, installed by `make setup` into `.venv` |
| GNU make | the two commands above |

`signoff` judges every row of the specification over corners and mismatch and
ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which lists every unmet figure and every part not built yet, with its reason.

## CPU time

Measured with `signoff sim signoff/receiver.toml BENCH --corner tt -j 1` on one
core of this machine, ngspice and the post script together:

| bench | what it runs | CPU time at tt |
|---|---|---|
| `lna` | S-parameters 1 to 200 GHz, `.noise` at 82 GHz, stage-1 current | 1.7 s |
| `rx` | whole receiver, 1.5 ns transient, coherent FFT | 6.4 s |
| `rx_full` | whole receiver at the corner supply and at 1.98 V, every HBT's VCE | 11.3 s |
| `offset` | whole receiver, LO at DC, one mismatch sample | 0.45 s a sample, 17.9 s for 40 and the nominal run |
| `rx_nf` | LNA noise and gain, mixer noise in two frozen LO states, mixer transient | 11.4 s |
