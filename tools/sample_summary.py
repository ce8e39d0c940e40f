#!/usr/bin/env python3
"""Mismatch samples of one row"""
import argparse
import csv
import sys

import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the per-sample figures of one row in a values.csv.")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("row")
    parser.add_argument("--min", type=float, help="lower limit that each sample is held to")
    parser.add_argument("--max", type=float, help="upper limit that each sample is held to")
    args = parser.parse_args(argv)

    # read the samples of the row
    try:
        with open(args.values, newline="") as handle:
            rows = [r for r in csv.DictReader(handle) if r["row"] == args.row and "sample" in r["where"]]
        values = np.array([float(r["value"]) for r in rows])
    except (OSError, KeyError, ValueError) as error:
        print(f"sample_summary: can't read {args.values}: {error}", file=sys.stderr)
        return 1
    if values.size == 0 or not np.all(np.isfinite(values)):
        print(f"sample_summary: no finite samples of {args.row} in {args.values}", file=sys.stderr)
        return 1

    # worst, spread and count within the limit
    unit = rows[0]["unit"]
    print(f"{args.row}: {values.size} samples, mean {values.mean():.4g} {unit}, sigma {values.std(ddof=1):.4g} {unit}")
    print(f"{args.row}: least {values.min():.4g} {unit} ({rows[int(values.argmin())]['where']}),"
          f" greatest {values.max():.4g} {unit} ({rows[int(values.argmax())]['where']})")
    if args.min is not None or args.max is not None:
        met = np.ones(values.size, dtype=bool)
        if args.min is not None:
            met &= values >= args.min
        if args.max is not None:
            met &= values <= args.max
        print(f"{args.row}: {int(met.sum())} of {values.size} samples within the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
