#!/usr/bin/env python3
"""Wide-line metal spacing"""
import math
import sys
from collections import defaultdict

import klayout.db as db

from gds_flat import CheckError, flat, load_top, plural, run_rule

TITLE = "wide spacing"

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, metal, wider than, space at least, parallel run above (um)
RULES = [("M1.e", "Metal1", 0.30, 0.22, 1.0),
         ("M1.f", "Metal1", 10.0, 0.60, 10.0)]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0),
              (f"M{number}.f", f"Metal{number}", 10.0, 0.60, 10.0)]
RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


def say(text):
    print(f"{TITLE}: {text}", flush=True)


def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def runs_along_edges(pairs):
    # Merge the facing stretches on each wide edge line, so a neighbour with a
    # jog counts as one run rather than as several short ones.
    lines = defaultdict(list)
    for pair in pairs:
        edge = pair.first
        dx, dy, _ = key = line_key(edge)
        start = edge.p1.x * dx + edge.p1.y * dy
        end = edge.p2.x * dx + edge.p2.y * dy
        lines[key].append((start, end, pair))

    runs = []
    for (dx, dy, _), stretches in lines.items():
        scale = math.hypot(dx, dy)
        stretches.sort(key=lambda item: item[0])
        current = None
        for start, end, pair in stretches:
            if current and start <= current[1]:
                current[1] = max(current[1], end)
                current[2].append(pair)
            else:
                current = [start, end, [pair]]
                runs.append((scale, current))
    return [((end - start) / scale, members) for scale, (start, end, members) in runs]


def check_rule(metal, wider, space, run, dbu):
    half = round(wider / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()

    # pair wide edges with any metal edge facing them closer than the space
    pairs = wide_edges.separation_check(metal.edges(), round(space / dbu), False,
                                        db.Edges.Projection, None, None, None)

    # keep runs above the limit and merge their markers
    flagged = []
    for length, members in runs_along_edges(pairs.each()):
        if length > run / dbu:
            flagged += [(pair, length) for pair in members]
    markers = db.Region([pair.polygon(0) for pair, _ in flagged]).merged()

    violations = []
    for piece in markers.each():
        box = piece.bbox()
        inside = [(pair, length) for pair, length in flagged
                  if box.contains(pair.bbox().p1) and box.contains(pair.bbox().p2)]
        gap = min(pair.distance() for pair, _ in inside) * dbu
        longest = max(length for _, length in inside) * dbu
        violations.append((box, gap, longest))
    return wide.count(), violations


def check(path, top_name):
    say(f"reading {path}")
    layout, top = load_top(path, top_name)
    dbu = layout.dbu
    say(f"top cell {top.name}, database unit {dbu * 1000:g} nm")

    # load metals and insist on at least one
    metals = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    for name, layer in METALS.items():
        say(f"{name} ({layer[0]}/{layer[1]}): {plural(metals[name].count(), 'polygon')}")
    if all(region.is_empty() for region in metals.values()):
        raise CheckError("no shapes on Metal1 to Metal5 or TopMetal2, nothing to measure")

    # measure each rule
    total = 0
    checked = 0
    for rule, name, wider, space, run in RULES:
        if metals[name].is_empty():
            continue
        checked += 1
        wide, violations = check_rule(metals[name], wider, space, run, dbu)
        say(f"{rule}: {name} wider than {wider:g} um in {plural(wide, 'place')}, space {space:g} um"
            f" over runs above {run:g} um, {plural(len(violations), 'violation')}")
        for box, gap, length in violations:
            say(f"violation {rule}: space {gap:.3f} um over a run of {length:.3f} um"
                f" at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        total += len(violations)
    return total, checked


def main(argv=None):
    return run_rule(argv, "Measure the wide-line spacing rules on Metal1 to Metal5 and TopMetal2.", check, say, "rule", " measured")


if __name__ == "__main__":
    sys.exit(main())
