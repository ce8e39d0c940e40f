"""Known-answer tests of the measurement package"""
import math

import numpy as np
import pytest

from pbmeas import __main__ as post
from pbmeas import measure, raw


def run_post(monkeypatch, capsys, folder, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(argv))
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err


def loop_answer():
    gain, p1, p2 = 2000.0, 10.0, 40e3
    freq = np.logspace(2, 6, 200001)
    loop = gain / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    k = np.argmin(abs(abs(loop) - 1))
    return freq[k], 180 + math.degrees(np.angle(loop[k]))


# bandwidth and loop gain
def test_one_pole_bandwidth(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "one_pole", "closed_loop")
    assert status == 0
    assert figures["bw_khz"] == pytest.approx(12.0, rel=0.01)
    assert figures["gain_lf"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("bench", ["loop_dm", "loop_cm"])
def test_two_pole_margin(cases, monkeypatch, capsys, bench):
    f_unity, margin = loop_answer()
    status, figures, _ = run_post(monkeypatch, capsys, cases / "two_pole", bench)
    assert status == 0
    assert figures["ugf_khz"] == pytest.approx(f_unity / 1e3, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_array_loop_checks_its_operating_point(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "two_pole", "loop_dm", "--operating-point")
    assert status == 0
    assert figures["op_valid_v"] == pytest.approx(0.6)
    assert figures["op_vssf_v"] == pytest.approx(0.003)
    assert figures["op_ocm_dev_mv"] == pytest.approx(1.5)
    assert figures["pm_deg"] == pytest.approx(loop_answer()[1], abs=0.5)


@pytest.mark.parametrize("case, node", [("op_halfway", "valid"), ("op_floating", "vssf"), ("op_unbalanced", "balance")])
def test_array_loop_off_its_rails_fails(cases, monkeypatch, capsys, case, node):
    status, figures, err = run_post(monkeypatch, capsys, cases / case, "loop_dm", "--operating-point")
    assert status == 1
    assert "pm_deg" not in figures
    assert node in err


def test_array_loop_without_operating_point_fails(cases, monkeypatch, capsys):
    status, _, err = run_post(monkeypatch, capsys, cases / "one_pole", "loop_dm", "--operating-point")
    assert status == 1
    assert "op.raw" in err


def test_one_pole_margin_is_ninety():
    freq = np.logspace(0, 6, 121)
    loop = 1000 / (1 + 1j * freq / 10)
    f_unity, margin = measure.phase_margin(freq, loop)
    assert f_unity == pytest.approx(10 * math.sqrt(1000 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.2)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 6, 121)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -1000 / (1 + 1j * freq / 10))


# settling
@pytest.mark.parametrize("case", ["rise", "fall"])
def test_step_settling(cases, monkeypatch, capsys, case):
    status, figures, _ = run_post(monkeypatch, capsys, cases / case, "wake", "--start", "100e-6")
    assert status == 0
    assert figures["settle_us"] == pytest.approx(10 * math.log(100), rel=0.01)
    assert figures["final_mv"] == pytest.approx(100, abs=0.01)


def test_dead_buffer_fails(cases, monkeypatch, capsys):
    status, figures, err = run_post(monkeypatch, capsys, cases / "dead", "wake", "--start", "100e-6")
    assert status != 0
    assert "settle_us" not in figures
    assert "differential output ends at 0" in err


def test_settling_swapped_edge_matches():
    time = np.linspace(0, 1, 10001)
    rise = np.where(time < 0.2, 0.0, 1 - np.exp(-(time - 0.2) / 0.05))
    fall = 2 - rise
    expected = 0.05 * math.log(100)
    assert measure.settling_time(time, rise, 0.2, 0.01) == pytest.approx(expected, rel=0.01)
    assert measure.settling_time(time, fall, 0.2, 0.01) == pytest.approx(expected, rel=0.01)


# duty-cycled wakes
@pytest.mark.parametrize("case", ["duty", "duty_reversed"])
def test_duty_worst_wake(cases, monkeypatch, capsys, case):
    from cases.make_cases import DUTY_CASES
    status, figures, _ = run_post(monkeypatch, capsys, cases / case, "duty")
    assert status == 0
    assert figures["wakes"] == 3
    for k, tau in enumerate(DUTY_CASES[case]):
        assert figures[f"settle_us_{k + 1}"] == pytest.approx(tau * 1e6 * math.log(100), rel=0.01)
    assert figures["settle_us"] == pytest.approx(30 * math.log(100), rel=0.01)


def test_duty_stuck_output_fails(cases, monkeypatch, capsys):
    status, figures, err = run_post(monkeypatch, capsys, cases / "duty_stuck", "duty")
    assert status != 0
    assert "settle_us" not in figures
    assert "wake 3" in err


def test_edges_in_order():
    time = np.linspace(0, 10, 1001)
    wave = np.interp(time, [0, 2, 3, 6, 8, 10], [0, 0, 1, 1, 0, 0])
    rises, falls = measure.edges(time, wave, 0.25)
    assert rises == pytest.approx([2.25]) and falls == pytest.approx([7.5])
    rises, falls = measure.edges(time, 1 - wave, 0.25)
    assert rises == pytest.approx([6.5]) and falls == pytest.approx([2.75])


# distortion and gain
def test_tone(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "tone", "follow")
    assert status == 0
    assert figures["gain_err_pct"] == pytest.approx(1.0, abs=0.02)
    expected = 20 * math.log10(math.hypot(0.01, 0.001) / 0.99)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.2)


# worst of several values
@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [3.0, 5.0, 1.0], [5.0, 3.0, 1.0]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 5.0
    assert measure.worst(values, "min") == 1.0


