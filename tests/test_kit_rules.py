"""Known-answer tests of the LU.b and wide-spacing scripts"""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)

BOX = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) um")


def load(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LU_B = load("rule_lu_b")
WIDE = load("rule_wide_space")


def write_gds(path, shapes, child=None):
    """Write boxes given in um as {(layer, datatype): [(x1, y1, x2, y2), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if child:
        cell_shapes, transform = child
        cell = layout.create_cell("child")
        for layer, boxes in cell_shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
    layout.write(str(path))
    return path


def run(module, capsys, *argv):
    status = module.main([str(arg) for arg in argv])
    out = capsys.readouterr().out
    print(out)
    return status, out.strip().splitlines()


def boxes_reported(lines):
    return [tuple(float(v) for v in match.groups())
            for match in map(BOX.search, lines) if match]


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def near(box, expected, tolerance=0.002):
    return all(abs(a - b) <= tolerance for a, b in zip(box, expected))


# LU.b

TIE = [(0, 0, 1, 1)]


def lu_layout(tmp_path, nplus, ties=TIE, extra=None):
    shapes = {ACTIV: list(nplus) + list(ties), PSD: list(ties)}
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    return write_gds(tmp_path / "lu.gds", shapes)


@pytest.mark.parametrize("far, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_distance(tmp_path, capsys, far, violations):
    gds = lu_layout(tmp_path, [(1 + far - 0.5, 0, 1 + far, 1)])
    status, lines = run(LU_B, capsys, gds)
    assert status == (1 if violations else 0)
    assert lines[-1] == f"LU.b: {count(violations, 'violation')} in 1 N+ area"
    if violations:
        assert near(boxes_reported(lines)[0], (21.0, 0, 21.1, 1))
        assert "farthest corner 20.100 um" in lines[-2]


def test_lu_b_large_area_partly_beyond(tmp_path, capsys):
    gds = lu_layout(tmp_path, [(3, 0, 31, 1)])
    status, lines = run(LU_B, capsys, gds)
    assert status == 1
    assert lines[-1] == "LU.b: 1 violation in 1 N+ area"
    assert near(boxes_reported(lines)[0], (21.0, 0, 31.0, 1))
    assert "farthest corner 30.000 um" in lines[-2]


@pytest.mark.parametrize("across, up, violations", [
    (14.0, 14.0, 0), (14.5, 14.5, 1), (18.4, 7.5, 0), (19.0, 7.5, 1)])
def test_lu_b_oblique_distance_is_euclidean(tmp_path, capsys, across, up, violations):
    # Far corners 19.80, 20.51, 19.87 and 20.42 um from the tie corner. Ties grown
    # as squares or octagons pass the second and fourth, each leg being short.
    right, top = 1 + across, 1 + up
    gds = lu_layout(tmp_path, [(right - 0.5, top - 0.5, right, top)])
    status, lines = run(LU_B, capsys, gds)
    assert status == (1 if violations else 0)
    assert lines[-1] == f"LU.b: {count(violations, 'violation')} in 1 N+ area"


@pytest.mark.parametrize("layer, violations", [
    (NWELL, 0), ((7, 21), 0), ((46, 21), 0), ((7, 0), 1), ((31, 2), 1)])
def test_lu_b_cover_layers(tmp_path, capsys, layer, violations):
    # NWell, nSD block and PWell block take Activ out of N+, nSD drawing and NWell pin do not
    gds = lu_layout(tmp_path, [(3, 0, 4, 1), (40, 0, 41, 1)], extra={layer: [(39, -1, 42, 2)]})
    status, lines = run(LU_B, capsys, gds)
    assert status == (1 if violations else 0)
    assert lines[-1] == f"LU.b: {count(violations, 'violation')} in {count(1 + violations, 'N+ area')}"


@pytest.mark.parametrize("in_well, violations", [(False, 0), (True, 1)])
def test_lu_b_pplus_in_nwell_is_no_tie(tmp_path, capsys, in_well, violations):
    extra = {NWELL: [(42.5, -1, 45, 2)]} if in_well else {}
    gds = lu_layout(tmp_path, [(40, 0, 41, 1)], ties=TIE + [(43, 0, 44, 1)], extra=extra)
    status, lines = run(LU_B, capsys, gds)
    assert status == (1 if violations else 0)
    assert lines[-1] == f"LU.b: {count(violations, 'violation')} in 1 N+ area"


def test_lu_b_tie_in_placed_cell(tmp_path, capsys):
    # Rotated by 90 degrees and moved, the tie lands at x 99..100 um.
    shapes = {ACTIV: [(119.4, 0, 119.9, 1)]}
    child = ({ACTIV: TIE, PSD: TIE}, db.DCplxTrans(1, 90, False, 100, 0))
    gds = write_gds(tmp_path / "lu.gds", shapes, child)
    status, lines = run(LU_B, capsys, gds)
    assert status == 0
    assert lines[-1] == "LU.b: 0 violations in 1 N+ area"


@pytest.mark.parametrize("shapes, message", [
    ({ACTIV: [(3, 0, 4, 1)]}, "no substrate tie"),
    ({ACTIV: [(3, 0, 4, 1), (6, 0, 7, 1)], PSD: [(6, 0, 7, 1)], NWELL: [(5, -1, 8, 2)]}, "no substrate tie"),
    ({ACTIV: TIE, PSD: TIE}, "no N+ active"),
    ({METAL1: TIE}, "no Activ"),
])
def test_lu_b_missing_layers_fail(tmp_path, capsys, shapes, message):
    gds = write_gds(tmp_path / "lu.gds", shapes)
    status, lines = run(LU_B, capsys, gds)
    assert status == 2
    assert "did not run" in lines[-1] and message in lines[-1]


def test_lu_b_declared_without_nplus_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "lu.gds", {ACTIV: TIE, PSD: TIE})
    status, lines = run(LU_B, capsys, gds, "--no-nplus")
    assert status == 0
    assert lines[-1] == "LU.b: 0 violations in 0 N+ areas"


def test_lu_b_declared_without_nplus_still_measures(tmp_path, capsys):
    gds = write_gds(tmp_path / "lu.gds", {ACTIV: [(30, 0, 31, 1)] + TIE, PSD: TIE})
    status, lines = run(LU_B, capsys, gds, "--no-nplus")
    assert status == 1


# Wide-line spacing

def pair_layout(tmp_path, layer, width, space, run, neighbour=0.2, length=None):
    """Wide line along x from 0, and a neighbour above it centred on the line."""
    length = length or run + 4
    start = (length - run) / 2
    shapes = {layer: [(0, 0, length, width),
                      (start, width + space, start + run, width + space + neighbour)]}
    return write_gds(tmp_path / "wide.gds", shapes), (start, width, start + run, width + space)


def expect_wide(capsys, gds, gap, violations, rule=None):
    status, lines = run(WIDE, capsys, gds)
    assert status == (1 if violations else 0)
    assert re.fullmatch(rf"wide spacing: {count(violations, 'violation')} in \d+ rules? measured", lines[-1])
    reported = boxes_reported(lines)
    assert len(reported) == violations
    if violations:
        assert near(reported[0], gap)
        assert any(line.startswith(f"wide spacing: violation {rule}:") for line in lines)
    return lines


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_metal1_space(tmp_path, capsys, space, violations):
    gds, gap = pair_layout(tmp_path, METAL1, 0.5, space, 5)
    lines = expect_wide(capsys, gds, gap, violations, "M1.e")
    if violations:
        assert any(f"space {space:.3f} um over a run of 5.000 um" in line for line in lines)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.32, 1)])
def test_metal1_narrow_line(tmp_path, capsys, width, violations):
    gds, gap = pair_layout(tmp_path, METAL1, width, 0.19, 5)
    expect_wide(capsys, gds, gap, violations, "M1.e")


@pytest.mark.parametrize("run_length, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_short_run(tmp_path, capsys, run_length, violations):
    gds, gap = pair_layout(tmp_path, METAL1, 0.5, 0.19, run_length)
    expect_wide(capsys, gds, gap, violations, "M1.e")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("space, violations", [(0.25, 0), (0.23, 1)])
def test_metaln_space(tmp_path, capsys, number, space, violations):
    gds, gap = pair_layout(tmp_path, METALN[number - 2], 0.5, space, 5)
    expect_wide(capsys, gds, gap, violations, f"M{number}.e")


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.41, 1)])
def test_metal3_narrow_line(tmp_path, capsys, width, violations):
    # A 0.39 um line is wide on Metal1 but not on Metal3.
    gds, gap = pair_layout(tmp_path, METALN[1], width, 0.22, 5)
    expect_wide(capsys, gds, gap, violations, "M3.e")


@pytest.mark.parametrize("run_length, violations", [(0.9, 0), (1.1, 1)])
def test_metal3_short_run(tmp_path, capsys, run_length, violations):
    gds, gap = pair_layout(tmp_path, METALN[1], 0.5, 0.22, run_length)
    expect_wide(capsys, gds, gap, violations, "M3.e")


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METALN[2], "M4.f")])
@pytest.mark.parametrize("width, space, run_length, violations", [
    (12, 0.61, 12, 0), (12, 0.59, 12, 1),
    (10.0, 0.5, 12, 0), (10.2, 0.5, 12, 1),
    (12, 0.5, 9.9, 0), (12, 0.5, 10.1, 1)])
def test_ten_micron_rule(tmp_path, capsys, layer, rule, width, space, run_length, violations):
    gds, gap = pair_layout(tmp_path, layer, width, space, run_length, neighbour=1)
    expect_wide(capsys, gds, gap, violations, rule)


@pytest.mark.parametrize("width, space, run_length, violations", [
    (6, 5.1, 55, 0), (6, 4.9, 55, 1),
    (5.0, 3, 55, 0), (5.2, 3, 55, 1),
    (6, 3, 49.9, 0), (6, 3, 50.1, 1)])
def test_topmetal2(tmp_path, capsys, width, space, run_length, violations):
    gds, gap = pair_layout(tmp_path, TOPMETAL2, width, space, run_length, neighbour=3)
    expect_wide(capsys, gds, gap, violations, "TM2.bR")


def test_notch_in_one_polygon(tmp_path, capsys):
    # A U shape whose wide arm faces its own narrow arm 0.2 um away.
    shapes = {METAL1: [(0, 0, 6, 0.5), (0, 0.5, 0.5, 1.0), (0, 0.7, 6, 0.9)]}
    gds = write_gds(tmp_path / "wide.gds", shapes)
    expect_wide(capsys, gds, (0.5, 0.5, 6, 0.7), 1, "M1.e")


def test_jogged_neighbour_is_one_run(tmp_path, capsys):
    # Two 0.8 um stretches at 0.19 and 0.20 um make one 1.6 um run.
    shapes = {METAL1: [(0, 0, 10, 1), (2, 1.19, 2.8, 1.5), (2.8, 1.2, 3.6, 1.5)]}
    gds = write_gds(tmp_path / "wide.gds", shapes)
    lines = expect_wide(capsys, gds, (2, 1, 3.6, 1.2), 1, "M1.e")
    assert any("space 0.190 um over a run of 1.600 um" in line for line in lines)


def test_wide_no_metal_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "wide.gds", {ACTIV: TIE, (126, 0): TIE})
    status, lines = run(WIDE, capsys, gds)
    assert status == 2
    assert "did not run" in lines[-1] and "nothing to measure" in lines[-1]


# Unusable input

def bad_inputs(tmp_path):
    good = write_gds(tmp_path / "good.gds", {ACTIV: TIE, PSD: TIE, METAL1: TIE})
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:60])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    no_cell = tmp_path / "nocell.gds"
    db.Layout().write(str(no_cell))
    two_tops = tmp_path / "twotops.gds"
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(two_tops))
    return {
        "missing": ([tmp_path / "missing.gds"], "no GDS file"),
        "garbage": ([garbage], "can't read"),
        "truncated": ([truncated], "can't read"),
        "empty": ([empty], "is empty"),
        "no top cell": ([no_cell], "no top cell"),
        "two top cells": ([two_tops], "several top cells"),
        "unknown top cell": ([good, "nosuch"], "no cell named nosuch"),
    }


@pytest.mark.parametrize("module", [LU_B, WIDE], ids=["lu_b", "wide_space"])
@pytest.mark.parametrize("case", ["missing", "garbage", "truncated", "empty",
                                  "no top cell", "two top cells", "unknown top cell"])
def test_unusable_input_fails(tmp_path, capsys, module, case):
    argv, message = bad_inputs(tmp_path)[case]
    status, lines = run(module, capsys, *argv)
    assert status == 2
    assert "FAILED, check did not run" in lines[-1] and message in lines[-1]


# Command line

@pytest.mark.parametrize("script, shapes, code", [
    ("rule_lu_b.py", {ACTIV: TIE + [(3, 0, 4, 1)], PSD: TIE}, 0),
    ("rule_lu_b.py", {ACTIV: TIE + [(30, 0, 31, 1)], PSD: TIE}, 1),
    ("rule_wide_space.py", {METAL1: [(0, 0, 5, 0.5), (0, 0.73, 5, 0.93)]}, 0),
    ("rule_wide_space.py", {METAL1: [(0, 0, 5, 0.5), (0, 0.71, 5, 0.91)]}, 1),
    ("rule_wide_space.py", None, 2)])
def test_exit_status(tmp_path, script, shapes, code):
    gds = write_gds(tmp_path / "cli.gds", shapes) if shapes else tmp_path / "missing.gds"
    result = subprocess.run([sys.executable, str(TOOLS / script), str(gds), "top"],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == code
