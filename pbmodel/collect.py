"""Gather the model records of every corner"""
import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
RECORDS = ["gain_cm", "distortion", "spectrum"]
NOTE = "# written by make model-records from the model_records bench; do not edit\n"
TONE = 1e3


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"{path}: no rows, or rows of unequal length")
    if not all(math.isfinite(float(value)) for row in rows[1:] for value in row):
        raise ValueError(f"{path}: a value is not a number")
    return rows[0], rows[1:]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(NOTE + ",".join(header) + "\n" + "".join(",".join(r) + "\n" for r in rows))
    print(f"collect: {path}")


def collect(runs, results, gain_table, corners=CORNERS):
    """Copy each corner's records into results and the gain of every corner into one table."""
    results.mkdir(parents=True, exist_ok=True)
    missing, gains = [], []
    for corner in corners:
        folder = runs / corner / "spec" / "model_records" / corner
        for record in RECORDS:
            source = folder / f"{record}.csv"
            try:
                header, rows = read(source)
            except (OSError, ValueError) as error:
                missing.append(f"{corner} {record}: {error}")
                continue
            if record == "spectrum":
                # keep the whole spectrum in build/, and only its harmonics in the recorded results
                whole = gain_table.parent / f"model_spectrum_{corner}.csv"
                write(whole, header, rows)
                frequency = header.index("frequency_hz")
                rows = [row for row in rows if float(row[frequency]) > 0 and float(row[frequency]) % TONE == 0]
            write(results / f"{record}_{corner}.csv", header, rows)
            if record == "gain_cm":
                vic, error = header.index("vic_v"), header.index("gain_error_pct")
                gains += [[corner, row[vic], row[error]] for row in rows]

    # the datasheet's gain plot: one row per corner and common mode
    gain_table.parent.mkdir(parents=True, exist_ok=True)
    gain_table.write_text(NOTE + "corner,vic_v,gain_error_pct\n" + "".join(",".join(r) + "\n" for r in gains))
    print(f"collect: {gain_table} ({len(gains)} rows)")
    for line in missing:
        print(f"collect: missing {line}", file=sys.stderr)
    return not missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pbmodel.collect", description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding one signoff sim --out folder per corner")
    parser.add_argument("results", type=Path, help="folder for the per-corner records")
    parser.add_argument("gain_table", type=Path, help="CSV of gain error against input common mode")
    args = parser.parse_args(argv)
    return 0 if collect(args.runs, args.results, args.gain_table) else 1


if __name__ == "__main__":
    sys.exit(main())
