"""Known-answer tests of the mismatch sample summary"""
import importlib.util
from pathlib import Path

TOOLS = Path(__file__).resolve().parent.parent / "tools"


def load():
    spec = importlib.util.spec_from_file_location("sample_summary", TOOLS / "sample_summary.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_runs(folder, logs):
    for sample, text in logs.items():
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_figures_and_count(tmp_path, capsys):
    write_runs(tmp_path, {1: "cmrr_db = 40\n", 2: "x\ncmrr_db = 28\n", 10: "cmrr_db = 50\n"})
    assert load().main([str(tmp_path), "cmrr_db", "--min", "30"]) == 0
    out = capsys.readouterr().out
    assert "3 samples, 3 with a value, mean 39.33, sigma 11.02" in out
    assert "least 28 (tt_sample_2), greatest 50 (tt_sample_10)" in out
    assert "2 of 3 samples within the limit" in out


def test_failed_run_is_listed_and_not_within(tmp_path, capsys):
    write_runs(tmp_path, {1: "cmrr_db = 40\n", 2: "Timestep too small\ncmrr_db = \n", 3: "cmrr_db = 45\n"})
    assert load().main([str(tmp_path), "cmrr_db", "--min", "30"]) == 1
    out = capsys.readouterr().out
    assert "tt_sample_2 gave no value" in out
    assert "2 of 3 samples within the limit" in out


def test_no_runs_fails(tmp_path):
    assert load().main([str(tmp_path / "absent"), "cmrr_db"]) == 1


def test_figure_from_post_log(tmp_path, capsys):
    # a figure that the bench's post script computes stands in post.log, beside the run's log
    write_runs(tmp_path, {1: "ngspice output\n", 2: "ngspice output\n"})
    (tmp_path / "tt_sample_1" / "post.log").write_text("xtalk_db = -150\n")
    (tmp_path / "tt_sample_2" / "post.log").write_text("xtalk_db = -170\n")
    assert load().main([str(tmp_path), "xtalk_db", "--max", "-60"]) == 0
    out = capsys.readouterr().out
    assert "2 samples, 2 with a value" in out
    assert "least -170 (tt_sample_2), greatest -150 (tt_sample_1)" in out
