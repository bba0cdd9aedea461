import argparse
import csv
import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lumen import MeasureError  # noqa: E402
from lumen.data import increasing_scale, read_scalars, read_wrdata  # noqa: E402
from lumen.post import BAND, OFFSET_LIMIT_MV, real_column, sparameters  # noqa: E402
from lumen.provenance import git_commit, read_figures  # noqa: E402
from lumen.rf import db10, db20, noise_factor  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
NETLISTS = {"configured": "extracted", "schematic": "schematic"}
GHZ = 1e9


# RUN FOLDER

class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise MeasureError(f"{self.spec}: not found, give the folder of a signoff run")

    def corner(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder}: run folder of {bench} at {corner} not found")
        return folder

    def signoff_version(self):
        report = self.folder / "report.json"
        if not report.is_file():
            return "signoff sim"
        return f"signoff {json.loads(report.read_text())['version']}"

    def netlist(self):
        values = self.spec / "values.csv"
        if not values.is_file():
            raise MeasureError(f"{values}: not found")
        with values.open(newline="") as handle:
            kinds = {NETLISTS.get(row["netlist"], row["netlist"]) for row in csv.DictReader(handle)}
        if len(kinds) != 1:
            raise MeasureError(f"{values}: mixed netlists {', '.join(sorted(kinds)) or 'none'}")
        return kinds.pop()


def figure(figures, name, source):
    if name not in figures:
        raise MeasureError(f"{source}: no figure '{name}'")
    if isinstance(figures[name], str):
        raise MeasureError(f"{source}: {figures[name]}")
    return figures[name]


def run_temperature(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: file not found")
    found = re.findall(r"^\.temp\s+(\S+)", deck.read_text(errors="replace"), flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{deck}: no .temp line")
    return float(found[-1])


def dbm(rf_vs):
    """Available power of a 50 ohm source of open-circuit amplitude RF_VS, in dBm."""
    return db10(rf_vs ** 2 / (8 * 50) / 1e-3)


# FIGURE FRAME

def new_figure():
    figure_, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure_, axes


def save(figure_, axes, path, source, legend="best", columns=1):
    axes.legend(fontsize=8, loc=legend, ncol=columns)
    lines = textwrap.wrap(source, 130)
    figure_.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="dimgray")
    figure_.tight_layout(rect=(0, 0.015 + 0.02 * len(lines), 1, 1))
    figure_.savefig(path)
    plt.close(figure_)


def mark_band(axes):
    axes.axvspan(BAND[0] / GHZ, BAND[1] / GHZ, color="tab:green", alpha=0.1, label="78 to 88 GHz")


# PLOTS

def plot_lna_parameter(run, out, stamp, name, title, limit_db=None):
    figure_, axes = new_figure()
    index = {"S11": 0, "S21": 2}[name]
    for corner in CORNERS:
        _, frequency, columns = sparameters(run.corner("lna", corner) / "lna_sp.dat")
        shown = (frequency >= 60 * GHZ) & (frequency <= 110 * GHZ)
        axes.plot(frequency[shown] / GHZ, db20(columns[index][shown]), color=COLOURS[corner], label=corner)
    mark_band(axes)
    if limit_db is not None:
        axes.axhline(limit_db, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit_db} dB")
    axes.set(xlabel="frequency (GHz)", ylabel=f"{name} (dB)", title=title)
    save(figure_, axes, out / f"lna_{name.lower()}.png", stamp(run))


def plot_s11(run, out, stamp):
    plot_lna_parameter(run, out, stamp, "S11", "LNA input match, 20 fF pad, 50 ohm ports", limit_db=-10)


def plot_s21(run, out, stamp):
    plot_lna_parameter(run, out, stamp, "S21", "LNA gain, 20 fF pad, 50 ohm ports")


def plot_noise_figure(run, out, stamp):
    figure_, axes = new_figure()
    for corner in CORNERS:
        folder = run.corner("lna", corner)
        data = read_wrdata(folder / "lna_noise.dat")
        frequency = increasing_scale(data)
        temp_c = run_temperature(folder)
        nf_db = [db10(noise_factor(v_n, temp_c)) for v_n in real_column(data, "inoise_spectrum")]
        axes.plot(frequency / GHZ, nf_db, color=COLOURS[corner], marker=".", label=corner)
    mark_band(axes)
    axes.axhline(8, color="tab:red", linestyle="--", linewidth=1, label="limit 8 dB at 82 GHz")
    axes.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", title="LNA noise figure, referred to 290 K")
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.3 * (top - bottom))
    save(figure_, axes, out / "lna_nf.png", stamp(run), legend="upper center", columns=4)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    sweep = {}
    for row in rows:
        try:
            point = (float(row["f_rf_ghz"]), float(row["cg_db"]))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: row {row} lacks a numeric f_rf_ghz and cg_db") from None
        sweep.setdefault(row["corner"], []).append(point)
    return sweep, comments


