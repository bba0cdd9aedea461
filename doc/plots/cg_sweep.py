import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lumen.provenance import git_commit  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
NETLISTS = {"configured": "extracted layout", "schematic": "schematic"}
SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def ghz(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[kgt]?)", text.strip().lower())
    if not match:
        raise ValueError(f"frequency '{text}' is not a number with an optional k, meg, g or t")
    return float(match.group(1)) * SUFFIXES[match.group(2)] / 1e9


def read_points(run):
    """(corner, f_rf text, cg_db, netlist) of every conversion_gain value in RUN/spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    points = []
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "conversion_gain":
                continue
            match = re.fullmatch(r"(\w+) f_rf=(\S+)", row["where"].strip())
            if not match or match.group(1) not in CORNERS:
                raise ValueError(f"{path}: conversion_gain at '{row['where']}' is not a corner with f_rf")
            points.append((match.group(1), match.group(2), float(row["value"]), row["netlist"]))
    if not points:
        raise ValueError(f"{path}: no conversion_gain values swept over f_rf")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the conversion gain sweep over RF frequency as CSV.")
    parser.add_argument("run", help="folder of the signoff sim run of the rx bench swept with --at f_rf=...")
    parser.add_argument("out", help="CSV file to write")
    args = parser.parse_args(argv)

    try:
        points = read_points(args.run)
        corners = [corner for corner in CORNERS if any(point[0] == corner for point in points)]
        frequencies = sorted({point[1] for point in points}, key=ghz)
        netlists = {NETLISTS.get(point[3], point[3]) for point in points}
        missing = [(corner, f_rf) for corner in corners for f_rf in frequencies
                   if not any(point[:2] == (corner, f_rf) for point in points)]
        if missing:
            raise ValueError(f"{args.run}: no conversion gain at {', '.join(f'{c} {f}' for c, f in missing)}")
        rows = sorted(((corner, ghz(f_rf), cg_db) for corner, f_rf, cg_db, _ in points),
                      key=lambda row: (CORNERS.index(row[0]), row[1]))
    except (ValueError, KeyError, OSError) as error:
        print(f"cg_sweep.py: {error}", file=sys.stderr)
        return 1

    command = (f"signoff sim signoff/receiver.toml rx --corner {','.join(corners)} "
               f"--at f_rf={','.join(frequencies)}")
    lines = [f"# {command} (make cg-sweep), LO 1 GHz below RF, RF -40 dBm, {' and '.join(sorted(netlists))}, "
             f"commit {git_commit()}, run {args.run}",
             "corner,f_rf_ghz,cg_db"]
    lines += [f"{corner},{f_rf:g},{cg_db:.4f}" for corner, f_rf, cg_db in rows]
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
