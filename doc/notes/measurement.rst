Measurement code
================

Every bench deck writes its vectors with ``wrdata`` (``wr_singlescale`` and ``wr_vecnames`` set) or, for
``rx_full``, a binary raw file. After the run, signoff calls ``python3 -m lumen.post BENCH`` from the project
root, and the script reads the run folder named by ``SIGNOFF_DIR`` and prints one ``name = value`` line per
figure. For a hand run the folder and temperature can be given as ``--dir PATH`` and ``--temp C``. Only numpy
is imported, so the script also runs outside the venv.

Any input that cannot give a figure stops the script with a non-zero exit and one line on stderr naming the
file and the fault. This covers a missing file, column or environment variable, an empty or garbled file, NaN,
a band or frequency with no point, a window that is not whole IF cycles, and a node missing from the raw file.
No figure is printed in that case.

Definitions
-----------

Here k is Boltzmann's constant, T the simulation temperature in kelvin and T0 = 290 K. Bands include their
edges, and a frequency matches a point within 1 ppm.

=================== ======== ==================================================================================
Figure              Bench    Definition
=================== ======== ==================================================================================
s11_max_db          lna      largest ``20log|S11|`` from 78 to 88 GHz
s11_wide_max_db     lna      largest ``20log|S11|`` from 75 to 92 GHz
mu_min              lna      least ``mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)`` from 1 to 200 GHz
s21_db              lna      ``20log|S21|`` at 82 GHz
nf_db               lna      ``10log F``, ``F = 1 + (vn^2 - 4kT 50) / (4k T0 50)``, vn input-referred at 82 GHz
cg_db               rx       ``10log((A^2 / 200) / (rf_vs^2 / 400))``, A the differential IF amplitude at f_if
power_mw            rx       vcc times the trapezoid average of ``-i(vdd)`` over the window, in mW
vce_max_v           rx_full  largest ``v(c) - v(e)`` of every npn13G2 instance over the window
vce_min_v           rx_full  least ``v(c) - v(e)`` of every npn13G2 instance over the window
offset_mv           offset   trapezoid average of ``p - n`` over the last half of the record, in mV
offset_ok           offset   1 if ``|offset_mv|`` is at most 20, else 0
nf_lna_db           rx_nf    as nf_db
ga_lna_db           rx_nf    ``10log(|S21|^2 / (1 - |S22|^2))`` at 82 GHz
cg_mix_db           rx_nf    as cg_db, mixer and IF buffer alone
nf_mix_dsb_db       rx_nf    ``10log(1 + mean(onoise_a^2, onoise_b^2) / (2 Ac^2 4k T0 50))``, ``Ac = A / rf_vs``
nf_dsb_db           rx_nf    ``10log(F_lna + (F_mix - 1) / Ga)``, a Friis estimate from .noise in frozen LO states
=================== ======== ==================================================================================

Here ``D = S11 S22 - S12 S21``.

The IF amplitude A is taken from a coherent FFT. The differential output over [t_start, t_stop] is resampled
linearly onto a uniform grid of at most 0.25 ps, and the window must hold a whole number of IF cycles (to 1 ppm).
The mixer noise is read at f_if from ``rx_nf_par.dat``.

Reading ngspice output
----------------------

- A name repeated in two adjacent ``wrdata`` columns is one complex vector (real, imaginary).
- Scalars written in the transient plot repeat on every row. Written from a new plot, the first scalar becomes
  the scale and appears twice. The reader always drops the first column and requires the repeated values to agree.
- The raw reader takes the ``Variables:`` list and the doubles after ``Binary:``. ASCII raw files are refused.
  A ``meas`` result taken before ``write`` is listed as ``notype dims=1`` and padded with zeros to the
  number of points, so it does not shift the other vectors.

The flattener reads ``run.sp`` and its ``.include`` files (paths relative to the including file), drops the
title line, comments and ``.control`` blocks, joins ``+`` lines and expands ``x`` instances from the top level.
Subcircuits that the files do not define (the kit's ``npn13G2``, ``rppd`` and so on) are not entered. We checked
the flat names against ngspice 45 with a two-level deck written to a raw file:

- a node ``n`` inside ``x1`` of ``x2`` is ``v(x2.x1.n)``, all lower case;
- a port takes the name of the net it is connected to, up to the top level;
- ``0`` and ``gnd`` have no vector at any level, so both are read as 0 V;
- a ``.global`` node keeps its bare name;
- the kit cell adds its own nodes (``v(xtop.xq3.s1)``, ``v(q.xtop.xq3.qnpn13g2#collci)``), which are not used.

Test cases
----------

The files in ``tests/cases`` were made by ngspice 45 from the decks beside them (``tnet.sp``, ``tone.sp`` and
``rx_full/run.sp``). The ``rx_full`` deck needs the kit's ``.spiceinit`` copied beside it and ``PDK=ihp-sg13g2``.
Its expected VCE values in the test are the ones printed by its own ``meas`` lines. The other cases are
generated inside the tests from formulas.

Failures met
------------

- The first ``rx_full`` case deck stopped with "Mismatch: 0 formal but 1 actual params" because it passed
  ``nx`` to a subcircuit with no parameters. The parameter was declared on the ``.subckt`` line.
- With one HBT nearly off, the kit's self-heating node reported "temperature limiting function received NaN"
  and the transient stopped with "Timestep too small". Every device was biased on and
  ``.options method=gear reltol=1e-4`` was added.
- The synthetic power test read 0.3 % high because the window ends were interpolated across a 1 A step placed
  on the samples next to the window. The step was moved 10 ps clear of the edges, since a simulated supply
  current has no such step.
- A hand value of mu for a unilateral two-port was first written as ``(1 - |S11|^2) / |S22|``. With S12 = 0 mu
  is ``1 / |S22|``, so the test was corrected and the code left as it was.
- A run of deliberate code changes showed that dropping the title line was not covered, because the title in
  the test did not parse as an instance of ``npn13G2``. The title was changed so that it does.
