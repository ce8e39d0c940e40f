"""Known-answer tests of the datasheet plots' readers"""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from pbmeas import __main__ as post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = "row,where,value,unit,netlist\n"
CELLS = "* The cells of bench {bench}\n* pb_input, extracted by Magic\n"

# closed loop and loop gain of tests/cases/make_cases.py
BANDWIDTH = 12e3
LOOP = (2000.0, 10.0, 40e3)
# rising step of 100 mV with a 10 us time constant at 100 us, settled to 1 mV
SETTLE = 10e-6 * math.log(100)


def load():
    sys.path.insert(0, str(ROOT / "tools"))
    spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "tools" / "plot_datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load()


def place(run, source, bench, corner="tt", start=None):
    folder = run / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / f"{bench}.raw", folder)
    (folder / "cells.spice").write_text(CELLS.format(bench=bench))
    if start is not None:
        (folder / "post.log.cmd").write_text(f"cd /x && bash -c 'python3 -m pbmeas {bench} --start {start}'\n")
    return folder


def record(run, monkeypatch, capsys, folder, bench, figure, row, corner="tt", *argv):
    # write the row into values.csv as the sign-off run does, from pbmeas's own output
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench, *argv]) == 0
    out = capsys.readouterr().out
    value = dict(line.split(" = ") for line in out.splitlines())[figure]
    values = run / "values.csv"
    if not values.exists():
        values.write_text(HEADER)
    with values.open("a") as handle:
        handle.write(f"{row},{corner},{value},unit,schematic\n")


def loop_answer():
    gain, p1, p2 = LOOP
    freq = np.logspace(2, 6, 200001)
    loop = gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    k = np.argmin(abs(abs(loop) - 1))
    return freq[k], 180 + math.degrees(np.angle(loop[k]))


# missing and garbled inputs
def test_missing_raw_fails(tmp_path, capsys):
    (tmp_path / "values.csv").write_text(HEADER + "bandwidth,tt,12,kHz,schematic\n")
    with pytest.raises(plots.InputError, match=r"closed_loop/tt/closed_loop.raw"):
        plots.closed_loop_curves(tmp_path, ["tt"], tmp_path / "values.csv")

    status = plots.main(["closed_loop", "--run", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "out")])
    assert status == 1
    assert "closed_loop.raw" in capsys.readouterr().err
    assert not (tmp_path / "out" / "closed_loop.png").exists()


def test_truncated_raw_fails(cases, tmp_path):
    place(tmp_path, cases / "truncated", "wake", start="100e-6")
    (tmp_path / "values.csv").write_text(HEADER + "wake_time,tt,46,us,schematic\n")
    with pytest.raises(plots.InputError, match="wake.raw"):
        plots.settle_curves(tmp_path, "wake", ["tt"], tmp_path / "values.csv")


@pytest.mark.parametrize("line, reason", [
    ("bandwidth,tt,fast,kHz,schematic", "not a number"),
    ("bandwidth,tt,12,kHz", "4 fields"),
    ("bandwidth,tt,nan,kHz,schematic", "not finite"),
])
def test_garbled_values_line_fails(tmp_path, line, reason):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "bandwidth,slow_cold,19.4,kHz,schematic\n" + line + "\n")
    with pytest.raises(plots.InputError, match=f"values.csv, line 3: .*{reason}"):
        plots.read_values(values)


def test_values_without_header_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("bandwidth,tt,12,kHz,schematic\n")
    with pytest.raises(plots.InputError, match="first line"):
        plots.read_values(values)


def test_raw_from_another_run_fails(cases, tmp_path):
    place(tmp_path, cases / "one_pole", "closed_loop")
    (tmp_path / "values.csv").write_text(HEADER + "bandwidth,tt,15,kHz,schematic\n")
    with pytest.raises(plots.InputError, match="not come from the same run"):
        plots.closed_loop_curves(tmp_path, ["tt"], tmp_path / "values.csv")


def test_missing_event_time_fails(cases, tmp_path, monkeypatch, capsys):
    folder = place(tmp_path, cases / "rise", "wake")
    record(tmp_path, monkeypatch, capsys, folder, "wake", "settle_us", "wake_time", "tt", "--start", "100e-6")
    with pytest.raises(plots.InputError, match="post.log.cmd"):
        plots.settle_curves(tmp_path, "wake", ["tt"], tmp_path / "values.csv")


