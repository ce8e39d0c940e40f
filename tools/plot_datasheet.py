#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

# reach pbmeas and the layout picture's PNG mark from any working folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from pbmeas import measure, raw  # noqa: E402
from pbmeas.__main__ import loop_gain  # noqa: E402
from plot_layout import mark_generated  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "slow_hot": "#d62728", "fast_hot": "#ff7f0e"}
LIMITS = ROOT / "signoff/pocketbuffer.limits.toml"
SIGNOFF_RUN = ROOT / "build/signoff/pocketbuffer/spec"
MISMATCH_RUN = ROOT / "build/mismatch/cmrr/spec"
GAIN_CM = ROOT / "build/model_gain_cm.csv"
OUT = ROOT / "doc/plots"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# figures in values.csv carry six significant digits
AGREEMENT = 1e-4
SETTLE_BAND = 1e-3
# full-scale input range of each input pin
INPUT_RANGE = (0.35, 0.45)
WIDTH_PX, HEIGHT_PX, DPI = 640, 420, 100


class InputError(Exception):
    pass


def say(text, error=False):
    print(f"plot_datasheet: {text}", file=sys.stderr if error else sys.stdout, flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# readers

def read_limits(path=LIMITS):
    if not Path(path).is_file():
        raise InputError(f"{shown(path)}: no such limits file")
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def limit(limits, name, bound):
    if name not in limits or bound not in limits[name]:
        raise InputError(f"{shown(LIMITS)}: row {name} has no {bound}")
    return float(limits[name][bound])


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist); any unreadable line raises."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such values file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{shown(path)}: first line is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{shown(path)}, line {number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise InputError(f"{shown(path)}, line {number}: value {fields[2]!r} is not a number") from None
        if not np.isfinite(value):
            raise InputError(f"{shown(path)}, line {number}: value {fields[2]!r} is not finite")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


def recorded(rows, path, row, where):
    found = [value for name, place, value, _, _ in rows if name == row and place == where]
    if len(found) != 1:
        raise InputError(f"{shown(path)}: {len(found)} values of {row} at {where}, expected one")
    return found[0]


def sample_values(path, row):
    """Values of a row over mismatch samples, and the run folder name of each sample."""
    rows = [(value, where.replace(" ", "_")) for name, where, value, _, _ in read_values(path)
            if name == row and " sample " in where]
    if not rows:
        raise InputError(f"{shown(path)}: no sample values of {row}")
    return np.array([value for value, _ in rows]), [folder for _, folder in rows]


def read_plot(path, kind):
    try:
        plot = raw.last(path, kind)
    except (raw.RawError, ValueError, UnicodeDecodeError) as error:
        text = str(error)
        raise InputError(text if shown(path) in text or str(path) in text else f"{shown(path)}: {text}") from None
    if not np.all(np.isfinite(plot.data)):
        raise InputError(f"{shown(path)}: holds NaN or infinite values")
    return plot


def vectors(plot, path, *names):
    try:
        return [plot[name] for name in names]
    except raw.RawError as error:
        raise InputError(f"{shown(path)}: {error}") from None


def netlist_label(run, bench, corners):
    """How the channel was simulated, read from the cells each run was given: the drawn channel
    hides its leaves, so its heading is looked for first."""
    labels = set()
    for corner in corners:
        cells = Path(run) / bench / corner / "cells.spice"
        if not cells.is_file():
            raise InputError(f"{shown(cells)}: no such cells file, so the simulated netlist is unknown")
        headings = [line for line in cells.read_text().splitlines() if line.startswith("* pb_")]
        channel = [line for line in headings if line.startswith("* pb_channel,")]
        if channel:
            labels.add("drawn channel extracted" if "extracted" in channel[0] else "channel schematic")
            continue
        head = [line for line in headings if line.startswith("* pb_input")]
        labels.add("pb_input extracted" if any("extracted" in line for line in head) else "pb_input schematic")
    if len(labels) != 1:
        raise InputError(f"{shown(run)}/{bench}: corners were run on different netlists ({', '.join(sorted(labels))})")
    return labels.pop()


