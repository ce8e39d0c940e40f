"""Known-answer tests of the model fit"""
import re
from pathlib import Path

import numpy as np
import pytest

from pbmeas import measure, raw
from pbmodel import __main__ as bench
from pbmodel import collect, decks, fit

ROOT = Path(__file__).resolve().parent.parent


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def setup_of(folder):
    return bench.Setup(ROOT, ROOT / "none", ROOT / "none", folder)


# crossings and slopes
@pytest.mark.parametrize("rising", [True, False])
def test_crossing_either_direction(rising):
    x = np.linspace(0, 0.5, 51)
    y = 2 * (x - 0.237) * (1 if rising else -1)
    assert fit.crossing(x, y) == pytest.approx(0.237, abs=1e-9)


def test_crossing_refuses_none_and_two():
    x = np.linspace(0, 1, 11)
    with pytest.raises(fit.FitError):
        fit.crossing(x, x + 1)
    with pytest.raises(fit.FitError):
        fit.crossing(x, (x - 0.25) * (x - 0.75))


def test_slope_keeps_sign():
    x = np.linspace(0.3, 0.5, 41)
    assert fit.slope(x, 1 - 3e-6 * x, 0.4, 0.01) == pytest.approx(-3e-6, rel=1e-9)
    assert fit.slope(x, 1 + 3e-6 * x, 0.4, 0.01) == pytest.approx(3e-6, rel=1e-9)


def test_slope_refuses_nan_and_short_window():
    x = np.linspace(0.3, 0.5, 41)
    y = x.copy()
    y[20] = np.nan
    with pytest.raises(fit.FitError):
        fit.slope(x, y, 0.4, 0.01)
    with pytest.raises(fit.FitError):
        fit.slope(x, x, 0.4, 0.001)


def test_value_outside_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.value_at([0.0, 0.1], [1.0, 2.0], 0.2)


# cell law
LAW = (-5.8, 2.1, -4.3)


def cell_sweep(half, law, at=0.4):
    bulk = np.linspace(0.28, 0.52, 121)
    u = bulk - at
    difference = law[0] * u + law[1] * u ** 2 + law[2] * u ** 3
    return bulk, 2 * half * np.tanh(difference / 2)


@pytest.mark.parametrize("law", [LAW, tuple(-c for c in LAW)])
def test_cell_law_recovered(law):
    bulk, differential = cell_sweep(80e-9, law)
    fitted = fit.cell_law(bulk, differential, 80e-9, 0.4, 0.1)
    assert fitted == pytest.approx(list(law), rel=1e-6)


def test_cell_law_half_current_matters():
    bulk, differential = cell_sweep(80e-9, LAW)
    fitted = fit.cell_law(bulk, differential, 160e-9, 0.4, 0.1)
    assert abs(fitted[0]) < 0.6 * abs(LAW[0])


def test_cell_law_refuses_overrange_and_garbage():
    bulk, differential = cell_sweep(80e-9, LAW)
    with pytest.raises(fit.FitError):
        fit.cell_law(bulk, differential, 10e-9, 0.4, 0.1)
    with pytest.raises(fit.FitError):
        fit.cell_law(bulk, differential[:-1], 80e-9, 0.4, 0.1)
    with pytest.raises(fit.FitError):
        fit.cell_law(bulk, differential, 0.0, 0.4, 0.1)


