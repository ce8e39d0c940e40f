"""Flat GDS reading for the kit-rule scripts"""
import argparse
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def plural(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def load_top(path, top_name):
    # read the stream
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from None

    # pick the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell named {top_name}")
        return layout, top
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def run_rule(argv, description, check, say, noun, tail="", flags=()):
    # command line shared by the rule scripts: exit 1 on a violation, 2 when the check can't run;
    # each flag is (name, help) and reaches the check as a keyword
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    for name, text in flags:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, action="store_true", help=text)
    args = parser.parse_args(argv)
    try:
        violations, measured = check(args.gds, args.top, **{name: getattr(args, name) for name, _ in flags})
    except CheckError as error:
        say(f"FAILED, check did not run: {error}")
        return 2
    say(f"{plural(violations, 'violation')} in {plural(measured, noun)}{tail}")
    return 1 if violations else 0