def event_time(folder):
    """Event time in s that the run's own measurement started from (its post script's --start)."""
    command = Path(folder) / "post.log.cmd"
    if not command.is_file():
        raise InputError(f"{shown(command)}: no such file, so the run's event time is unknown")
    found = re.search(r"--start[ =](\S+?)'?(\s|$)", command.read_text())
    if not found:
        raise InputError(f"{shown(command)}: names no --start")
    return float(found.group(1))


def agree(computed, recorded, what, path):
    if not np.isclose(computed, recorded, rtol=AGREEMENT, atol=0):
        raise InputError(f"{shown(path)}: {what} is {recorded:.6g} there but {computed:.6g} from the raw file, "
                         "so the two do not come from the same run")


def closed_loop_curves(run, corners, values):
    rows = read_values(values)
    curves = []
    for corner in corners:
        path = Path(run) / "closed_loop" / corner / "closed_loop.raw"
        plot = read_plot(path, "ac")
        freq, outp, outn = vectors(plot, path, "frequency", "outp", "outn")
        response = outp - outn
        bandwidth = measure.bandwidth(freq.real, response)
        agree(bandwidth / 1e3, recorded(rows, values, "bandwidth", corner), f"bandwidth at {corner}", values)
        curves.append((corner, freq.real, 20 * np.log10(np.abs(response)), bandwidth))
    return curves


def loop_curves(run, bench, corners, values):
    rows = read_values(values)
    row = {"loop_dm": "phase_margin_dm", "loop_cm": "phase_margin_cm"}[bench]
    curves = []
    for corner in corners:
        path = Path(run) / bench / corner / f"{bench}.raw"
        plot = read_plot(path, "ac")

        # check the vectors first, so a missing one names its file
        vectors(plot, path, "frequency", "outp", "outn", "fbp", "fbn")
        freq, gain = loop_gain(plot, bench)
        f_unity, margin = measure.phase_margin(freq, gain)
        agree(margin, recorded(rows, values, row, corner), f"{row} at {corner}", values)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        curves.append((corner, freq, 20 * np.log10(np.abs(gain)), phase, f_unity, margin))
    return curves


def settle_curves(run, bench, corners, values):
    rows = read_values(values)
    row = {"wake": "wake_time", "powerup": "powerup_time"}[bench]
    curves = []
    for corner in corners:
        folder = Path(run) / bench / corner
        path = folder / f"{bench}.raw"
        plot = read_plot(path, "tran")
        time, outp, outn = vectors(plot, path, "time", "outp", "outn")
        differential = (outp - outn).real
        start = event_time(folder)
        settle = measure.settling_time(time.real, differential, start, SETTLE_BAND)
        agree(settle * 1e6, recorded(rows, values, row, corner), f"{row} at {corner}", values)
        curves.append((corner, time.real, differential, start, settle))
    return curves


def histogram(values, width):
    """Counts in bins of the given width, aligned to whole multiples of it."""
    values = np.asarray(values, dtype=float)
    low = np.floor(values.min() / width) * width
    high = np.ceil(values.max() / width) * width
    if high <= low:
        high = low + width
    edges = np.arange(low, high + width / 2, width)
    counts, edges = np.histogram(values, bins=edges)
    return counts, edges


