"""Model parameters from block sweeps"""
import numpy as np


class FitError(Exception):
    pass


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    for array in arrays:
        if array.size < 2 or not np.all(np.isfinite(array)):
            raise FitError("sweep is empty or holds NaN")
    if any(a.shape != arrays[0].shape for a in arrays):
        raise FitError("sweep vectors differ in length")
    return arrays


def crossing(x, y, level=0.0):
    """The one x at which y crosses level, interpolated."""
    x, y = _checked(x, y)
    above = y > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    if k.size == 0:
        raise FitError(f"sweep never crosses {level:g}")
    if k.size > 1:
        raise FitError(f"sweep crosses {level:g} {k.size} times")
    k = k[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope(x, y, at, span):
    """Slope of a straight line through the points within span of at."""
    x, y = _checked(x, y)
    window = np.abs(x - at) <= span * (1 + 1e-9)
    if window.sum() < 3:
        raise FitError(f"fewer than 3 points within {span:g} of {at:g}")
    return float(np.polyfit(x[window], y[window], 1)[0])


def value_at(x, y, at):
    x, y = _checked(x, y)
    if not min(x[0], x[-1]) <= at <= max(x[0], x[-1]):
        raise FitError(f"{at:g} lies outside the sweep")
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def cell_law(bulk, differential, half, at, span, order=3):
    """ln g coefficients of a bulk-driven cell from one input's sweep.

    bulk sweeps one input of the cell with its partner held at at; differential is the
    x current less the y current, and half the current of each main device at balance.
    Returns [l1, l2, ...] with ln g(v) - ln g(at) = l1 u + l2 u^2 + ..., u = v - at.
    """
    bulk, differential = _checked(bulk, differential)
    if not half > 0:
        raise FitError("the cell's main devices carry no current")
    ratio = differential / (2 * half)
    window = np.abs(bulk - at) <= span * (1 + 1e-9)
    if window.sum() < order + 2:
        raise FitError(f"fewer than {order + 2} points within {span:g} of {at:g}")
    if np.any(np.abs(ratio[window]) >= 1):
        raise FitError("the differential current exceeds the cell's current")

    # the main devices mirror replicas that share the sink, so x less y is
    # 2 Ib tanh of half the ln g difference
    difference = 2 * np.arctanh(ratio[window])
    u = bulk[window] - at
    columns = np.stack([u ** (n + 1) for n in range(order)], axis=1)
    coefficients, *_ = np.linalg.lstsq(columns, difference, rcond=None)
    return [float(c) for c in coefficients]


def exponential_law(x, ratio, at, span, order=3):
    """Coefficients of ln ratio = c1 u + c2 u^2 + ..., u = x - at, with ratio 1 at at."""
    x, ratio = _checked(x, ratio)
    window = np.abs(x - at) <= span * (1 + 1e-9)
    if window.sum() < order + 2:
        raise FitError(f"fewer than {order + 2} points within {span:g} of {at:g}")
    if np.any(ratio[window] <= 0):
        raise FitError("the current changes sign within the fit")
    u = x[window] - at
    columns = np.stack([u ** (n + 1) for n in range(order)], axis=1)
    coefficients, *_ = np.linalg.lstsq(columns, np.log(ratio[window]), rcond=None)
    return [float(c) for c in coefficients]


def exponential(x, y, at, span):
    """y = y0 exp(k (x - at)) fitted in log over the points within span of at."""
    x, y = _checked(x, y)
    window = (np.abs(x - at) <= span * (1 + 1e-9)) & (y > 0)
    if window.sum() < 3:
        raise FitError(f"fewer than 3 positive points within {span:g} of {at:g}")
    k, log_y0 = np.polyfit(x[window] - at, np.log(y[window]), 1)
    return float(np.exp(log_y0)), float(k)


def capacitance(frequency, admittance):
    """Capacitance of an admittance at one frequency."""
    frequency = float(np.real(frequency))
    if frequency <= 0 or not np.isfinite(admittance):
        raise FitError("admittance is not a number, or its frequency is not positive")
    return float(np.imag(admittance) / (2 * np.pi * frequency))


def series_rc(frequency, admittance):
    """R and C of a series branch from its admittance at one frequency."""
    frequency = float(np.real(frequency))
    if frequency <= 0 or not np.isfinite(admittance) or admittance == 0:
        raise FitError("branch admittance is zero or not a number")
    impedance = 1 / admittance
    if impedance.real <= 0 or impedance.imag >= 0:
        raise FitError(f"branch impedance {impedance:.4g} is not a resistor in series with a capacitor")
    return float(impedance.real), float(-1 / (2 * np.pi * frequency * impedance.imag))


def error_pct(model, reference):
    """Unsigned error of model against reference, in percent."""
    if not np.isfinite(model) or not np.isfinite(reference) or reference == 0:
        raise FitError("a bandwidth is zero or not a number")
    return float(abs(model - reference) / abs(reference) * 100)
