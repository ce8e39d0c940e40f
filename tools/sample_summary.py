#!/usr/bin/env python3
"""Mismatch samples of one bench figure"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


def read_samples(folder, name):
    # one run folder a sample, each with the bench's 'name = value' line in its run.log, or in
    # its post.log where the bench's post script computes the figure
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    runs = sorted(Path(folder).glob("*sample_*/run.log"),
                  key=lambda p: int(re.search(r"sample_(\d+)", p.parent.name).group(1)))
    values, missing = {}, []
    for log in runs:
        post = log.with_name("post.log")
        text = log.read_text(errors="replace")
        if post.exists():
            text += "\n" + post.read_text(errors="replace")
        found = pattern.findall(text)
        try:
            value = float(found[-1]) if found else math.nan
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            values[log.parent.name] = value
        else:
            missing.append(log.parent.name)
    return values, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise one figure over the sample runs of a signoff sim bench.")
    parser.add_argument("folder", help="the bench's run folder, spec/BENCH of a signoff sim run")
    parser.add_argument("name", help="the figure, as the bench prints it: NAME = VALUE")
    parser.add_argument("--min", type=float, help="lower limit that each sample is held to")
    parser.add_argument("--max", type=float, help="upper limit that each sample is held to")
    args = parser.parse_args(argv)

    values, missing = read_samples(args.folder, args.name)
    total = len(values) + len(missing)
    if total == 0:
        print(f"sample_summary: no sample runs in {args.folder}", file=sys.stderr)
        return 1
    for where in missing:
        print(f"{args.name}: {where} gave no value (its run failed)")
    if len(values) < 2:
        print(f"sample_summary: {len(values)} of {total} samples gave {args.name}, too few to summarise", file=sys.stderr)
        return 1

    # worst, spread and count within the limit; a sample without a value is not within it
    names = list(values)
    figures = np.array([values[n] for n in names])
    print(f"{args.name}: {total} samples, {figures.size} with a value, mean {figures.mean():.4g},"
          f" sigma {figures.std(ddof=1):.4g}")
    print(f"{args.name}: least {figures.min():.4g} ({names[int(figures.argmin())]}),"
          f" greatest {figures.max():.4g} ({names[int(figures.argmax())]})")
    if args.min is not None or args.max is not None:
        met = np.ones(figures.size, dtype=bool)
        if args.min is not None:
            met &= figures >= args.min
        if args.max is not None:
            met &= figures <= args.max
        print(f"{args.name}: {int(met.sum())} of {total} samples within the limit")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
