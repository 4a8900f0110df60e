"""Envelope transition time of one code change."""

import math

import numpy as np

from meas import MeasurementError

BAND = 0.1


def crossing(t0, y0, t1, y1, level):
    if y1 == y0:
        return t1
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0)


def transition_time(t, envelope, change, end, old, new):
    """Time from the last point within 10% of the step of `old` to settling within 10% of it about `new`.

    The search runs over [change, end] only. A change that has not settled by `end` gives infinity.
    """
    step = abs(new - old)
    if not step > 0:
        raise MeasurementError(f"old and new levels are equal ({old:.4g}), there is no step to time")
    inside = (t >= change) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two envelope points in {change:.4g} to {end:.4g} s")
    times = t[inside]
    values = envelope[inside]
    band = BAND * step
    near_old = np.abs(values - old) <= band
    near_new = np.abs(values - new) <= band

    # settled end: first point of the final run inside the new band
    if not near_new[-1]:
        return math.inf
    outside = np.flatnonzero(~near_new)
    if outside.size == 0:
        raise MeasurementError(f"envelope is already at the new level at {change:.4g} s, the change cannot be timed")
    last_out = outside[-1]
    edge = new + math.copysign(band, values[last_out] - new)
    finish = crossing(times[last_out], values[last_out], times[last_out + 1], values[last_out + 1], edge)

    # start: last point inside the old band
    inside_old = np.flatnonzero(near_old)
    if inside_old.size == 0:
        raise MeasurementError(f"envelope is not within the old level's band after {change:.4g} s")
    last_in = inside_old[-1]
    edge = old + math.copysign(band, values[last_in + 1] - old)
    begin = crossing(times[last_in], values[last_in], times[last_in + 1], values[last_in + 1], edge)
    return finish - begin


def worst(transitions):
    """Largest transition as (label, time), from a mapping of labels or a sequence (labels are indices)."""
    items = list(transitions.items()) if hasattr(transitions, "items") else list(enumerate(transitions))
    if not items:
        raise MeasurementError("no transitions to pick the worst from")
    for label, value in items:
        if math.isnan(value):
            raise MeasurementError(f"transition {label} is not a number")
    return max(items, key=lambda item: item[1])
