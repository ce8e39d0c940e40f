"""Figures from simulated waveforms"""
import numpy as np
from scipy import fft


class MeasureError(Exception):
    pass


def _finite(*arrays):
    for array in arrays:
        if len(array) < 2 or not np.all(np.isfinite(array)):
            raise MeasureError("waveform is empty or holds NaN")


def bandwidth(freq, response):
    """-3 dB frequency of a low-pass response, against its lowest-frequency gain."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    _finite(freq, magnitude)
    limit = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < limit)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB in the swept range")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own reference")

    # interpolate in log frequency and dB
    f0, f1 = np.log10(freq[k - 1]), np.log10(freq[k])
    g0, g1 = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    target = 20 * np.log10(limit)
    return 10 ** (f0 + (target - g0) * (f1 - f0) / (g1 - g0))


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a return ratio T (positive real at DC)."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _finite(freq, np.abs(loop_gain))
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise MeasureError("loop gain never falls below one in the swept range")
    k = crossing[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # interpolate the crossing in log frequency
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = m0 / (m0 - m1)
    f_unity = 10 ** (np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1])))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return f_unity, 180.0 + phase_unity


def settling_time(time, wave, start, tolerance):
    """Time after start until wave stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _finite(time, wave)
    if not 0 <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the run")
    final = wave[-1]
    after = time >= start
    outside = np.nonzero(after & (np.abs(wave - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(time):
        raise MeasureError("wave is still outside the tolerance at the end of the run")

    # interpolate the last exit from the band
    edge = final + np.sign(wave[k] - final) * tolerance
    share = (wave[k] - edge) / (wave[k] - wave[k + 1])
    return time[k] + share * (time[k + 1] - time[k]) - start


def edges(time, wave, level):
    """Rising and falling crossings of a level, interpolated in time."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _finite(time, wave)
    above = wave > level
    rises, falls = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - wave[k]) / (wave[k + 1] - wave[k])
        crossing = time[k] + share * (time[k + 1] - time[k])
        (rises if above[k + 1] else falls).append(float(crossing))
    return rises, falls


def check_final(value, expected, tolerance, what):
    """Raise unless a final value lies within tolerance of what the input asks for."""
    if not np.isfinite(value) or abs(value - expected) > tolerance:
        raise MeasureError(f"{what} ends at {value:.6g}, expected {expected:.6g} within {tolerance:.3g}")
    return value


def _cycles(time, wave, frequency, cycles, points):
    period = 1.0 / frequency
    stop = time[-1]
    begin = stop - cycles * period
    if begin < time[0]:
        raise MeasureError(f"run holds fewer than {cycles} cycles")
    grid = begin + np.arange(points) * (cycles * period / points)
    return np.interp(grid, time, wave)


def spectrum(time, wave, frequency, cycles, points):
    """Amplitude spectrum of the last whole cycles of a run, resampled evenly.

    Bin k lies at k frequency / cycles; a tone of amplitude A reads A in its bin.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _finite(time, wave)
    samples = _cycles(time, wave, frequency, cycles, points)
    amplitude = np.abs(fft.rfft(samples - samples.mean())) * 2 / points
    return np.arange(amplitude.size) * frequency / cycles, amplitude


def harmonics(time, wave, frequency, cycles=4, count=9, points=4096):
    """Amplitudes of the fundamental and its harmonics over the last whole cycles."""
    _, amplitude = spectrum(time, wave, frequency, cycles, points)
    bins = [cycles * n for n in range(1, count + 1)]
    if bins[-1] >= len(amplitude):
        raise MeasureError("too few points for the harmonics asked")
    return amplitude[bins]


def thd_db(time, wave, frequency, cycles=4, count=9):
    amplitudes = harmonics(time, wave, frequency, cycles, count)
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def tone_gain(time, output, source, frequency, cycles=4):
    """Gain error of a tone from source to output in percent, signed, and the output's THD in dB."""
    out_amplitude = harmonics(time, output, frequency, cycles=cycles, count=1)[0]
    in_amplitude = harmonics(time, source, frequency, cycles=cycles, count=1)[0]
    if in_amplitude == 0:
        raise MeasureError("the source carries no tone")
    return (out_amplitude / in_amplitude - 1) * 100, thd_db(time, output, frequency, cycles=cycles)


def tail_peak(time, wave, frequency, cycles=4):
    """Largest magnitude of a waveform over its last whole cycles."""
    last = np.asarray(time) >= time[-1] - cycles / frequency
    return worst(np.abs(np.asarray(wave)[last]), "max")


def worst(values, kind):
    """The least favourable of several values: 'max' for an upper limit, 'min' for a lower one."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value is not a number")
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    raise MeasureError(f"unknown kind {kind}")


def inflow(currents):
    """Sum of the currents flowing into pins; a pin whose current flows out counts zero."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise MeasureError("no currents, or a current is not a number")
    return float(np.clip(currents, 0, None).sum())
