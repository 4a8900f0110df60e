"""Average supply power."""

import numpy as np

from meas import MeasurementError

# ngspice gives a source's current flowing into its positive node, so a supply
# that delivers power reads negative
NGSPICE_SOURCE = -1


def window_mean(t, y, start, end):
    """Mean of y over [start, end] by the trapezoid rule, the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape:
        raise MeasurementError("time and value vectors differ in length")
    if not end > start:
        raise MeasurementError(f"empty window {start:.4g} to {end:.4g} s")
    slack = 1e-3 * (t[-1] - t[0]) / max(len(t) - 1, 1)
    if start < t[0] - slack or end > t[-1] + slack:
        raise MeasurementError(f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start))


def check_sign(sign):
    if sign not in (1, -1):
        raise MeasurementError(f"current sign must be +1 or -1, not {sign}")


def average_power(t, voltage, current, start, end, sign):
    """Mean of sign * voltage * current over [start, end] by the trapezoid rule.

    Pass sign=NGSPICE_SOURCE for i(vsource) of a supply, or +1 for a current counted out of the supply.
    """
    check_sign(sign)
    product = sign * np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    return window_mean(t, product, start, end)


def average_current(t, current, start, end, sign):
    """Mean of sign * current over [start, end], with sign as for average_power."""
    check_sign(sign)
    return window_mean(t, sign * np.asarray(current, dtype=float), start, end)
