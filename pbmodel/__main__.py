"""Fit the Verilog-A model per corner and compare it with the transistors"""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pbmeas import measure, raw
from pbmeas.__main__ import show

from . import decks, fit
from .decks import AC_FREQUENCY, VCM

# ngspice reports that void a run; a singular-matrix warning that gmin stepping then resolves
# does not, nor does a failed gmin or source stepping that the pseudo-transient then resolves
FAILURE = re.compile(r"error|abort|(?<!stepping )failed|timestep too small|no convergence", re.IGNORECASE)
# sweep spans for slopes and law fits, in V
SLOPE_SPAN = 5e-3
LAW_SPAN = 0.1
CURRENT_SPAN = 0.05
# follow tone, full-scale differential amplitude, run length and step as benches/follow.sp
TONE = 1e3
FULL_SCALE = 0.1
FOLLOW_STOP = 5.4e-3
FOLLOW_STEP = 2e-6
AMPLITUDES = (0.02, 0.05, 0.1, 0.15, 0.2)
SPECTRUM_CYCLES = 64
SPECTRUM_POINTS = 64 * 256
SPECTRUM_TOP = 20e3


class RunError(Exception):
    pass


@dataclass
class Setup:
    root: Path
    header: Path
    netlist: Path
    dir: Path


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run the bench through signoff")
    setup = Setup(Path.cwd().resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                  Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve())
    for path in (setup.header, setup.netlist, setup.root / "spice" / "pb_fdda.sp"):
        if not path.is_file():
            raise RunError(f"{path}: no such file")
    return setup


def simulate(setup, name, text):
    """Write a deck into the run folder and run ngspice on it from the project root."""
    deck = setup.dir / f"{name}.sp"
    log = setup.dir / f"{name}.log"
    deck.write_text(text)
    print(f"pbmodel: running {deck.name}", flush=True)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=setup.root, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if status or failures:
        reason = failures[0] if failures else f"exit status {status}"
        raise RunError(f"{deck.name}: {reason} (see {log.name})")


def plot(setup, name):
    return raw.last(setup.dir / f"{name}.raw")


def admittance(setup, source):
    """Admittance that a driving source sees at the AC frequency."""
    sweep = plot(setup, f"admittance_{source}")
    return -complex(sweep[f"i({source})"][0])


def fit_bias_output(setup):
    op = plot(setup, "bias_op")
    bias = {name: float(op[name][0].real) for name in ("vbn", "vbp", "vbpc", "vrc")}
    bias["vref0"] = float(op["ibias_int"][0].real)
    bias["iref"] = float(op["i(vmib)"][0].real)
    bias["ibias_supply"] = float(op["i(vbiasvdd)"][0].real)

    # driver input level that balances the source current with the output at vcm
    sweep = plot(setup, "output_dc")
    level, current = sweep["in"].real, sweep["i(vout)"].real
    bias["vx0"] = fit.crossing(level, current)
    bias["i2"] = float(current[0])
    bias["gm2"] = -fit.slope(level, current, bias["vx0"], SLOPE_SPAN)

    # reference diode: voltage against the log of its current
    sweep = plot(setup, "reference_dc")
    bias["vslope"] = fit.slope(np.log(sweep["i-sweep"].real), sweep["ir"].real, np.log(40e-9), 0.11)
    return bias


def fit_operating_points(setup, p):
    sweep = plot(setup, "output_go")
    p["go2"] = -fit.slope(sweep["out"].real, sweep["i(vout)"].real, VCM, 2 * SLOPE_SPAN)

    # Miller branch seen from the held input, output stage's own capacitances
    out_run, in_run = plot(setup, "output_ac_out"), plot(setup, "output_ac_in")
    branch = complex(out_run["i(vin)"][0])
    p["rc"], p["cc"] = fit.series_rc(AC_FREQUENCY, branch)
    p["cout_stage"] = fit.capacitance(AC_FREQUENCY, -complex(out_run["i(vout)"][0]) - branch)
    p["cin_stage"] = fit.capacitance(AC_FREQUENCY, -complex(in_run["i(vin)"][0]) - branch)

    # vcmfb that balances x with every input at vcm, and the steered loads there
    sweep = plot(setup, "input_fb")
    control, into_x = sweep["vcmfb"].real, sweep["i(vx)"].real
    p["vfb0"] = fit.crossing(control, into_x)
    p["ist0"] = fit.value_at(control, into_x, 0.0)
    p["gst"] = -fit.slope(control, into_x, p["vfb0"], SLOPE_SPAN)

    # CMFB diode against the sense current at the same vcmfb
    sweep = plot(setup, "cmfb_fb")
    control, into_fb = sweep["vcmfb"].real, sweep["i(vfb)"].real
    p["is0"] = fit.value_at(control, into_fb, 0.0)
    p["id0"] = p["is0"] - fit.value_at(control, into_fb, p["vfb0"])
    p["gd"] = -fit.slope(control, into_fb, p["vfb0"], SLOPE_SPAN)
    if p["id0"] <= 0:
        raise fit.FitError("the CMFB diode carries no current at the balancing vcmfb")

    # control level of the cells with every input at vcm
    sweep = plot(setup, "law_a")
    p["vg0"] = fit.value_at(sweep["in1p"].real, sweep["gca"].real, VCM)


