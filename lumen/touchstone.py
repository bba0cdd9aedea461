import argparse
import csv
import sys
from pathlib import Path

import numpy as np
import skrf

from lumen import MeasureError
from lumen.post import sparameters

NETLISTS = {"configured": "lna_core extracted from its layout", "schematic": "lna_core schematic"}


def netlist_kind(bench_folder):
    """Which lna_core netlist the run simulated, from the lna rows of the run's values.csv."""
    values = Path(bench_folder).parent / "values.csv"
    if not values.is_file():
        return "lna_core netlist not recorded"
    with values.open(newline="") as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle) if row.get("row") in ("s11", "nf_lna", "mu_lna")}
    if len(kinds) != 1:
        return "lna_core netlist not recorded"
    kind = kinds.pop()
    return NETLISTS.get(kind, kind)


def corner_title(folder):
    """The corner's name and its conditions from the signoff title of the run deck."""
    deck = folder / "run.sp"
    if deck.is_file():
        first = deck.read_text(errors="replace").splitlines()[:1]
        if first and first[0].startswith("* run at "):
            return f"corner {folder.name} ({first[0][len('* run at '):].strip()})"
    return f"corner {folder.name}"


def network(path, name):
    data, frequency, (s11, s12, s21, s22) = sparameters(path)
    if not all(np.iscomplexobj(column) for column in (s11, s12, s21, s22)):
        raise MeasureError(f"{data.path}: S-parameters must be complex (real and imaginary columns)")
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name=name)


def corner_network(folder, kind):
    folder = Path(folder)
    lna = network(folder / "lna_sp.dat", f"lna_{folder.name}")
    lna.comments = "\n".join([
        f" lumen-front LNA ({kind}), {corner_title(folder)}",
        " port 1 is the RF input with the 20 fF pad, port 2 the LNA output, both 50 ohm",
        f" from {folder / 'lna_sp.dat'}",
    ])
    lna.frequency.unit = "ghz"
    return lna


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumen.touchstone",
                                     description="Write each corner's LNA S-parameters as a Touchstone file.")
    parser.add_argument("run", help="the lna bench folder of a signoff run, holding one folder per corner")
    parser.add_argument("out", help="folder for lna_CORNER.s2p")
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        if not run.is_dir():
            raise MeasureError(f"{run}: folder not found")
        corners = sorted(folder for folder in run.iterdir() if folder.is_dir())
        if not corners:
            raise MeasureError(f"{run}: no corner folders")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        kind = netlist_kind(run)
        networks = [corner_network(folder, kind) for folder in corners]
        for lna in networks:
            lna.write_touchstone(filename=lna.name, dir=args.out, form="ri")
    except (MeasureError, OSError, ValueError) as error:
        print(f"lumen.touchstone: {error}", file=sys.stderr)
        return 1
    for lna in networks:
        print(Path(args.out) / f"{lna.name}.s2p")
    return 0


if __name__ == "__main__":
    sys.exit(main())
