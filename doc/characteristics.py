import argparse
import csv
import itertools
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lumen.provenance import git_commit, read_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
NO_MODEL = "no model yet"
NOT_RUN = "not run"
DASH = "—"

# Figures that the model bench prints for the model itself, under the transistor rows that they match.
MODEL_FIGURES = {"rx.cg_db": "cg_db", "rx_full.compression_db": "compression_db"}


class SourceError(Exception):
    pass


# INPUTS

def read_rows(config):
    """The [[spec]] rows of CONFIG and of the files it includes, locked rows first."""
    config = Path(config)
    settings = tomllib.loads(config.read_text())
    included = settings.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = []
    for path in included:
        rows += read_rows(ROOT / path)
    return rows + settings.get("spec", [])


def ordered(rows):
    return [row for row in rows if not row.get("stretch")] + [row for row in rows if row.get("stretch")]


def points(row):
    """The qualifiers of a row's values: "" for a plain row, "name=value ..." for each combination of its at."""
    at = row.get("at")
    if not at:
        return [""]
    names = list(at)
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    return [" ".join(f"{name}={choice}" for name, choice in zip(names, combination))
            for combination in itertools.product(*choices)]


def read_values(run):
    """{(row, corner, point): value} from a run's spec/values.csv, and its netlist kinds."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SourceError(f"{path}: file not found")
    values, netlists = {}, set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
            raise SourceError(f"{path}: header lacks row, where, value or netlist")
        for line in reader:
            words = line["where"].split(",")[0].split()
            corner, point = (words[0], " ".join(words[1:])) if words else ("", "")
            if corner not in CORNERS:
                raise SourceError(f"{path}: row {line['row']} is at '{line['where']}', not a corner")
            try:
                values[line["row"], corner, point] = float(line["value"])
            except ValueError:
                raise SourceError(f"{path}: row {line['row']} at {corner} has value '{line['value']}'") from None
            netlists.add(line["netlist"])
    return values, netlists


def read_model(run):
    """{corner: figures} from the model bench of RUN, or None where the run has no model bench."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        return None
    figures = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        if log.is_file():
            figures[corner] = read_figures(log)
    return figures


def run_command(run, config, schematic):
    """The signoff command that made RUN, from its report or from the benches it holds."""
    report = Path(run) / "report.json"
    if report.is_file():
        version = json.loads(report.read_text()).get("version", "unknown")
        return f"``signoff run {config}`` (signoff {version})"
    benches = sorted(folder.name for folder in (Path(run) / "spec").iterdir() if folder.is_dir())
    words = ["signoff sim", str(config)] + benches + (["--schematic"] if schematic else [])
    return f"``{' '.join(words)}``"


# CELLS

def number(value, unit="dB"):
    """Two decimals, three for volts and for figures without a unit."""
    return f"{value:.{3 if unit in ('V', '') else 2}f}"


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def shown(row, value):
    if value is None:
        return NOT_RUN
    text = number(value, row.get("unit", ""))
    return f"**{text}**" if misses(row, value) else text


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def model_cell(row, corner, model):
    bench, name = row["figure"].split(".", 1)
    name = name if bench == "model" else MODEL_FIGURES.get(row["figure"])
    if name is None:
        return DASH
    if model is None:
        return NO_MODEL
    if corner not in model or name not in model[corner]:
        return NOT_RUN
    value = model[corner][name]
    if isinstance(value, str):
        raise SourceError(value)
    return shown(row, value)


def cell(row, point, corner, schematic, extracted, model):
    if corner not in row.get("corners", CORNERS):
        return ""
    if row["figure"].startswith("model."):
        parts = [DASH, DASH]
    else:
        parts = [shown(row, values.get((row["name"], corner, point))) for values in (schematic, extracted)]
    # The model is run at the rows' own conditions only, not at a row's at points.
    return " / ".join(parts + [model_cell(row, corner, model) if not point else DASH])