def plot_conversion_gain(sweep_path, out, stamp):
    sweep, comments = read_sweep(sweep_path)
    figure_, axes = new_figure()
    for corner in CORNERS:
        if corner not in sweep:
            raise MeasureError(f"{sweep_path}: no rows for {corner}")
        f_rf, cg_db = np.array(sorted(sweep[corner])).T
        axes.plot(f_rf, cg_db, color=COLOURS[corner], marker="o", label=corner)
    axes.axhline(12, color="tab:red", linestyle="--", linewidth=1, label="limit 12 dB, 78 to 88 GHz")
    axes.set(xlabel="RF frequency (GHz), LO 1 GHz below", ylabel="conversion gain (dB)",
             title="Conversion gain, RF -40 dBm, IF 1 GHz into 100 ohm")
    source = f"{Path(sweep_path).name}: {comments[0] if comments else 'no comment line'}; plotted at commit {git_commit()}"
    save(figure_, axes, out / "conversion_gain.png", source, legend="lower left", columns=2)


def plot_compression(run, out, stamp):
    figure_, axes = new_figure()
    for corner in CORNERS:
        model = run.spec / "model" / corner
        if not (model / "model_sweep.dat").is_file():
            raise MeasureError(f"{model / 'model_sweep.dat'}: file not found, so the model bench has not run")
        sweep = read_wrdata(model / "model_sweep.dat")
        p_in = increasing_scale(sweep)
        p_if = real_column(sweep, "pif_dbm")
        p1db = figure(read_figures(model / "command.log"), "p1db_dbm", model / "command.log")
        axes.plot(p_in, p_if, color=COLOURS[corner], label=f"{corner}, P1dB {p1db:.1f} dBm")
        axes.plot([p1db], [np.interp(p1db, p_in, p_if)], color=COLOURS[corner], marker="v", markersize=8)

        transistors = run.corner("rx_full", corner)
        gains = read_figures(transistors / "post.log")
        levels = read_scalars(transistors / "rx_full_par.dat", ["rf_vs", "rf_vs_small"])
        points = [(dbm(levels["rf_vs_small"]), figure(gains, "cg_small_db", transistors / "post.log")),
                  (dbm(levels["rf_vs"]), figure(gains, "cg_db", transistors / "post.log"))]
        axes.plot([p for p, _ in points], [p + gain for p, gain in points], color=COLOURS[corner],
                  marker="o", linestyle="none")
    axes.axvline(-25, color="tab:red", linestyle="--", linewidth=1, label="P1dB limit -25 dBm")
    axes.plot([], [], color="gray", marker="o", linestyle="none", label="transistors (rx_full)")
    axes.set(xlabel="available RF power (dBm), 82 GHz", ylabel="IF power into 100 ohm (dBm)",
             title="IF output against RF input, model and transistors")
    save(figure_, axes, out / "compression.png", stamp(run, f"model, {run.netlist()} transistors"))


def plot_offset(run, out, stamp):
    samples = sorted(run.spec.glob("offset/slow_cold_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasureError(f"{run.spec / 'offset'}: no slow_cold mismatch samples")
    offsets = np.array([figure(read_figures(folder / "post.log"), "offset_mv", folder / "post.log")
                        for folder in samples])
    within = int(np.count_nonzero(np.abs(offsets) <= OFFSET_LIMIT_MV))

    figure_, axes = new_figure()
    edges = np.arange(-26, 26.1, 2)
    axes.hist(offsets, bins=edges, color="tab:blue", edgecolor="white", label=f"{len(offsets)} samples")
    for side in (-1, 1):
        axes.axvline(side * OFFSET_LIMIT_MV, color="tab:red", linestyle="--", linewidth=1,
                     label="limit +/-20 mV" if side > 0 else None)
    axes.set(xlabel="mixer differential DC offset (mV)", ylabel="samples",
             title=f"Mixer offset at slow_cold, {within} of {len(offsets)} within 20 mV, "
                   f"{np.std(offsets, ddof=1):.2f} mV sigma")
    save(figure_, axes, out / "offset.png", stamp(run))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run.")
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/receiver.toml")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--sweep", default=Path(__file__).with_name("cg_sweep.csv"),
                        help="conversion gain against RF frequency (default: cg_sweep.csv beside this script)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = f"commit {git_commit()}"

    def stamp(run, kind=None):
        return f"{run.folder}, {run.signoff_version()}, {commit}, {kind or run.netlist()}"

    failed = []
    try:
        run = Run(args.run)
    except MeasureError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    plots = [(plot_s11, run), (plot_s21, run), (plot_noise_figure, run), (plot_conversion_gain, args.sweep),
             (plot_compression, run), (plot_offset, run)]
    for plot, source in plots:
        try:
            plot(source, out, stamp)
        except (MeasureError, OSError, ValueError, KeyError) as error:
            plt.close("all")
            failed.append(plot.__name__)
            print(f"plots.py: {plot.__name__} drew nothing: {error}", file=sys.stderr)
    if failed:
        print(f"plots.py: {len(failed)} of {len(plots)} plots missing ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