def fit_cells(setup, p):
    """Main-device currents from the sinks and loads, then each cell's law."""
    op = plot(setup, "input_op")
    sinks = {cell: -float(op[f"i(vg{cell}o)"][0].real) for cell in "ab"}
    loads = -float(op["i(vxo)"][0].real) - float(op["i(vyo)"][0].real)
    mains = float(op["i(vx)"][0].real + op["i(vy)"][0].real) + loads
    if min(sinks.values()) <= 0 or mains <= 0:
        raise fit.FitError("a sink or the main devices carry no current")
    p["mirror"] = mains / sum(sinks.values())
    p["sinks"] = sum(sinks.values())

    # one input swept, its partner and the other cell at vcm
    for cell, node in (("a", "in1p"), ("b", "in2p")):
        p[f"ib_{cell}"] = 0.5 * p["mirror"] * sinks[cell]
        sweep = plot(setup, f"law_{cell}")
        bulk = sweep[node].real
        differential = sweep["i(vx)"].real - sweep["i(vy)"].real
        p[f"g_{cell}"] = fit.slope(bulk, differential, VCM, SLOPE_SPAN)
        law = fit.cell_law(bulk, differential, p[f"ib_{cell}"], VCM, LAW_SPAN)
        for order, value in enumerate(law, 1):
            p[f"l{cell}{order}"] = value
        if cell == "a":
            p["iin0"], p["kin"] = fit.exponential(bulk, sweep["i(v1p)"].real, VCM, CURRENT_SPAN)


def fit_small_signal(setup, p):
    op = plot(setup, "input_op")
    p["ix0"] = 0.5 * float(op["i(vx)"][0].real + op["i(vy)"][0].real)
    p["iaux"] = p["ibias_supply"] + float(op["i(vcsrc)"][0].real) - p["is0"] + p["sinks"]

    sweep = plot(setup, "input_gox")
    p["gox"] = -fit.slope(sweep["x"].real, sweep["i(vx)"].real, p["vx0"], 2 * SLOPE_SPAN)
    # sense law: the diode is held, so the sense current is the diode's plus what the source takes
    sweep = plot(setup, "cmfb_sense")
    sense, into_fb = sweep["sensep"].real, sweep["i(vfb)"].real
    total = into_fb + p["id0"]
    p["gsense"] = -fit.slope(sense, into_fb, VCM, 2 * SLOPE_SPAN)
    p["is0"] = fit.value_at(sense, total, VCM)
    law = fit.exponential_law(sense, total / p["is0"], VCM, LAW_SPAN)
    for order, value in enumerate(law, 1):
        p[f"lc{order}"] = value

    # node capacitances: block, wells and wires of pb_channel and pb_fdda, and the output stage's input
    p["cin"] = fit.capacitance(AC_FREQUENCY, admittance(setup, "v1p"))
    p["cx"] = fit.capacitance(AC_FREQUENCY, admittance(setup, "vx")) + p["cin_stage"]
    p["cfb"] = fit.capacitance(AC_FREQUENCY, admittance(setup, "vfb"))
    p["csense"] = 0.5 * fit.capacitance(AC_FREQUENCY, admittance(setup, "vcs"))
    p["cvcm"] = fit.capacitance(AC_FREQUENCY, admittance(setup, "vcv"))
    p["cvbn"] = fit.capacitance(AC_FREQUENCY, admittance(setup, "vbn"))
    p["cout"] = p["cout_stage"]

    # wake: vbn charged from zero by the reference current
    p["tau"] = p["cvbn"] * p["vbn"] / p["iref"]


MODEL_PARAMETERS = ["ib_a", "ib_b", "la1", "la2", "la3", "lb1", "lb2", "lb3", "vx0", "ix0", "gox",
                    "ist0", "gst", "cx", "vfb0", "is0", "lc1", "lc2", "lc3", "id0", "gd", "cfb", "i2", "gm2",
                    "go2", "rc", "cc", "cout", "cin", "csense", "cvcm", "iin0", "kin", "iref",
                    "vref0", "vslope", "iaux", "tau"]


