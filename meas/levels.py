"""Settled levels and the figures made from them."""

import numpy as np

from meas import MeasurementError

SETTLE_WINDOW = 1.6e-9
LOAD = 50.0
IDEAL = {"00": 0.0, "01": 1 / 3, "10": 2 / 3, "11": 1.0}


def level(t, envelope, start, end):
    """Envelope averaged over the last 1.6 ns of the hold [start, end]."""
    if end - start < SETTLE_WINDOW:
        raise MeasurementError(f"hold {start:.4g} to {end:.4g} s is shorter than the {SETTLE_WINDOW:.3g} s settle window")
    step = (t[-1] - t[0]) / max(len(t) - 1, 1)
    if end - SETTLE_WINDOW < t[0] - 0.5 * step or end > t[-1] + 0.5 * step:
        raise MeasurementError(f"the envelope from {t[0]:.4g} to {t[-1]:.4g} s does not cover {end - SETTLE_WINDOW:.4g} to {end:.4g} s")
    inside = (t >= end - SETTLE_WINDOW) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two envelope points in {end - SETTLE_WINDOW:.4g} to {end:.4g} s")
    return float(np.mean(envelope[inside]))


def level_drift(t, envelope, start, end, step):
    """Drift of the level held from start to end, as (spread, end minus start) in percent of step.

    The level is the envelope averaged over each 1.6 ns window that lies inside [start, end].
    """
    if not step > 0:
        raise MeasurementError(f"step is {step:.4g}, not a positive amplitude")
    if end - start < 2 * SETTLE_WINDOW:
        raise MeasurementError(f"span {start:.4g} to {end:.4g} s holds fewer than two {SETTLE_WINDOW:.3g} s windows")
    t = np.asarray(t, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    sample = (t[-1] - t[0]) / max(len(t) - 1, 1)
    if start < t[0] - 0.5 * sample or end > t[-1] + 0.5 * sample:
        raise MeasurementError(f"the envelope from {t[0]:.4g} to {t[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")

    inside = (t >= start) & (t <= end)
    values = envelope[inside]
    width = int(round(SETTLE_WINDOW / sample))
    if width < 2 or len(values) < 2 * width:
        raise MeasurementError(f"too few envelope points in {start:.4g} to {end:.4g} s")
    cumulative = np.concatenate(([0.0], np.cumsum(values)))
    averages = (cumulative[width:] - cumulative[:-width]) / width
    return (
        float((averages.max() - averages.min()) / step * 100),
        float((averages[-1] - averages[0]) / step * 100),
    )


def positive(value, what):
    if not value > 0:
        raise MeasurementError(f"{what} is {value:.4g}, not a positive amplitude")
    return value


def power_dbm(amplitude):
    return 10 * np.log10(positive(amplitude, "amplitude") ** 2 / (2 * LOAD) / 1e-3)


def level_error_pct(amplitude, a11, code):
    return (amplitude / positive(a11, "code 11 level") - IDEAL[code]) / (1 / 3) * 100


def suppression_db(a11, a00):
    return 20 * np.log10(positive(a11, "code 11 level") / positive(a00, "code 00 level"))


def range_db(a11_high, a11_low):
    return 20 * np.log10(positive(a11_high, "high-range code 11 level") / positive(a11_low, "low-range code 11 level"))
