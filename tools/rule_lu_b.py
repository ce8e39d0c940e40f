#!/usr/bin/env python3
"""LU.b substrate tie distance"""
import math
import sys

import klayout.db as db

from gds_flat import CheckError, flat, load_top, run_rule

RULE = "LU.b"
REACH_UM = 20.0
CIRCLE_POINTS = 360

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def say(text):
    print(f"{RULE}: {text}", flush=True)


def circle(radius):
    # Keep every vertex on the circle so the grown ties never reach past the
    # true radius. The chord sag at 360 points is below 1 nm at 20 um.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else ((point.x - ax) * dx + (point.y - ay) * dy) / span
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def farthest_corner(piece, tie_edges):
    return max(min(segment_distance(point, edge) for edge in tie_edges)
               for point in piece.each_point_hull())


def check(path, top_name, no_nplus=False):
    say(f"reading {path}")
    layout, top = load_top(path, top_name)
    dbu = layout.dbu
    say(f"top cell {top.name}, database unit {dbu * 1000:g} nm")

    # derive N+ active and substrate ties outside wells
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if activ.is_empty():
        raise CheckError("no Activ (1/0) shapes, nothing to measure")
    say(f"{nplus.count()} N+ areas and {ties.count()} substrate ties outside NWell")
    if nplus.is_empty():
        if no_nplus:
            say("no N+ active outside NWell, as declared for this cell")
            return 0, 0
        raise CheckError("no N+ active outside NWell, nothing to measure")
    if ties.is_empty():
        raise CheckError(f"{nplus.count()} N+ areas but no substrate tie (Activ with pSD outside NWell)")

    # grow ties by the reach and keep what N+ lies beyond
    reach = round(REACH_UM / dbu)
    covered = (ties.minkowski_sum(circle(reach)) + ties).merged()
    beyond = nplus - covered
    say(f"measuring every point of N+ against ties grown by {REACH_UM:g} um")

    # report each uncovered part
    tie_edges = list(ties.edges().each())
    violations = 0
    for piece in beyond.each():
        box = piece.bbox()
        distance = farthest_corner(piece, tie_edges) * dbu
        violations += 1
        say(f"violation: N+ at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um lies beyond"
            f" {REACH_UM:g} um, farthest corner {distance:.3f} um from a tie")
    return violations, nplus.count()


def main(argv=None):
    return run_rule(argv, "Measure LU.b: every part of N+ active outside NWell within 20 um of a substrate tie.", check, say, "N+ area",
                    flags=[("no_nplus", "the cell is declared to hold no N+ active outside NWell, so none is no error; any N+ found is still measured")])


if __name__ == "__main__":
    sys.exit(main())
