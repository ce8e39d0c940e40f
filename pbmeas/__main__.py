"""Post-processing of the pocketbuffer testbenches"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

# full-scale differential input of the wake, powerup and follow benches
FULL_SCALE = 0.1
GAIN_ERROR = 0.01
# Allow five offset sigmas on top of the gain error when judging a final value, so that a
# mismatch sample still passes: 3.13 mV is the sigma of 300 samples of make mismatch at tt
# on the five drawn leaves extracted, whose worst sample ends 10.7 mV off
OFFSET_SIGMA = 3.13e-3
STATED_OFFSET = 5 * OFFSET_SIGMA
CM_TOLERANCE = 0.02
# largest distance of a logic node or switched rail from its rail at an operating point, and
# of x from y with the loop closed at DC
RAIL_TOLERANCE = 0.03
BALANCE_TOLERANCE = 0.01
# nodes of the array's loop benches at their operating point, by the rail they must sit at
HIGH_NODES = ["en_bias", "en", "valid", "bias_early", "early", "enable", "release", "vsrc", "vso"]
LOW_NODES = ["enable_b", "vssf"]
WELLS = ["ip", "in", "outp", "outn", "vcm"]
CHANNELS = 4
# averaging window of the array's steady pin currents
LATE = 100e-6


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise raw.RawError("SIGNOFF_DIR is not set")
    return Path(folder)


def show(name, value):
    print(f"{name} = {value:.6g}")


def closed_loop(args):
    plot = raw.last(run_dir() / "closed_loop.raw", "ac")
    freq = plot["frequency"].real
    response = plot["outp"] - plot["outn"]
    show("gain_lf", abs(response[0]))
    show("bw_khz", measure.bandwidth(freq, response) / 1e3)


def loop_gain(plot, bench):
    """Frequency and return ratio of loop_dm (antisymmetric) or loop_cm (symmetric)."""
    freq = plot["frequency"].real
    sign = -1 if bench == "loop_dm" else 1
    forward = plot["outp"] + sign * plot["outn"]
    back = plot["fbp"] + sign * plot["fbn"]
    return freq, -forward / back


def check_operating_point(plot):
    """Raise unless the enables, clamp gates and rails sit at their rails and x balances y."""
    value = {name: plot[f"{name}_v"][0].real for name in
             ["vdd", "vcm", "outp", "outn", "x", "y"] + HIGH_NODES + LOW_NODES}
    failures = []
    for name in HIGH_NODES + LOW_NODES:
        rail = value["vdd"] if name in HIGH_NODES else 0.0
        show(f"op_{name}_v", value[name])
        if not abs(value[name] - rail) <= RAIL_TOLERANCE:
            failures.append(f"{name} at {value[name]:.4g} V, {rail:.4g} V expected")
    show("op_x_v", value["x"])
    show("op_y_v", value["y"])
    if not abs(value["x"] - value["y"]) <= BALANCE_TOLERANCE:
        failures.append(f"x at {value['x']:.4g} V and y at {value['y']:.4g} V do not balance")
    common = 0.5 * (value["outp"] + value["outn"]) - value["vcm"]
    show("op_ocm_dev_mv", common * 1e3)
    if not abs(common) <= CM_TOLERANCE:
        failures.append(f"output common mode {common * 1e3:.4g} mV from vcm")
    if failures:
        raise measure.MeasureError("operating point not fully on: " + "; ".join(failures))


def loop(args):
    plot = raw.last(run_dir() / f"{args.bench}.raw", "ac")
    f_unity, margin = measure.phase_margin(*loop_gain(plot, args.bench))
    show("ugf_khz", f_unity / 1e3)
    show("pm_deg", margin)


def show_well_forward(plot):
    # largest forward bias of a bulk-driven well: vsrc above the well's input
    forward = np.max([plot["vsrc"].real - plot[w].real for w in WELLS], axis=0)
    show("well_fwd_mv", forward.max() * 1e3)


def settle(args):
    plot = raw.last(run_dir() / f"{args.bench}.raw", "tran")
    time = plot["time"].real
    differential = (plot["outp"] - plot["outn"]).real
    common = 0.5 * (plot["outp"] + plot["outn"]).real - plot["vcm"].real

    # a buffer that never starts also settles, so judge the final value first
    measure.check_final(differential[-1], FULL_SCALE, FULL_SCALE * GAIN_ERROR + STATED_OFFSET,
                        "differential output")
    measure.check_final(common[-1], 0.0, CM_TOLERANCE, "output common mode against vcm")
    show("final_mv", differential[-1] * 1e3)
    show("settle_us", measure.settling_time(time, differential, args.start, 1e-3) * 1e6)

    show_well_forward(plot)


def duty(args):
    plot = raw.last(run_dir() / "duty.raw", "tran")
    time = plot["time"].real
    differential = (plot["outp"] - plot["outn"]).real
    common = 0.5 * (plot["outp"] + plot["outn"]).real - plot["vcm"].real
    source = (plot["sp"] - plot["sn"]).real
    rises, falls = measure.edges(time, plot["en"].real, 0.5 * plot["en"].real.max())
    if not rises:
        raise measure.MeasureError("en never rises")

    # judge each wake on its own window, up to the next power-down
    settles = []
    for k, rise in enumerate(rises):
        stop = min([f for f in falls if f > rise], default=time[-1])
        window = (time >= rise) & (time <= stop)
        if window.sum() < 2:
            raise measure.MeasureError(f"no samples in wake {k + 1}")
        final = differential[window][-1]
        expected = source[window][-1]
        measure.check_final(final, expected, abs(expected) * GAIN_ERROR + STATED_OFFSET,
                            f"differential output of wake {k + 1}")
        measure.check_final(common[window][-1], 0.0, CM_TOLERANCE,
                            f"output common mode of wake {k + 1}")
        settle = measure.settling_time(time[window], differential[window], rise, 1e-3)
        show(f"settle_us_{k + 1}", settle * 1e6)
        settles.append(settle)
    show("wakes", len(settles))
    show("settle_us", measure.worst(settles, "max") * 1e6)

    show_well_forward(plot)


def follow(args):
    plot = raw.last(run_dir() / "follow.raw", "tran")
    time = plot["time"].real
    output = (plot["outp"] - plot["outn"]).real
    source = (plot["sp"] - plot["sn"]).real
    error, distortion = measure.tone_gain(time, output, source, args.frequency)
    show("gain_err_pct", abs(error))
    show("thd_db", distortion)
    common = 0.5 * (plot["outp"] + plot["outn"]).real - plot["vcm"].real
    show("ocm_dev_mv", measure.tail_peak(time, common, args.frequency) * 1e3)


def input_current(args):
    plot = raw.last(run_dir() / "input_current.raw")
    currents = [abs(plot[name][-1].real) for name in ("iinp", "iinn")]
    show("iinp_na", currents[0] * 1e9)
    show("iinn_na", currents[1] * 1e9)
    show("iin_na", measure.worst(currents, "max") * 1e9)


def mean_over(time, wave, window):
    if window.sum() < 2:
        raise measure.MeasureError("no samples in the averaging window")
    return np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0])


def powerdown(args):
    plot = raw.last(run_dir() / "powerdown.raw", "tran")
    time = plot["time"].real
    late = time >= args.start
    means = {}
    for pin in ("vdd", "ibias", "vcm", "inp", "inn"):
        means[pin] = mean_over(time, plot[f"i_{pin}"].real, late)
        show(f"i_{pin}_na", means[pin] * 1e9)
    show("ipd_na", measure.inflow([means["vdd"], means["ibias"], means["vcm"]]) / args.channels * 1e9)


def noise(args):
    plot = raw.last(run_dir() / "noise.raw", "noise")
    names = [n for n in plot.names if n.lower().startswith("onoise_") and n.lower() != "onoise_spectrum"]
    if not names:
        raise raw.RawError("noise plot holds no device contributions")
    total = abs(plot["onoise_spectrum"][0])

    # a device's total is the vector that its noise sources extend
    devices = sorted({n for n in names if any(other.startswith(n + "_") for other in names)})
    shares = sorted(((abs(plot[n][0]) / total) ** 2 * 100, n) for n in devices)
    for share, name in shares[::-1][:args.top]:
        label = name.split(".", 1)[1].replace("xdut.xfdda.xchannel.", "").split(".n")[0].replace(".", "_")
        show(f"share_pct_{label}", share)


def channel(plot, k):
    """Differential output, its common mode against vcm and the differential source of channel k."""
    outp, outn = plot[f"outp{k}"].real, plot[f"outn{k}"].real
    return outp - outn, 0.5 * (outp + outn) - plot["vcm"].real, (plot[f"sp{k}"] - plot[f"sn{k}"]).real


def check_channel(plot, k, at):
    """Raise unless channel k follows its input at sample index at."""
    differential, common, source = channel(plot, k)
    measure.check_final(differential[at], source[at], abs(source[at]) * GAIN_ERROR + STATED_OFFSET,
                        f"differential output of channel {k}")
    measure.check_final(common[at], 0.0, CM_TOLERANCE, f"output common mode of channel {k}")


def show_vcm(plot, time, start):
    """vcm pin current, late in the run and at its peak, and the largest move of vcm."""
    current = plot["i_vcm"].real
    after = time >= start
    show("i_vcm_na", mean_over(time, current, time >= time[-1] - LATE) * 1e9)
    show("i_vcm_peak_na", measure.worst(np.abs(current[after]), "max") * 1e9)
    vcm = plot["vcm"].real
    show("vcm_dev_mv", measure.worst(np.abs(vcm[after] - vcm[-1]), "max") * 1e3)


def x4_wake(args):
    plot = raw.last(run_dir() / "x4_wake.raw", "tran")
    time = plot["time"].real
    settles = []
    for k in range(CHANNELS):
        check_channel(plot, k, -1)
        differential, _, _ = channel(plot, k)
        settles.append(measure.settling_time(time, differential, args.start, 1e-3))
        show(f"settle_us_{k}", settles[-1] * 1e6)
    show("settle_us", measure.worst(settles, "max") * 1e6)
    show_vcm(plot, time, args.start)


def x4_neighbour(args):
    plot = raw.last(run_dir() / "x4_neighbour.raw", "tran")
    time = plot["time"].real
    rises, falls = measure.edges(time, plot["en0"].real, 0.5 * plot["en0"].real.max())
    if len(rises) < 2 or len(falls) < 2:
        raise measure.MeasureError("channel 0 switched fewer than twice")

    # channel 0 must have woken before each return to standby
    for fall in falls:
        check_channel(plot, 0, np.searchsorted(time, fall) - 1)

    # running channels, from channel 0's first edge on
    after = time >= rises[0]
    deviations = []
    for k in (1, 2):
        check_channel(plot, k, -1)
        differential, _, _ = channel(plot, k)
        deviations.append(measure.worst(np.abs(differential[after] - differential[-1]), "max"))
        show(f"dev_mv_{k}", deviations[-1] * 1e3)
    show("dev_mv", measure.worst(deviations, "max") * 1e3)
    show_vcm(plot, time, rises[0])


def x4_standby(args):
    plot = raw.last(run_dir() / "x4_standby.raw", "tran")
    time = plot["time"].real
    rises, _ = measure.edges(time, plot["en0"].real, 0.5 * plot["en0"].real.max())
    if not rises:
        raise measure.MeasureError("channel 0 never wakes")

    # every channel in standby over the last LATE before channel 0 wakes
    window = (time >= rises[0] - LATE) & (time < rises[0])
    means = {pin: mean_over(time, plot[f"i_{pin}"].real, window) for pin in ("vdd", "ibias", "vcm")}
    show("i_vcm_standby_na", means["vcm"] * 1e9)
    show("istandby_na", measure.inflow(list(means.values())) / CHANNELS * 1e9)

    check_channel(plot, 0, -1)
    differential, _, _ = channel(plot, 0)
    show("settle_us", measure.settling_time(time, differential, rises[0], 1e-3) * 1e6)
    show_vcm(plot, time, rises[0])


def x4_crosstalk(args):
    plot = raw.last(run_dir() / "x4_crosstalk.raw", "tran")
    time = plot["time"].real
    last = time >= time[-1] - 4 / args.frequency
    amplitudes = []
    for k in range(CHANNELS):
        differential, common, source = channel(plot, k)
        amplitudes.append(measure.harmonics(time, differential, args.frequency, count=1)[0])
        if k == 0:
            tone = measure.harmonics(time, source, args.frequency, count=1)[0]
            measure.check_final(amplitudes[0], tone, tone * GAIN_ERROR + STATED_OFFSET, "tone of channel 0")
            continue

        # a quiet channel must still follow its DC input
        measure.check_final(differential[last].mean(), source[-1], abs(source[-1]) * GAIN_ERROR + STATED_OFFSET,
                            f"differential output of channel {k}")
        measure.check_final(common[last].mean(), 0.0, CM_TOLERANCE, f"output common mode of channel {k}")
        if amplitudes[k] <= 0:
            raise measure.MeasureError(f"channel {k} holds no tone at all")
        show(f"xtalk_db_{k}", 20 * np.log10(amplitudes[k] / amplitudes[0]))
    show("xtalk_db", 20 * np.log10(measure.worst(amplitudes[1:], "max") / amplitudes[0]))
    show_vcm(plot, time, time[-1] - 4 / args.frequency)


BENCHES = {
    "closed_loop": closed_loop,
    "loop_dm": loop,
    "loop_cm": loop,
    "wake": settle,
    "wake_long": settle,
    "duty": duty,
    "powerup": settle,
    "follow": follow,
    "input_current": input_current,
    "powerdown": powerdown,
    "noise": noise,
    "x4_wake": x4_wake,
    "x4_neighbour": x4_neighbour,
    "x4_standby": x4_standby,
    "x4_crosstalk": x4_crosstalk,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pbmeas")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--start", type=float, default=0.0, help="event time in s")
    parser.add_argument("--top", type=int, default=10, help="devices listed by noise share")
    parser.add_argument("--frequency", type=float, default=1e3, help="test tone in Hz")
    parser.add_argument("--channels", type=int, default=1, help="channels that share the pin currents")
    parser.add_argument("--operating-point", action="store_true",
                        help="check the enables, clamps and balance written to op.raw first")
    args = parser.parse_args(argv)

    # a run at another power-down length names its edge time
    if "SIGNOFF_TOFF" in os.environ:
        args.start = float(os.environ["SIGNOFF_TOFF"])
    try:
        if args.operating_point:
            check_operating_point(raw.last(run_dir() / "op.raw"))
        BENCHES[args.bench](args)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"pbmeas {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
