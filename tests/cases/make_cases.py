#!/usr/bin/env python3
"""Known-answer raw files"""
import sys
from pathlib import Path

import numpy as np

# one-pole closed loop: -3 dB at 12 kHz
BANDWIDTH = 12e3
# loop gain A0 / ((1 + s/p1)(1 + s/p2)): unity and margin follow in the test
LOOP = (2000.0, 10.0, 40e3)
# step: 100 mV with a 10 us time constant, edge at 100 us
STEP = (0.1, 10e-6, 100e-6)
# duty cycle: 100 us off, 400 us on, the sign swapped each cycle, one time constant a wake
DUTY = (100e-6, 400e-6, 0.1)
DUTY_CASES = {"duty": (10e-6, 30e-6, 20e-6), "duty_reversed": (30e-6, 20e-6, 10e-6)}
# follow tone: 1 kHz, 100 mV, second harmonic 1 % and third 0.1 %
TONE = (1e3, 0.1, 0.01, 0.001)
# model against transistors: one-pole responses, transistors at 20 kHz, the model above and below;
# in the last, the transistor buffer never wakes and its response is a flat 1e-6
MODEL_CASES = {"model_above": (20e3, 22e3), "model_below": (20e3, 18e3), "model_dead": (None, 18e3)}
# noise at 1 kHz: 1 uV/rtHz in all, shared 60, 30 and 10 % in power
NOISE = (1e-6, 0.6, 0.3, 0.1)
# array wake: each channel's time constant, in both orders; the last case leaves channel 2 off
X4_WAKE_CASES = {"x4_wake": (10e-6, 30e-6, 20e-6, 15e-6), "x4_wake_reversed": (15e-6, 20e-6, 30e-6, 10e-6),
                 "x4_wake_dead": (10e-6, 30e-6, None, 15e-6)}
# neighbour switching: peak deviation of channels 1 and 2 in V, in both orders; the last case
# leaves channel 0 asleep
X4_NEIGHBOUR_CASES = {"x4_neighbour": (0.3e-3, 0.7e-3, True), "x4_neighbour_reversed": (0.7e-3, 0.3e-3, True),
                      "x4_neighbour_asleep": (0.3e-3, 0.7e-3, False)}
# bias standby: vdd, ibias and vcm pin currents before the wake, then one time constant
X4_STANDBY = (200e-9, 40e-9, -2e-9, 10e-6, 300e-6)
# crosstalk: 1 kHz amplitude of each channel's differential output, in both orders
X4_CROSSTALK_CASES = {"x4_crosstalk": (0.1, 1e-4, 1e-5, 3e-5), "x4_crosstalk_reversed": (0.1, 3e-5, 1e-5, 1e-4)}
# operating point of an array loop bench: every node at its rail, x and y balanced; each bad
# case moves one node, where valid stops half-way, vssf floats, or y leaves x
ARRAY_OP = {"vdd": 0.6, "vcm": 0.4, "outp": 0.402, "outn": 0.401, "en_bias": 0.6, "en": 0.6, "valid": 0.6,
            "bias_early": 0.6, "early": 0.6, "enable": 0.6, "release": 0.6, "vsrc": 0.595, "vso": 0.598,
            "enable_b": 0.0, "vssf": 0.003, "x": 0.25, "y": 0.2502}
ARRAY_OP_FAULTS = {"op_halfway": ("valid", 0.3), "op_floating": ("vssf", 0.2), "op_unbalanced": ("y", 0.22)}
# full power-down of four channels: vdd, ibias, vcm, inp and inn pin currents
X4_POWERDOWN = (40e-9, 2e-9, -1e-9, -0.1e-9, -0.7e-9)