def test_worst_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


@pytest.mark.parametrize("currents, total", [([24e-9, 0.0, -6e-9], 24e-9), ([-6e-9, 0.0, 24e-9], 24e-9),
                                             ([10e-9, 2e-9, 3e-9], 15e-9)])
def test_inflow_counts_outflow_as_zero(currents, total):
    assert measure.inflow(currents) == pytest.approx(total)


# broken inputs
# four-channel array
@pytest.mark.parametrize("case", ["x4_wake", "x4_wake_reversed"])
def test_array_wake_takes_the_slowest_channel(cases, monkeypatch, capsys, case):
    from cases.make_cases import X4_WAKE_CASES
    status, figures, _ = run_post(monkeypatch, capsys, cases / case, "x4_wake", "--start", "100e-6")
    assert status == 0

    # sources of +100, -100, +60 and -40 mV, each settling to 1 mV in tau ln(level / 1 mV)
    settles = [tau * 1e6 * math.log(level / 1e-3) for tau, level in zip(X4_WAKE_CASES[case], (0.1, 0.1, 0.06, 0.04))]
    assert figures["settle_us"] == pytest.approx(max(settles), rel=0.01)
    for k, settle in enumerate(settles):
        assert figures[f"settle_us_{k}"] == pytest.approx(settle, rel=0.01)


def test_array_wake_with_a_dead_channel_fails(cases, monkeypatch, capsys):
    status, figures, err = run_post(monkeypatch, capsys, cases / "x4_wake_dead", "x4_wake", "--start", "100e-6")
    assert status != 0
    assert "settle_us" not in figures
    assert "channel 2" in err


@pytest.mark.parametrize("case", ["x4_neighbour", "x4_neighbour_reversed"])
def test_neighbour_takes_the_larger_deviation(cases, monkeypatch, capsys, case):
    status, figures, _ = run_post(monkeypatch, capsys, cases / case, "x4_neighbour")
    assert status == 0
    assert figures["dev_mv"] == pytest.approx(0.7, rel=0.02)
    assert min(figures["dev_mv_1"], figures["dev_mv_2"]) == pytest.approx(0.3, rel=0.02)


def test_neighbour_that_never_wakes_fails(cases, monkeypatch, capsys):
    status, figures, err = run_post(monkeypatch, capsys, cases / "x4_neighbour_asleep", "x4_neighbour")
    assert status != 0
    assert "dev_mv" not in figures
    assert "channel 0" in err


def test_standby_current_and_wake(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "x4_standby", "x4_standby")
    assert status == 0
    assert figures["istandby_na"] == pytest.approx(60, rel=1e-3)
    assert figures["i_vcm_standby_na"] == pytest.approx(-2, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(10 * math.log(100), rel=0.01)


@pytest.mark.parametrize("case", ["x4_crosstalk", "x4_crosstalk_reversed"])
def test_crosstalk_takes_the_loudest_neighbour(cases, monkeypatch, capsys, case):
    status, figures, _ = run_post(monkeypatch, capsys, cases / case, "x4_crosstalk")
    assert status == 0
    assert figures["xtalk_db"] == pytest.approx(-60, abs=0.1)
    assert figures["xtalk_db_2"] == pytest.approx(-80, abs=0.1)


def test_powerdown_shares_pins_between_channels(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "x4_powerdown", "powerdown", "--start", "200e-6",
                                  "--channels", "4")
    assert status == 0
    assert figures["ipd_na"] == pytest.approx(42 / 4, rel=1e-3)


# noise shares
def test_noise_shares(cases, monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, cases / "shares", "noise")
    assert status == 0
    assert list(figures) == ["share_pct_xinput_xma1", "share_pct_xinput_xmb1"]
    assert figures["share_pct_xinput_xma1"] == pytest.approx(60, abs=0.1)
    assert figures["share_pct_xinput_xmb1"] == pytest.approx(30, abs=0.1)


def test_truncated_raw_fails(cases, monkeypatch, capsys):
    with pytest.raises(raw.RawError):
        raw.read(cases / "truncated" / "wake.raw")
    status, figures, err = run_post(monkeypatch, capsys, cases / "truncated", "wake", "--start", "100e-6")
    assert status != 0 and not figures


def test_missing_raw_fails(cases, monkeypatch, capsys):
    status, figures, err = run_post(monkeypatch, capsys, cases / "no_such_case", "closed_loop")
    assert status != 0 and not figures
    assert "no such raw file" in err


def test_binary_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0], [1.0, 2.0], [2.0, 4.0]])
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    path = tmp_path / "b.raw"
    path.write_bytes(header.encode() + data.astype("<f8").tobytes())
    assert raw.last(path)["v(a)"].tolist() == [1.0, 2.0, 4.0]
    path.write_bytes(header.encode() + data.astype("<f8").tobytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_repeated_name_keeps_both_vectors(tmp_path):
    data = np.array([[1e3, 0.0, 2e-14, 3e-14]])
    header = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 4\n"
              "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_m1_flicker\tvoltage-density\n"
              "\t2\tonoise_m1_flicker\tvoltage-density\n\t3\tonoise_m1\tvoltage-density\nBinary:\n")
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + data.astype("<f8").tobytes())
    plot = raw.last(path, "noise")
    assert plot.names == ["frequency", "onoise_m1_flicker", "onoise_m1_flicker", "onoise_m1"]
    assert plot.data.tolist() == data.tolist()
    assert plot["onoise_m1_flicker"].tolist() == [0.0]


def test_ascii_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n")
    with pytest.raises(raw.RawError, match="ASCII"):
        raw.read(path)