# known answers
def test_one_pole_bandwidth_marked(cases, tmp_path, monkeypatch, capsys):
    folder = place(tmp_path, cases / "one_pole", "closed_loop")
    record(tmp_path, monkeypatch, capsys, folder, "closed_loop", "bw_khz", "bandwidth")
    [(corner, freq, gain_db, bandwidth)] = plots.closed_loop_curves(tmp_path, ["tt"], tmp_path / "values.csv")
    assert corner == "tt"
    assert bandwidth == pytest.approx(BANDWIDTH, rel=0.01)
    assert gain_db[0] == pytest.approx(0, abs=1e-3)
    assert plots.netlist_label(tmp_path, "closed_loop", ["tt"]) == "pb_input extracted"


def test_drawn_channel_named_before_its_leaves(tmp_path):
    folder = tmp_path / "closed_loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench closed_loop\n* pb_bias, extracted by Magic\n"
                                        + "x\n" * 50 + "* pb_channel, extracted by Magic\n")
    assert plots.netlist_label(tmp_path, "closed_loop", ["tt"]) == "drawn channel extracted"


@pytest.mark.parametrize("bench, row", [("loop_dm", "phase_margin_dm"), ("loop_cm", "phase_margin_cm")])
def test_two_pole_margin_marked(cases, tmp_path, monkeypatch, capsys, bench, row):
    f_unity, margin = loop_answer()
    folder = place(tmp_path, cases / "two_pole", bench)
    record(tmp_path, monkeypatch, capsys, folder, bench, "pm_deg", row)
    [(_, freq, gain_db, phase, found_unity, found_margin)] = plots.loop_curves(
        tmp_path, bench, ["tt"], tmp_path / "values.csv")
    assert found_unity == pytest.approx(f_unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert gain_db[0] == pytest.approx(20 * math.log10(LOOP[0]), abs=0.1)
    assert phase[0] == pytest.approx(0, abs=10)


def test_rise_settling_marked(cases, tmp_path, monkeypatch, capsys):
    folder = place(tmp_path, cases / "rise", "wake", start="100e-6")
    record(tmp_path, monkeypatch, capsys, folder, "wake", "settle_us", "wake_time", "tt", "--start", "100e-6")
    [(_, time, differential, start, settle)] = plots.settle_curves(tmp_path, "wake", ["tt"], tmp_path / "values.csv")
    assert start == pytest.approx(100e-6)
    assert settle == pytest.approx(SETTLE, rel=0.01)
    assert differential[-1] == pytest.approx(0.1, rel=1e-3)


def test_histogram_counts():
    values, folders = plots.sample_values(CASES / "cmrr_samples" / "values.csv", "cmrr")
    counts, edges = plots.histogram(values, 2.0)
    assert list(counts) == [1, 1, 2, 1, 0, 1]
    assert list(edges) == [30, 32, 34, 36, 38, 40, 42]
    assert folders[0] == "tt_sample_1"


def test_gain_cm_reader():
    curves = plots.read_gain_cm([CASES / "gain_cm.csv"])
    assert list(curves) == ["tt", "slow_cold", "slow_hot", "fast_hot"]
    vic, error = curves["slow_hot"]
    assert list(vic) == [0.35, 0.40, 0.45]
    assert list(error) == [0.30, 0.03, 0.33]


def test_gain_cm_corner_from_file_name(tmp_path):
    path = tmp_path / "gain_cm_fast_hot.csv"
    path.write_text("vic_v,gain_error_pct\n0.45,0.9\n0.35,0.8\n")
    vic, error = plots.read_gain_cm([path])["fast_hot"]
    assert list(vic) == [0.35, 0.45]


def test_missing_gain_cm_fails(tmp_path, capsys):
    missing = tmp_path / "model" / "gain_cm.csv"
    assert plots.main(["gain_cm", "--gain-cm", str(missing), "--out", str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert "gain_cm.csv: no such" in err
    assert not (tmp_path / "out" / "gain_cm.png").exists()


def test_drawn_png_is_marked(cases, tmp_path, monkeypatch, capsys):
    folder = place(tmp_path, cases / "one_pole", "closed_loop")
    record(tmp_path, monkeypatch, capsys, folder, "closed_loop", "bw_khz", "bandwidth")
    out = tmp_path / "out"
    assert plots.main(["closed_loop", "--run", str(tmp_path), "--corners", "tt", "--out", str(out)]) == 0
    assert "closed_loop: wrote" in capsys.readouterr().out
    png = (out / "closed_loop.png").read_bytes()
    assert b"Generated by tools/plot_datasheet.py" in png
    assert len(png) < 100_000
