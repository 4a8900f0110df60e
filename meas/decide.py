"""PAM-4 symbol decisions from the envelope."""

import numpy as np

from meas import MeasurementError


def mid_samples(t, envelope, start, symbol_time, count):
    middles = start + (np.arange(count) + 0.5) * symbol_time
    if middles[0] < t[0] or middles[-1] > t[-1]:
        raise MeasurementError(f"the envelope from {t[0]:.4g} to {t[-1]:.4g} s does not cover every symbol's middle")
    return np.interp(middles, t, envelope)


def code11_level(samples, sent):
    sent = np.asarray(sent)
    if not np.any(sent == 3):
        raise MeasurementError("no symbol 3 was sent, so there is no code 11 level to scale the thresholds")
    a11 = float(np.mean(samples[sent == 3]))
    if not a11 > 0:
        raise MeasurementError(f"code 11 level is {a11:.4g}, not a positive amplitude")
    return a11


def thresholds(a11):
    return a11 * np.array([1 / 6, 1 / 2, 5 / 6])


def decide(t, envelope, sent, start, symbol_time):
    """Return the decided symbols and the number that differ from `sent`."""
    sent = np.asarray(sent)
    samples = mid_samples(t, envelope, start, symbol_time, len(sent))
    decided = np.searchsorted(thresholds(code11_level(samples, sent)), samples)
    return decided, int(np.count_nonzero(decided != sent))