@pytest.mark.parametrize("law", [(-4.9, 1.5, -3.0), (4.9, -1.5, 3.0)])
def test_sense_law_recovered(law):
    bulk = np.linspace(0.3, 0.5, 101)
    u = bulk - 0.4
    ratio = np.exp(law[0] * u + law[1] * u ** 2 + law[2] * u ** 3)
    assert fit.exponential_law(bulk, ratio, 0.4, 0.1) == pytest.approx(list(law), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.exponential_law(bulk, ratio - 1, 0.4, 0.1)


# input current and admittances
def test_exponential_recovered():
    bulk = np.linspace(0.3, 0.5, 51)
    current = 2.5e-12 * np.exp(-31 * (bulk - 0.4))
    level, k = fit.exponential(bulk, current, 0.4, 0.05)
    assert level == pytest.approx(2.5e-12, rel=1e-9)
    assert k == pytest.approx(-31, rel=1e-9)


def test_series_rc_recovered():
    frequency, resistance, capacitance = 20e3, 620e3, 3.3e-12
    omega = 2 * np.pi * frequency
    branch = 1 / (resistance + 1 / (1j * omega * capacitance))
    assert fit.series_rc(frequency, branch) == pytest.approx((resistance, capacitance), rel=1e-9)
    assert fit.capacitance(frequency, 1j * omega * capacitance) == pytest.approx(capacitance, rel=1e-9)


def test_series_rc_refuses_other_branches():
    omega = 2 * np.pi * 20e3
    with pytest.raises(fit.FitError):
        fit.series_rc(20e3, 1 / (1e3 + 1j * omega * 1e-3))
    with pytest.raises(fit.FitError):
        fit.series_rc(20e3, complex(np.nan, 0))


def test_spectrum_reads_tone_and_harmonic():
    time = np.linspace(0, 10e-3, 20001)
    wave = 0.05 * np.sin(2 * np.pi * 1e3 * time) + 0.0005 * np.sin(2 * np.pi * 3e3 * time)
    freq, amplitude = measure.spectrum(time, wave, 1e3, 8, 4096)
    assert freq[8] == pytest.approx(1e3)
    assert amplitude[8] == pytest.approx(0.05, rel=1e-3)
    assert amplitude[24] == pytest.approx(0.0005, rel=1e-2)
    assert amplitude[16] < 1e-7
    with pytest.raises(measure.MeasureError):
        measure.spectrum(time, wave, 1e3, 20, 4096)


@pytest.mark.parametrize("model, reference", [(22.0, 20.0), (18.0, 20.0)])
def test_error_is_unsigned(model, reference):
    assert fit.error_pct(model, reference) == pytest.approx(10.0, rel=1e-12)


def test_error_refuses_zero_reference():
    with pytest.raises(fit.FitError):
        fit.error_pct(20.0, 0.0)


# bandwidth comparison on written runs
@pytest.mark.parametrize("case, model_khz", [("model_above", 22.0), ("model_below", 18.0)])
def test_compare(cases, capsys, case, model_khz):
    bench.compare(setup_of(cases / case))
    figures = figures_of(capsys.readouterr().out)
    assert figures["transistor_bw_khz"] == pytest.approx(20.0, rel=0.01)
    assert figures["model_bw_khz"] == pytest.approx(model_khz, rel=0.01)
    assert figures["bw_err_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["model_ocm_mv"] == pytest.approx(5.0, abs=1e-6)


def test_compare_dead_transistors_leave_out_the_error(cases, capsys):
    bench.compare(setup_of(cases / "model_dead"))
    captured = capsys.readouterr()
    figures = figures_of(captured.out)
    assert figures["model_bw_khz"] == pytest.approx(18.0, rel=0.01)
    assert "bw_err_pct" not in figures and "transistor_bw_khz" not in figures
    assert "transistor bandwidth not measured" in captured.err


def test_compare_missing_run_fails(cases):
    with pytest.raises(raw.RawError):
        bench.compare(setup_of(cases / "one_pole"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# model and wrapper
def test_wrapper_passes_every_parameter():
    model = set(re.findall(r"parameter real (\w+) =", (ROOT / "model" / "pocketbuffer.va").read_text()))
    wrapper = (ROOT / "spice" / "pocketbuffer_model.sp").read_text()
    assert model == set(re.findall(r" (\w+)=[-0-9]", wrapper))
    assert model == set(re.findall(r" (\w+)=\{\1\}", wrapper))
    fitted = set(bench.model_parameters(dict.fromkeys(bench.MODEL_PARAMETERS, 1.0)))
    assert fitted <= model
    assert model - fitted == {"gclamp"}


# decks
def test_fdda_loads_carry_wells_and_wires():
    loads = decks.fdda_loads(ROOT)
    assert "xinputwells vss in1p in1n in2p in2n vsrc pb_input_wells" in loads
    assert "xcmfbwells vss sensep sensen vcm vsrc pb_cmfb_wells" in loads
    assert "xchannel." not in loads
    assert "xwirex x vss cparasitic" in loads
    assert "pb_input" not in loads.replace("pb_input_wells", "")
    assert "outp" not in loads and "outn" not in loads
    assert "pb_cmfb" not in loads.replace("pb_cmfb_wells", "")


def test_output_loads_move_onto_the_stage():
    loads = decks.output_loads(ROOT)
    assert "xwireoutp out vss cparasitic C=50f" in loads
    assert "xwirecmp xstage.cm vss cparasitic" in loads
    assert "outn" not in loads and "xoutp." not in loads


# records
def write_records(folder, corner, gains):
    run = folder / corner / "spec" / "model_records" / corner
    run.mkdir(parents=True)
    (run / "gain_cm.csv").write_text("vic_v,gain_error_pct,thd_db\n" + "".join(f"{v},{g},-57\n" for v, g in gains))
    (run / "distortion.csv").write_text("vic_v,amplitude_v,thd_db,gain_error_pct\n0.4,0.1,-57,0.2\n")
    (run / "spectrum.csv").write_text("frequency_hz,level_dbc\n1000,0\n3000,-57\n")


def test_collect_gathers_corners(tmp_path):
    write_records(tmp_path / "runs", "tt", [(0.35, 4.4), (0.45, -2.9)])
    write_records(tmp_path / "runs", "fast_hot", [(0.35, 3.1)])
    table = tmp_path / "gain.csv"
    assert collect.collect(tmp_path / "runs", tmp_path / "results", table, ["tt", "fast_hot"])
    lines = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    assert lines == ["corner,vic_v,gain_error_pct", "tt,0.35,4.4", "tt,0.45,-2.9", "fast_hot,0.35,3.1"]
    assert (tmp_path / "results" / "spectrum_fast_hot.csv").is_file()


def test_collect_reports_missing_and_garbled(tmp_path):
    write_records(tmp_path / "runs", "tt", [(0.35, 4.4)])
    garbled = tmp_path / "runs" / "tt" / "spec" / "model_records" / "tt" / "distortion.csv"
    garbled.write_text("vic_v,amplitude_v,thd_db,gain_error_pct\n0.4,0.1,nope,0.2\n")
    assert not collect.collect(tmp_path / "runs", tmp_path / "results", tmp_path / "gain.csv", ["tt", "slow_cold"])
    assert not (tmp_path / "results" / "distortion_tt.csv").exists()