def model_parameters(p):
    chosen = {name: p[name] for name in MODEL_PARAMETERS}
    chosen["vlaw"] = VCM
    chosen["vo0"] = VCM
    chosen["span"] = LAW_SPAN
    return chosen


# fitted parameters as printed: name, parameter, scale to the printed unit
SCALED = [
    ("go1_ns", "gox", 1e9),
    ("gm2_us", "gm2", 1e6),
    ("go2_ns", "go2", 1e9),
    ("cc_pf", "cc", 1e12),
    ("rc_kohm", "rc", 1e-3),
    ("cx_ff", "cx", 1e15),
    ("cout_ff", "cout", 1e15),
    ("cin_ff", "cin", 1e15),
    ("cfb_ff", "cfb", 1e15),
    ("ib_a_na", "ib_a", 1e9),
    ("ib_b_na", "ib_b", 1e9),
    ("i2_na", "i2", 1e9),
    ("vx0_mv", "vx0", 1e3),
    ("vfb0_mv", "vfb0", 1e3),
    ("gst_us", "gst", 1e6),
    ("gsense_us", "gsense", 1e6),
    ("gd_us", "gd", 1e6),
    ("iin_pa", "iin0", 1e12),
    ("tau_us", "tau", 1e6),
]


def report(p):
    gain_a, gain_b = p["g_a"], p["g_b"]
    show("gm_a_us", abs(gain_a) * 1e6)
    show("gm_b_us", abs(gain_b) * 1e6)
    show("gm1_us", abs(gain_a + gain_b) / 2 * 1e6)
    show("delta", 2 * (gain_a - gain_b) / (gain_a + gain_b))
    show("gmb_per_id", abs(p["la1"]))
    show("mirror", p["mirror"])
    show("law_a2", p["la2"])
    show("law_a3", p["la3"])
    show("rc_gm2", p["rc"] * p["gm2"])
    show("law_c1", p["lc1"])
    for name, key, scale in SCALED:
        show(name, p[key] * scale)


def compare(setup):
    response = plot(setup, "model_ac")
    freq = response["frequency"].real
    transistor = response["outp"] - response["outn"]
    model = response["outpm"] - response["outnm"]
    bw_model = measure.bandwidth(freq, model)
    op = plot(setup, "model_op")
    show("transistor_gain_lf", abs(transistor[0]))
    show("model_gain_lf", abs(model[0]))
    show("transistor_ocm_mv", (0.5 * (op["outp"][0] + op["outn"][0]).real - VCM) * 1e3)
    show("model_ocm_mv", (0.5 * (op["outpm"][0] + op["outnm"][0]).real - VCM) * 1e3)
    show("model_bw_khz", bw_model / 1e3)

    # Print the model's own figures even when the transistor buffer has no -3 dB point (one
    # that never wakes), so that the model's row is still judged; the missing bw_err_pct then
    # fails the agreement row at this corner.
    try:
        bw_transistor = measure.bandwidth(freq, transistor)
    except measure.MeasureError as error:
        print(f"pbmodel: transistor bandwidth not measured, so bw_err_pct is not given: {error}",
              file=sys.stderr)
        return
    show("transistor_bw_khz", bw_transistor / 1e3)
    show("bw_err_pct", fit.error_pct(bw_model, bw_transistor))


def fit_all(setup):
    simulate(setup, "bias_output", decks.bias_output(setup))
    parameters = fit_bias_output(setup)
    simulate(setup, "operating_points", decks.operating_points(setup, parameters, parameters["vx0"]))
    fit_operating_points(setup, parameters)
    simulate(setup, "small_signal", decks.small_signal(setup, parameters, parameters["vx0"], parameters["vfb0"],
                                                      parameters["vg0"]))
    fit_cells(setup, parameters)
    fit_small_signal(setup, parameters)
    report(parameters)
    return parameters


def bandwidth(setup, args):
    parameters = fit_all(setup)
    simulate(setup, "closed_loop", decks.closed_loop(setup, model_parameters(parameters)))
    compare(setup)


def tone(plot_, frequency):
    """Signed gain error in percent and THD in dB of a follow run."""
    time = plot_["time"].real
    output = (plot_["outp"] - plot_["outn"]).real
    source = (plot_["sp"] - plot_["sn"]).real
    return measure.tone_gain(time, output, source, frequency)


def common_mode_mv(plot_, frequency):
    """Largest output common-mode deviation from vcm over the last cycles."""
    common = 0.5 * (plot_["outp"] + plot_["outn"]).real - VCM
    return measure.tail_peak(plot_["time"].real, common, frequency) * 1e3


