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

RESULTS_TABLE

## Ports

| port | direction | description |
|---|---|---|
| vcc | supply | 1.62 to 1.98 V |
| gnd | supply | ground |
| rfin | input | RF from the antenna pad, 78 to 88 GHz, 50 ohm |
| loin | input | LO, 0 dBm from 50 ohm at RF - 1 GHz |
| ifp, ifn | output | differential IF, into 2 x 50 ohm through off-chip DC blocks |
| iref | input | bias reference current, 2 mA into the IP |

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

CPU_TIME
