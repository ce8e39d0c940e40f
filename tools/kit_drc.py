#!/usr/bin/env python3
"""Kit DRC deck on a GDS"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb


def say(text):
    print(f"kit_drc: {text}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--out", default=None, help="folder for the report, default beside the GDS")
    args = parser.parse_args()

    gds = Path(args.gds).resolve()
    if not gds.is_file():
        say(f"{gds} is missing")
        return 1
    pdk = os.environ.get("PDK_ROOT")
    deck = Path(pdk or "", "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc")
    if not pdk or not deck.is_file():
        say(f"the kit's DRC deck is not at {deck}")
        return 1
    out = Path(args.out or gds.parent / f"{args.top}_drc").resolve()
    out.mkdir(parents=True, exist_ok=True)
    report = out / "drc.lyrdb"
    report.unlink(missing_ok=True)

    # Run the whole deck flat on one thread, the kit's default rule set
    say(f"running {deck.name} on {gds.name}, top cell {args.top}")
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={args.top}", "-rd", "threads=1", "-rd", "run_mode=flat",
               "-rd", "no_recommended=false", "-rd", f"log={out / 'drc.log'}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        say(f"klayout ended with status {result.returncode} and no report")
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        return 1

    # Count the violations of each rule
    database = rdb.ReportDatabase("drc")
    database.load(str(report))
    counts = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
    for rule, count in sorted(counts.items()):
        say(f"{rule}: {count}")
    total = sum(counts.values())
    say(f"{total} violations in {args.top}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