def write(path, plotname, names, columns, is_complex=False):
    points = len(columns[0])
    lines = [f"Title: known-answer case written by tests/cases/make_cases.py",
             "Date: none",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}",
             f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{'voltage' if k else names[0]}" for k, name in enumerate(names)]
    lines.append("Binary:")

    # store point by point, every vector of a point together, as ngspice does
    if is_complex:
        values = np.array(columns, dtype=complex).T.astype("<c16")
    else:
        values = np.array([np.real(column) for column in columns], dtype=float).T.astype("<f8")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + values.tobytes())
    print(f"make_cases: {path.parent.name}/{path.name}")


def main(folder):
    folder = Path(folder)

    # closed loop and loop gains
    freq = np.logspace(0, 6, 121).astype(complex)
    response = 1 / (1 + 1j * freq.real / BANDWIDTH)
    write(folder / "one_pole" / "closed_loop.raw", "AC Analysis", ["frequency", "outp", "outn"],
          [freq, response / 2, -response / 2], True)
    gain, p1, p2 = LOOP
    loop = gain / ((1 + 1j * freq.real / p1) * (1 + 1j * freq.real / p2))
    # feedback nodes carry 1 V each way, outputs carry -T / 2 each way
    write(folder / "two_pole" / "loop_dm.raw", "AC Analysis", ["frequency", "outp", "outn", "fbp", "fbn"],
          [freq, -loop / 2, loop / 2, 0.5 + 0 * freq, -0.5 + 0 * freq], True)
    write(folder / "two_pole" / "loop_cm.raw", "AC Analysis", ["frequency", "outp", "outn", "fbp", "fbn"],
          [freq, -loop, -loop, 1 + 0 * freq, 1 + 0 * freq], True)

    # the array loop benches' operating points, good and bad, beside the same loop gain
    cases = {"two_pole": {}, **{case: dict([fault]) for case, fault in ARRAY_OP_FAULTS.items()}}
    for case, moved in cases.items():
        point = dict(ARRAY_OP, **moved)
        write(folder / case / "op.raw", "Operating Point", [f"{name}_v" for name in point],
              [[value] for value in point.values()])
        if case != "two_pole":
            write(folder / case / "loop_dm.raw", "AC Analysis", ["frequency", "outp", "outn", "fbp", "fbn"],
                  [freq, -loop / 2, loop / 2, 0.5 + 0 * freq, -0.5 + 0 * freq], True)

    # rising and falling steps
    amplitude, tau, edge = STEP
    time = np.linspace(0, 400e-6, 1601)
    rise = np.where(time < edge, 0, amplitude * (1 - np.exp(-(time - edge) / tau)))
    fall = np.where(time < edge, 2 * amplitude, amplitude * (1 + np.exp(-(time - edge) / tau)))
    vcm = np.full_like(time, 0.4)
    vsrc = np.full_like(time, 0.59)
    names = ["time", "outp", "outn", "vcm", "vsrc", "ip", "in"]
    write(folder / "rise" / "wake.raw", "Transient Analysis", names,
          [time, vcm + rise / 2, vcm - rise / 2, vcm, vsrc, vcm + 0.05, vcm - 0.05])
    write(folder / "fall" / "wake.raw", "Transient Analysis", names,
          [time, vcm + fall / 2, vcm - fall / 2, vcm, vsrc, vcm + 0.05, vcm - 0.05])

    # a buffer that never starts: outputs held at vcm
    write(folder / "dead" / "wake.raw", "Transient Analysis", names,
          [time, vcm, vcm, vcm, vsrc, vcm + 0.05, vcm - 0.05])

    # duty-cycled wakes, and one whose output keeps the old sign
    off, on, amplitude = DUTY
    period = off + on
    cases = dict(DUTY_CASES, duty_stuck=DUTY_CASES["duty"])
    for case, taus in cases.items():
        time = np.linspace(0, len(taus) * period, 1501)
        en = np.zeros_like(time)
        source = np.zeros_like(time)
        output = np.zeros_like(time)
        for k, tau in enumerate(taus):
            start = k * period + off
            sign = 1 if k % 2 == 0 else -1
            held = -sign if case == "duty_stuck" and k == len(taus) - 1 else sign
            awake = (time >= start - 1e-9) & (time < start + on - 1e-9)
            # en crosses half its swing exactly at the wake
            en[awake] = 0.6
            en[np.argmax(awake)] = 0.3
            source[time >= k * period + off / 2] = sign * amplitude
            output[awake] = held * amplitude * (1 - np.exp(-(time[awake] - start) / tau))
        vcm = np.full_like(time, 0.4)
        write(folder / case / "duty.raw", "Transient Analysis",
              ["time", "outp", "outn", "vcm", "vsrc", "ip", "in", "sp", "sn", "en"],
              [time, vcm + output / 2, vcm - output / 2, vcm, vcm + 0.19, vcm + source / 4,
               vcm - source / 4, vcm + source / 2, vcm - source / 2, en])

    # follow tone with known distortion
    frequency, level, second, third = TONE
    time = np.linspace(0, 5e-3, 5001)
    phase = 2 * np.pi * frequency * time
    source = level * np.sin(phase)
    output = 0.99 * level * np.sin(phase) + second * level * np.sin(2 * phase) + third * level * np.sin(3 * phase)
    write(folder / "tone" / "follow.raw", "Transient Analysis", ["time", "outp", "outn", "sp", "sn", "vcm"],
          [time, 0.4 + output / 2, 0.4 - output / 2, 0.4 + source / 2, 0.4 - source / 2, 0.4 + 0 * time])

    # noise contributions of two devices and a resistor
    total, first, second, rest = NOISE
    device = "onoise_m.xdut.xfdda.xchannel.xinput.{}.nsg13_lv_pmos"
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [np.array([1e3]), np.array([total]), np.array([total])]
    for name, share in (("xma1", first), ("xmb1", second)):
        density = total * np.sqrt(share)
        names += [device.format(name), device.format(name) + "_id", device.format(name) + "_1overf"]
        columns += [np.array([density]), np.array([density * 0.8]), np.array([density * 0.6])]
    names.append("onoise_r.xdut.xsource")
    columns.append(np.array([total * np.sqrt(rest)]))
    write(folder / "shares" / "noise.raw", "Noise Spectral Density Curves", names, columns)

    # model and transistor buffers in one closed-loop run, 10 % apart either way
    for case, (transistor, model) in MODEL_CASES.items():
        columns = [freq]
        for corner in (transistor, model):
            response = 1e-6 + 0 * freq if corner is None else 1 / (1 + 1j * freq.real / corner)
            columns += [response / 2, -response / 2]
        write(folder / case / "model_ac.raw", "AC Analysis", ["frequency", "outp", "outn", "outpm", "outnm"],
              columns, True)
        levels = [np.array([value]) for value in (0.0, 0.41, 0.39, 0.405, 0.405)]
        write(folder / case / "model_op.raw", "Operating Point", ["v-sweep", "outp", "outn", "outpm", "outnm"],
              levels)

    # array wake: every channel settles from zero with its own time constant, after 100 us
    vcm = np.full_like(time, 0.4)
    sources = (0.1, -0.1, 0.06, -0.04)
    for case, taus in X4_WAKE_CASES.items():
        names, columns = ["time", "vcm", "en0", "i_vcm"], [time, vcm, np.where(time < edge, 0, 0.6), 0 * time]
        for k, (tau, level) in enumerate(zip(taus, sources)):
            output = 0 * time if tau is None else np.where(time < edge, 0, level * (1 - np.exp(-(time - edge) / tau)))
            names += [f"outp{k}", f"outn{k}", f"sp{k}", f"sn{k}"]
            columns += [vcm + output / 2, vcm - output / 2, vcm + level / 2 + 0 * time, vcm - level / 2 + 0 * time]
        write(folder / case / "x4_wake.raw", "Transient Analysis", names, columns)

    # neighbour switching: channel 0 wakes at 400 and 1200 us and sleeps at 800 and 1600 us;
    # channels 1 and 2 hold +100 and -100 mV and dip by a known peak 20 us after each edge
    time = np.linspace(0, 2e-3, 8001)
    vcm = np.full_like(time, 0.4)
    wakes, sleeps = (400e-6, 1200e-6), (800e-6, 1600e-6)
    awake = np.zeros_like(time, dtype=bool)
    for wake, sleep in zip(wakes, sleeps):
        awake |= (time >= wake) & (time < sleep)
    for case, (first, second, wakes_up) in X4_NEIGHBOUR_CASES.items():
        names, columns = ["time", "vcm", "en0", "i_vcm"], [time, vcm, np.where(awake, 0.6, 0.0), 0 * time]
        output0 = np.where(awake & wakes_up, 0.1, 0.0)
        for k, (level, peak) in enumerate(((0.1, 0.0), (0.1, first), (-0.1, second))):
            dip = sum(peak * np.exp(-((time - edge - 20e-6) / 5e-6) ** 2) for edge in wakes + sleeps)
            output = output0 if k == 0 else level - np.sign(level) * dip
            names += [f"outp{k}", f"outn{k}", f"sp{k}", f"sn{k}"]
            columns += [vcm + output / 2, vcm - output / 2, vcm + level / 2 + 0 * time, vcm - level / 2 + 0 * time]
        write(folder / case / "x4_neighbour.raw", "Transient Analysis", names, columns)

    # bias standby: steady pin currents, then channel 0 wakes with one time constant
    i_vdd, i_ibias, i_vcm, tau, wake = X4_STANDBY
    time = np.linspace(0, 700e-6, 2801)
    vcm = np.full_like(time, 0.4)
    output = np.where(time < wake, 0, 0.1 * (1 - np.exp(-(time - wake) / tau)))
    write(folder / "x4_standby" / "x4_standby.raw", "Transient Analysis",
          ["time", "outp0", "outn0", "sp0", "sn0", "vcm", "en0", "i_vdd", "i_ibias", "i_vcm"],
          [time, vcm + output / 2, vcm - output / 2, vcm + 0.05 + 0 * time, vcm - 0.05 + 0 * time, vcm,
           np.where(time < wake, 0, 0.6), i_vdd + 0 * time, i_ibias + 0 * time, i_vcm + 0 * time])

    # crosstalk: the tone on channel 0, a known part of it on the others over their DC inputs
    time = np.linspace(0, 5.4e-3, 10801)
    vcm = np.full_like(time, 0.4)
    tone = np.sin(2 * np.pi * 1e3 * time)
    levels = (0.0, 0.04, -0.04, 0.02)
    for case, amplitudes in X4_CROSSTALK_CASES.items():
        names, columns = ["time", "vcm", "i_vcm"], [time, vcm, 0 * time]
        for k, (amplitude, level) in enumerate(zip(amplitudes, levels)):
            source = 0.1 * tone if k == 0 else level + 0 * time
            output = level + amplitude * tone
            names += [f"outp{k}", f"outn{k}", f"sp{k}", f"sn{k}"]
            columns += [vcm + output / 2, vcm - output / 2, vcm + source / 2, vcm - source / 2]
        write(folder / case / "x4_crosstalk.raw", "Transient Analysis", names, columns)

    # full power-down of four channels
    time = np.linspace(0, 300e-6, 301)
    write(folder / "x4_powerdown" / "powerdown.raw", "Transient Analysis",
          ["time", "i_vdd", "i_ibias", "i_vcm", "i_inp", "i_inn"],
          [time] + [value + 0 * time for value in X4_POWERDOWN])

    # truncated copy of the rising step
    data = (folder / "rise" / "wake.raw").read_bytes()
    (folder / "truncated").mkdir(exist_ok=True)
    (folder / "truncated" / "wake.raw").write_bytes(data[: len(data) * 2 // 3])
    print("make_cases: truncated/wake.raw")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
