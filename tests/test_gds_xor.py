"""Known-answer tests of the GDS comparison"""
import klayout.db as db

from test_kit_rules import METAL1, NWELL, load, write_gds

XOR = load("gds_xor")


def labelled(path, text, x):
    # one Metal1 box with a label on it
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(*METAL1)
    top.shapes(index).insert(db.DBox(0, 0, 2, 1))
    top.shapes(index).insert(db.DText(text, db.DTrans(x, 0.5)))
    layout.write(str(path))
    return path


def test_same_shapes_compare_identical(tmp_path, capsys):
    shapes = {METAL1: [(0, 0, 2, 1)], NWELL: [(0, 0, 5, 5)]}
    first = write_gds(tmp_path / "a.gds", shapes)
    second = write_gds(tmp_path / "b.gds", {NWELL: [(0, 0, 5, 2.5), (0, 2.5, 5, 5)], METAL1: [(0, 0, 2, 1)]})
    assert XOR.main([str(first), str(second)]) == 0
    assert "2 layers and 0 labels compared, the files are identical" in capsys.readouterr().out


def test_moved_box_differs_by_its_area(tmp_path, capsys):
    first = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 2, 1)]})
    second = write_gds(tmp_path / "b.gds", {METAL1: [(0.005, 0, 2.005, 1)]})
    assert XOR.main([str(first), str(second)]) == 1
    out = capsys.readouterr().out
    assert "layer 8/0: 2 polygons, 0.0100 um2" in out


def test_missing_layer_on_one_side_differs(tmp_path, capsys):
    first = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 2, 1)], NWELL: [(0, 0, 1, 1)]})
    second = write_gds(tmp_path / "b.gds", {METAL1: [(0, 0, 2, 1)]})
    assert XOR.main([str(second), str(first)]) == 1
    assert "layer 31/0: 1 polygons, 1.0000 um2" in capsys.readouterr().out


def test_moved_label_differs(tmp_path, capsys):
    first = labelled(tmp_path / "a.gds", "vbn", 1.0)
    second = labelled(tmp_path / "b.gds", "vbn", 1.5)
    assert XOR.main([str(first), str(second)]) == 1
    out = capsys.readouterr().out
    assert "only in the first file" in out and "only in the second file" in out


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    first = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 2, 1)]})
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    assert XOR.main([str(first), str(tmp_path / "none.gds")]) == 2
    assert XOR.main([str(first), str(garbled)]) == 2
    assert "check did not run" in capsys.readouterr().out