def label_of(value):
    return f"{value:.3f}".replace(".", "p")


def follow(setup, args):
    vic = float(os.environ.get("SIGNOFF_VIC", VCM))
    parameters = fit_all(setup)
    runs = [(label_of(vic), vic, FULL_SCALE)]
    simulate(setup, "follow_transistor", decks.follow(setup, "transistor", runs, FOLLOW_STOP, FOLLOW_STEP))
    simulate(setup, "follow_model", decks.follow(setup, "model", runs, FOLLOW_STOP, FOLLOW_STEP,
                                                 model_parameters(parameters)))
    figures = {}
    for case in ("transistor", "model"):
        run = plot(setup, f"{case}_{runs[0][0]}")
        error, distortion = tone(run, TONE)
        figures[case] = (abs(error), distortion)
        show(f"{case}_gain_err_pct", abs(error))
        show(f"{case}_thd_db", distortion)
        show(f"{case}_ocm_dev_mv", common_mode_mv(run, TONE))
    show("gain_err_diff_pct", abs(figures["model"][0] - figures["transistor"][0]))
    show("thd_diff_db", abs(figures["model"][1] - figures["transistor"][1]))


def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"pbmodel: wrote {path.name}", flush=True)


def records(setup, args):
    parameters = model_parameters(fit_all(setup))

    # gain against input common mode, full scale
    levels = np.round(np.arange(0.35, 0.4501, 0.01), 3)
    runs = [(label_of(v), v, FULL_SCALE) for v in levels]
    simulate(setup, "record_gain_cm", decks.follow(setup, "gain_cm", runs, FOLLOW_STOP, FOLLOW_STEP, parameters))
    rows = []
    for label, vic, _ in runs:
        error, distortion = tone(plot(setup, f"gain_cm_{label}"), TONE)
        rows.append((vic, error, distortion))
        show(f"gain_err_pct_vic{label}", error)
    write_csv(setup.dir / "gain_cm.csv", ["vic_v", "gain_error_pct", "thd_db"], rows)

    # distortion against amplitude, at vcm and at the low end of the range
    runs = [(f"{label_of(v)}_{label_of(a)}", v, a) for v in (0.36, VCM) for a in AMPLITUDES]
    simulate(setup, "record_distortion", decks.follow(setup, "distortion", runs, FOLLOW_STOP, FOLLOW_STEP,
                                                      parameters))
    rows = []
    for label, vic, amplitude in runs:
        error, distortion = tone(plot(setup, f"distortion_{label}"), TONE)
        rows.append((vic, amplitude, distortion, error))
        show(f"thd_db_vic{label}", distortion)
    write_csv(setup.dir / "distortion.csv", ["vic_v", "amplitude_v", "thd_db", "gain_error_pct"], rows)

    # long full-scale run, its spectrum over the last whole cycles
    runs = [("long", VCM, FULL_SCALE)]
    stop = 400e-6 + (SPECTRUM_CYCLES + 2) / TONE
    simulate(setup, "record_spectrum", decks.follow(setup, "spectrum", runs, stop, FOLLOW_STEP, parameters))
    run = plot(setup, "spectrum_long")
    time, output = run["time"].real, (run["outp"] - run["outn"]).real
    freq, amplitude = measure.spectrum(time, output, TONE, SPECTRUM_CYCLES, SPECTRUM_POINTS)
    fundamental = amplitude[SPECTRUM_CYCLES]
    if not fundamental > 0:
        raise measure.MeasureError("no fundamental in the long run")
    levels = 20 * np.log10(np.maximum(amplitude, 1e-30) / fundamental)
    harmonics = levels[SPECTRUM_CYCLES * np.arange(2, 10)]
    for order in range(2, 6):
        show(f"h{order}_dbc", harmonics[order - 2])
    show("thd_db", 10 * np.log10(np.sum(10 ** (harmonics / 10))))
    others = np.ones(levels.size, dtype=bool)
    others[[0, SPECTRUM_CYCLES]] = False
    show("sfdr_db", -levels[others].max())
    band = freq <= SPECTRUM_TOP
    write_csv(setup.dir / "spectrum.csv", ["frequency_hz", "level_dbc"], zip(freq[band], levels[band]))


COMMANDS = {"bandwidth": bandwidth, "follow": follow, "records": records}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pbmodel", description=__doc__)
    parser.add_argument("command", nargs="?", default="bandwidth", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        setup = environment()
        COMMANDS[args.command](setup, args)
    except (RunError, fit.FitError, raw.RawError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"pbmodel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