def check_points(rows, values, source):
    """Every value of a row lies at one of the row's own points."""
    known = {row["name"]: points(row) for row in rows}
    for name, corner, point in values:
        if name in known and point not in known[name]:
            raise SourceError(f"{source}: row {name} at '{corner} {point}', not one of the row's points")


# TABLE

def table(rows, schematic, extracted, model):
    lines = [".. list-table:: Electrical characteristics. Each corner gives schematic / extracted / model.",
             "   :header-rows: 1",
             "   :stub-columns: 1",
             "",
             "   * - Row",
             "     - Limit",
             "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for row in ordered(rows):
        for point in points(row):
            label = f"``{row['name']}``" + (f" at {point}" if point else "") + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {label}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}".rstrip()]
            for corner in CORNERS:
                text = cell(row, point, corner, schematic, extracted, model)
                lines.append(f"     - {text}" if text else "     -")
    return lines


def conditions(rows):
    lines = []
    for row in ordered(rows):
        about = row.get("about", "").strip().rstrip(".")
        text = f"{about[:1].upper()}{about[1:]}." if about else "No description."
        if "corners" in row:
            text += f" Judged at {', '.join(row['corners'])} alone"
            text += f" ({row['reason']})." if row.get("reason") else "."
        lines += [f"``{row['name']}``", f"   {text}", ""]
    return lines


def document(args):
    rows = read_rows(ROOT / args.config if not Path(args.config).is_absolute() else args.config)
    schematic, schematic_netlists = read_values(args.schematic)
    extracted, extracted_netlists = read_values(args.extracted)
    if schematic_netlists != {"schematic"}:
        raise SourceError(f"{args.schematic}: not a schematic run (netlists {', '.join(sorted(schematic_netlists))})")
    if "schematic" in extracted_netlists:
        raise SourceError(f"{args.extracted}: holds schematic figures, an extracted run was expected")
    check_points(rows, schematic, args.schematic)
    check_points(rows, extracted, args.extracted)
    model = read_model(args.extracted)

    commit = git_commit()
    sources = [
        ("schematic", run_command(args.schematic, args.config, True), args.schematic_commit or commit,
         args.schematic),
        ("extracted", run_command(args.extracted, args.config, False), args.extracted_commit or commit,
         args.extracted),
        ("model", "model bench of the extracted run" if model is not None
         else "none, the extracted run has no model bench", args.extracted_commit or commit,
         Path(args.extracted) / "spec" / "model"),
    ]

    lines = [f".. Written by doc/characteristics.py from {args.schematic} (schematic) and {args.extracted} "
             f"(extracted and model); edit the script, not this file.", ""]
    lines += table(rows, schematic, extracted, model)
    lines += ["", "A figure in bold misses its limit. A dash marks a figure that the source does not compute, "
              "\"not run\" a figure missing from its run, and an empty cell a corner at which the row is not "
              "judged.", ""]

    lines += [".. list-table:: Source runs", "   :header-rows: 1", "",
              "   * - Figures", "     - Command", "     - Commit", "     - Folder"]
    for kind, command, source_commit, folder in sources:
        lines += [f"   * - {kind}", f"     - {command}", f"     - {source_commit}", f"     - ``{folder}``"]
    lines.append("")

    lines += ["Conditions of each row:", ""] + conditions(rows)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics.")
    parser.add_argument("--config", default="signoff/receiver.toml")
    parser.add_argument("--extracted", required=True, help="folder of a signoff run with every core extracted")
    parser.add_argument("--schematic", required=True, help="folder of a signoff sim run with --schematic")
    parser.add_argument("--extracted-commit", help="commit of the extracted run (default: the work tree's)")
    parser.add_argument("--schematic-commit", help="commit of the schematic run (default: the work tree's)")
    parser.add_argument("--out", default=ROOT / "doc" / "characteristics.rst")
    args = parser.parse_args(argv)
    try:
        text = document(args)
    except (SourceError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