def read_gain_cm(paths):
    """Gain error against input common mode, as {corner: (vic_v, gain_error_pct)}.

    Each file has columns vic_v and gain_error_pct, and either a corner column or a
    name ending in the corner (gain_cm_slow_hot.csv). Lines starting with # are skipped.
    """
    curves = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise InputError(f"{shown(path)}: no such gain-against-common-mode file "
                             "(the model's record target writes it)")
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        reader = csv.DictReader(lines)
        columns = reader.fieldnames or []
        if not {"vic_v", "gain_error_pct"} <= set(columns):
            raise InputError(f"{shown(path)}: columns are {','.join(columns)}, expected vic_v and gain_error_pct")
        named = [c for c in CORNERS if path.stem.endswith(c)]
        if "corner" not in columns and not named:
            raise InputError(f"{shown(path)}: no corner column and no corner at the end of the file name")
        for number, record in enumerate(reader, start=2):
            corner = record.get("corner") or named[-1]
            if corner not in CORNERS:
                raise InputError(f"{shown(path)}, line {number}: unknown corner {corner!r}")
            try:
                point = (float(record["vic_v"]), float(record["gain_error_pct"]))
            except (TypeError, ValueError):
                raise InputError(f"{shown(path)}, line {number}: unreadable values") from None
            if not all(np.isfinite(point)):
                raise InputError(f"{shown(path)}, line {number}: value is not finite")
            curves.setdefault(corner, []).append(point)
    if not curves:
        raise InputError(f"{', '.join(shown(p) for p in paths)}: no points")
    ordered = {}
    for corner in [c for c in CORNERS if c in curves]:
        points = np.array(sorted(curves[corner]))
        if len(points) < 2:
            raise InputError(f"{corner}: fewer than two points of gain against common mode")
        ordered[corner] = (points[:, 0], points[:, 1])
    return ordered


# figures

def new_figure(rows=1):
    # matplotlib is imported here, so the readers and their tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI,
                                    sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, title, source, png, note):
    import matplotlib.pyplot as pyplot
    figure.suptitle(title, fontsize=10.5, y=0.975)
    figure.text(0.5, 0.905, source, ha="center", fontsize=8, color="0.3")
    figure.subplots_adjust(left=0.13, right=0.97, top=0.88, bottom=0.12, hspace=0.1)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)
    mark_generated(png, f"Generated by tools/plot_datasheet.py from {note}")
    return png


def corner_list(corners):
    return ", ".join(corners)


