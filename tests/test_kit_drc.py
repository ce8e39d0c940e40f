"""Known-answer tests of the kit DRC wrapper"""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "kit_drc.py"
METAL4 = (50, 0)


def write_pair(path, gap_um):
    # two Metal4 plates 2 x 1 um, side by side with the given space
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    layer = layout.layer(*METAL4)
    top.shapes(layer).insert(db.DBox(0, 0, 2, 1))
    top.shapes(layer).insert(db.DBox(2 + gap_um, 0, 4 + gap_um, 1))
    layout.write(str(path))


def run(gds, out):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "pair", "--out", str(out)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def test_space_at_the_rule_passes(tmp_path):
    write_pair(tmp_path / "clean.gds", 1.0)
    status, out = run(tmp_path / "clean.gds", tmp_path / "clean")
    assert status == 0
    assert "kit_drc: 0 violations in pair" in out


def test_space_below_the_rule_fails(tmp_path):
    write_pair(tmp_path / "close.gds", 0.1)
    status, out = run(tmp_path / "close.gds", tmp_path / "close")
    assert status == 1
    assert "kit_drc: M4.b: 1" in out
    assert "kit_drc: 1 violations in pair" in out


def test_missing_gds_fails(tmp_path):
    status, out = run(tmp_path / "absent.gds", tmp_path / "absent")
    assert status == 1
    assert "is missing" in out
