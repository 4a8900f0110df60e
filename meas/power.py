"""Average supply power."""

import numpy as np

from meas import MeasurementError

# ngspice gives a source's current flowing into its positive node, so a supply
# that delivers power reads negative
NGSPICE_SOURCE = -1


def average_power(t, voltage, current, start, end, sign):
    """Mean of sign * voltage * current over [start, end] by the trapezoid rule.

    Pass sign=NGSPICE_SOURCE for i(vsource) of a supply, or +1 for a current counted out of the supply.
    """
    if sign not in (1, -1):
        raise MeasurementError(f"current sign must be +1 or -1, not {sign}")
    t = np.asarray(t, dtype=float)
    if not end > start:
        raise MeasurementError(f"empty power window {start:.4g} to {end:.4g} s")
    slack = 1e-3 * (t[-1] - t[0]) / max(len(t) - 1, 1)
    if start < t[0] - slack or end > t[-1] + slack:
        raise MeasurementError(f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")
    product = sign * np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, product)], product[inside], [np.interp(end, t, product)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (end - start))