def draw_closed_loop(args, limits):
    curves = closed_loop_curves(args.run, args.corners, args.run / "values.csv")
    label = netlist_label(args.run, "closed_loop", args.corners)
    floor = limit(limits, "bandwidth", "min") * 1e3
    figure, (axis,) = new_figure()
    for corner, freq, gain_db, bandwidth in curves:
        axis.semilogx(freq, gain_db, color=COLOURS[corner], label=f"{corner}, -3 dB at {bandwidth / 1e3:.1f} kHz")
        axis.plot(bandwidth, gain_db[0] - 10 * np.log10(2), "o", color=COLOURS[corner], markersize=4)
    axis.axhline(-3, color="0.5", linestyle=":", linewidth=0.8)
    axis.axvline(floor, color="k", linestyle="--", linewidth=0.9, label=f"limit, at least {floor / 1e3:g} kHz")
    axis.set_ylim(-40, 5)
    axis.set_xlim(curves[0][1][0], curves[0][1][-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|v(outp) - v(outn)| (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    return finish(figure, "Closed-loop response, 1 MOhm sources, 10 pF loads, 1 V differential drive",
                  f"signoff run, {label}; {corner_list(args.corners)}",
                  args.out / "closed_loop.png", f"{shown(args.run)}/closed_loop")


def draw_loop(args, limits, bench):
    curves = loop_curves(args.run, bench, args.corners, args.run / "values.csv")
    label = netlist_label(args.run, bench, args.corners)
    row, name = {"loop_dm": ("phase_margin_dm", "Differential"),
                 "loop_cm": ("phase_margin_cm", "Common-mode")}[bench]
    floor = limit(limits, row, "min")
    figure, (magnitude, phase) = new_figure(2)
    for corner, freq, gain_db, phase_deg, f_unity, margin in curves:
        colour = COLOURS[corner]
        magnitude.semilogx(freq, gain_db, color=colour, label=corner)
        phase.semilogx(freq, phase_deg, color=colour,
                       label=f"{corner}, {margin:.1f} deg at {f_unity / 1e3:.1f} kHz")
        magnitude.plot(f_unity, 0, "o", color=colour, markersize=4)
        at_unity = np.interp(np.log10(f_unity), np.log10(freq), phase_deg)
        phase.vlines(f_unity, -180, at_unity, color=colour, linewidth=1.6)
        phase.plot(f_unity, at_unity, "o", color=colour, markersize=4)
    magnitude.axhline(0, color="0.5", linestyle=":", linewidth=0.8)
    phase.axhline(-180, color="k", linestyle="--", linewidth=0.9)
    phase.axhline(floor - 180, color="0.5", linestyle=":", linewidth=0.9,
                  label=f"limit, margin at least {floor:g} deg")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    phase.set_xlim(curves[0][1][0], curves[0][1][-1])
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.set_ylim(-40, 100)
    handles, labels = phase.get_legend_handles_labels()
    magnitude.legend(handles, labels, fontsize=7, loc="upper right", title="phase margin", title_fontsize=7)
    return finish(figure, f"{name} loop gain T and phase margin, 10 pF loads",
                  f"signoff run, {label}; {corner_list(args.corners)}; margin drawn from -180 deg at |T| = 1",
                  args.out / f"{bench}.png", f"{shown(args.run)}/{bench}")


def draw_cmrr(args, limits):
    values_path = args.mismatch / "values.csv"
    values, folders = sample_values(values_path, "cmrr")
    label = netlist_label(args.mismatch, "cmrr", folders)
    floor = limit(limits, "cmrr", "min")
    counts, edges = histogram(values, args.bin_db)
    figure, (axis,) = new_figure()
    axis.bar(edges[:-1], counts, width=np.diff(edges), align="edge", color="#1f77b4", edgecolor="white",
             linewidth=0.6, label=f"{len(values)} samples, worst {values.min():.1f} dB, "
                                  f"mean {values.mean():.1f} dB")
    axis.axvline(floor, color="k", linestyle="--", linewidth=0.9, label=f"limit, at least {floor:g} dB")
    axis.set_xlim(min(floor, edges[0]) - args.bin_db, edges[-1] + args.bin_db)
    axis.set_ylim(0, counts.max() * 1.25)
    axis.set_xlabel(f"DC CMRR, input common mode 0.35 to 0.45 V (dB), {args.bin_db:g} dB bins")
    axis.set_ylabel("Samples")
    axis.grid(True, axis="y", linewidth=0.3)
    handles, labels = axis.get_legend_handles_labels()
    axis.legend(handles[::-1], labels[::-1], fontsize=8, loc="upper right")
    return finish(figure, "Untrimmed DC CMRR over mismatch samples",
                  f"mismatch run, {label}; tt, {len(values)} samples",
                  args.out / "cmrr_histogram.png", shown(values_path))


def draw_settle(args, limits, bench):
    curves = settle_curves(args.run, bench, args.corners, args.run / "values.csv")
    label = netlist_label(args.run, bench, args.corners)
    row, title, event = {
        "wake": ("wake_time", "Wake from power-down, inputs at 0.45 and 0.35 V", "en rises"),
        "powerup": ("powerup_time", "Power-up with en high, 10 us supply ramp, inputs at 0.45 and 0.35 V",
                    "supply ramp starts"),
    }[bench]
    ceiling = limit(limits, row, "max") * 1e-6
    starts = {start for _, _, _, start, _ in curves}
    if len(starts) != 1:
        raise InputError(f"{shown(args.run)}/{bench}: corners start from different event times")
    start = starts.pop()
    figure, (wave, distance) = new_figure(2)
    for corner, time, differential, _, settle in curves:
        colour = COLOURS[corner]
        final = differential[-1]
        wave.plot(time * 1e6, differential * 1e3, color=colour, label=corner)
        distance.semilogy(time * 1e6, np.maximum(np.abs(differential - final), 1e-9) * 1e3, color=colour,
                          label=f"{corner}, {settle * 1e6:.1f} us")
        distance.plot((start + settle) * 1e6, SETTLE_BAND * 1e3, "o", color=colour, markersize=4)
    for axis in (wave, distance):
        axis.axvline(start * 1e6, color="0.4", linestyle=":", linewidth=0.9)
        axis.axvline((start + ceiling) * 1e6, color="k", linestyle="--", linewidth=0.9)
        axis.grid(True, which="major", linewidth=0.3)
    wave.text(start * 1e6, 0.45, f" {event}", transform=wave.get_xaxis_transform(), fontsize=7, color="0.3")
    wave.text((start + ceiling) * 1e6, 0.45, f"{ceiling * 1e6:g} us limit ", transform=wave.get_xaxis_transform(),
              fontsize=7, ha="right")
    distance.axhline(SETTLE_BAND * 1e3, color="0.5", linestyle=":", linewidth=0.8)
    wave.set_ylabel("Differential\noutput (mV)")
    distance.set_ylabel("Distance from\nfinal (mV)")
    distance.set_xlabel("Time (us)")
    distance.set_ylim(1e-2, 3e2)
    wave.set_ylim(-30, 125)

    # keep the legend left of the limit line, where every corner has settled
    distance.set_xlim(0, curves[0][1][-1] * 1e6)
    edge = distance.transAxes.inverted().transform(distance.transData.transform(((start + ceiling) * 1e6, 1)))[0]
    distance.legend(fontsize=7, loc="upper right", bbox_to_anchor=(edge - 0.01, 1.0),
                    title=f"time to within {SETTLE_BAND * 1e3:g} mV", title_fontsize=7)
    return finish(figure, title, f"signoff run, {label}; {corner_list(args.corners)}",
                  args.out / f"{bench}.png", f"{shown(args.run)}/{bench}")


def draw_gain_cm(args, limits):
    curves = read_gain_cm(args.gain_cm)
    figure, (axis,) = new_figure()
    for edge in INPUT_RANGE:
        axis.axvline(edge, color="0.5", linestyle=":", linewidth=0.9, label="input range" if edge == INPUT_RANGE[0] else None)
    for corner, (vic, error) in curves.items():
        axis.plot(vic, error, "o-", color=COLOURS[corner], markersize=3, label=corner)
    axis.axhline(0, color="k", linewidth=0.6)
    span = max(abs(e).max() for _, e in curves.values())
    axis.set_ylim(-span * 1.2, span * 1.5)
    axis.set_xlabel("Input common mode (V)")
    axis.set_ylabel("Gain error (%), above one positive")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right", ncol=3)
    sources = ", ".join(shown(p) for p in args.gain_cm)
    return finish(figure, "Gain error against input common mode, vcm at 0.40 V",
                  f"model records, {sources}; {corner_list(curves)}",
                  args.out / "gain_cm.png", sources)


PLOTS = {
    "closed_loop": draw_closed_loop,
    "loop_dm": lambda args, limits: draw_loop(args, limits, "loop_dm"),
    "loop_cm": lambda args, limits: draw_loop(args, limits, "loop_cm"),
    "cmrr": draw_cmrr,
    "wake": lambda args, limits: draw_settle(args, limits, "wake"),
    "powerup": lambda args, limits: draw_settle(args, limits, "powerup"),
    "gain_cm": draw_gain_cm,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs' outputs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", type=Path, default=SIGNOFF_RUN, help="signoff run output (default: %(default)s)")
    parser.add_argument("--mismatch", type=Path, default=MISMATCH_RUN,
                        help="CMRR mismatch run output (default: %(default)s)")
    parser.add_argument("--gain-cm", type=Path, nargs="+", default=[GAIN_CM],
                        help="gain-against-common-mode CSV files (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--bin-db", type=float, default=2.0, help="CMRR histogram bin width in dB")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    names = args.plots or list(PLOTS)

    try:
        limits = read_limits()
    except InputError as error:
        say(f"failed: {error}", error=True)
        return 1

    # draw each plot, carry on past a failed one, and fail at the end
    failed = []
    for name in names:
        try:
            png = PLOTS[name](args, limits)
        except (InputError, measure.MeasureError) as error:
            say(f"{name}: failed: {error}", error=True)
            failed.append(name)
            continue
        say(f"{name}: wrote {shown(png)}, {png.stat().st_size // 1024} kB")
    if failed:
        say(f"{len(failed)} of {len(names)} plots not drawn: {', '.join(failed)}", error=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
