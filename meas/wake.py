"""Figures of the power modes: settling after a wake-up, overshoot, the drivers' release and the floor after a shut-down."""

import math

import numpy as np

from meas import MeasurementError
from meas.levels import positive
from meas.transition import crossing


def after(t, envelope, start, what):
    t = np.asarray(t, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two envelope points after {start:.4g} s for the {what}")
    return t[inside], envelope[inside]


def mean_level(t, envelope, start, end):
    """Envelope averaged over [start, end]."""
    t = np.asarray(t, dtype=float)
    if start < t[0] or end > t[-1] + 0.5 * (t[-1] - t[0]) / max(len(t) - 1, 1):
        raise MeasurementError(f"the envelope from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two envelope points in {start:.4g} to {end:.4g} s")
    return float(np.mean(np.asarray(envelope, dtype=float)[inside]))


def settle_time(t, envelope, start, settled, tolerance):
    """Time from start after which the envelope stays within tolerance (a share) of settled.

    An envelope that is still outside the band at its last point gives infinity.
    """
    positive(settled, "settled level")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance {tolerance} is not a share between 0 and 1")
    times, values = after(t, envelope, start, "settling time")
    band = tolerance * settled
    outside = np.abs(values - settled) > band
    if outside[-1]:
        return math.inf
    if not outside.any():
        raise MeasurementError(f"envelope is already within {tolerance:.0%} of its settled level at {start:.4g} s")
    last = np.flatnonzero(outside)[-1]
    edge = settled + math.copysign(band, values[last] - settled)
    return crossing(times[last], values[last], times[last + 1], values[last + 1], edge) - start


def overshoot_pct(t, envelope, start, settled):
    """Largest excess of the envelope over settled after start, in percent of settled."""
    positive(settled, "settled level")
    _, values = after(t, envelope, start, "overshoot")
    return float((values.max() / settled - 1) * 100)


def floor_db(t, envelope, start, reference):
    """How far the largest envelope after start lies below reference, in dB."""
    positive(reference, "reference level")
    _, values = after(t, envelope, start, "floor")
    return float(20 * np.log10(reference / positive(values.max(), "largest envelope")))


def quiet_time(t, envelope, start, limit):
    """Time from start after which the envelope stays at or below limit; infinity if its last point is above."""
    positive(limit, "limit")
    times, values = after(t, envelope, start, "quiet time")
    above = values > limit
    if above[-1]:
        return math.inf
    if not above.any():
        return 0.0
    last = np.flatnonzero(above)[-1]
    return crossing(times[last], values[last], times[last + 1], values[last + 1], limit) - start


def last_rise(t, signal, level, what):
    """Time of the last upward crossing of level."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(signal, dtype=float)
    if t.shape != values.shape or len(t) < 2:
        raise MeasurementError(f"the {what} needs matching time and value vectors of at least two points")
    rising = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if rising.size == 0:
        raise MeasurementError(f"the {what} never rises through {level:.4g}")
    index = rising[-1]
    return crossing(t[index], values[index], t[index + 1], values[index + 1], level)


def release_time(t, signal, level, start, what):
    """Time from start to the first upward crossing of level; infinity if the signal stays below it.

    A signal already at or above level at start was never held, and fails.
    """
    times, values = after(t, signal, start, what)
    if values[0] >= level:
        raise MeasurementError(f"the {what} is already at {values[0]:.4g}, not below {level:.4g}, at {start:.4g} s")
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        return math.inf
    index = above[0]
    return crossing(times[index - 1], values[index - 1], times[index], values[index], level) - start


def running_mean(t, signal, width):
    """Means of the piecewise-linear signal over windows of width ending at each point from t[0] + width on.

    The grid need not be uniform. Each mean is placed at its window's centre.
    """
    t = np.asarray(t, dtype=float)
    values = np.asarray(signal, dtype=float)
    if t.shape != values.shape or len(t) < 2:
        raise MeasurementError("a running mean needs matching time and value vectors of at least two points")
    if not width > 0:
        raise MeasurementError(f"running mean over {width:.4g} s")
    steps = np.diff(t)
    if np.any(steps <= 0):
        raise MeasurementError("time does not increase")
    ends = np.flatnonzero(t >= t[0] + width)
    if ends.size == 0:
        raise MeasurementError(f"the signal from {t[0]:.4g} to {t[-1]:.4g} s is shorter than {width:.4g} s")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))

    # exact integral of the linear interpolant from the sample before each window start
    starts = t[ends] - width
    lower = np.clip(np.searchsorted(t, starts, side="right") - 1, 0, len(t) - 2)
    offset = starts - t[lower]
    slope = (values[lower + 1] - values[lower]) / steps[lower]
    partial = offset * values[lower] + 0.5 * offset**2 * slope
    return t[ends] - 0.5 * width, (cumulative[ends] - cumulative[lower] - partial) / width
