"""Carrier envelope by quadrature demodulation."""

import numpy as np

from meas import MeasurementError

F0 = 2.45e9
MIN_POINTS_PER_PERIOD = 64
GRID_TOLERANCE = 1e-2


def uniform_step(t):
    if len(t) < 2:
        raise MeasurementError("fewer than two time points")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if step <= 0 or np.max(np.abs(np.diff(t) - step)) > GRID_TOLERANCE * step:
        raise MeasurementError("time grid is not uniform, linearize the vectors before wrdata")
    return step


def period_average(y, step, period):
    """Average of y over the last `period` seconds at each sample, with a fractional window start."""
    window = period / step
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]))))
    ends = np.arange(int(np.ceil(window - 1e-9)), len(y))
    starts = ends - window
    lower = np.clip(np.floor(starts).astype(int), 0, len(y) - 2)
    fraction = starts - lower

    # exact integral of the linear interpolant from sample `lower` to the fractional start
    slope = y[lower + 1] - y[lower]
    partial = fraction * y[lower] + 0.5 * fraction**2 * slope
    return ends, (cumulative[ends] - cumulative[lower] - partial) / window


def carrier_grid(t, v, f0=F0):
    """The waveform as arrays, with its step and the carrier period, once its grid is checked."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise MeasurementError("time and value vectors differ in length")
    step = uniform_step(t)
    period = 1.0 / f0
    points = period / step
    if points < MIN_POINTS_PER_PERIOD * (1 - 1e-6):
        raise MeasurementError(f"{points:.1f} points per carrier period, at least {MIN_POINTS_PER_PERIOD} are needed")
    if t[-1] - t[0] < period:
        raise MeasurementError("waveform is shorter than one carrier period")
    return t, v, step, period


def envelope(t, v, f0=F0):
    """Return (t, A) with A twice the magnitude of the one-period averages of v cos and v sin."""
    t, v, step, period = carrier_grid(t, v, f0)

    phase = 2 * np.pi * f0 * t
    ends, inphase = period_average(v * np.cos(phase), step, period)
    _, quadrature = period_average(v * np.sin(phase), step, period)

    # each average is placed at the end of its window, so the envelope is causal and lags by half a period
    return t[ends], 2 * np.hypot(inphase, quadrature)
