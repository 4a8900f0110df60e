import numpy as np
import pytest

from meas import MeasurementError
from meas.decide import decide, thresholds

SYMBOL = 4e-9
START = 8e-9
SENT = np.array([0, 1, 2, 3, 3, 2, 1, 0, 3, 0, 2])


def envelope(levels, edge_levels=None):
    """Each symbol at its level in its middle half, at `edge_levels` in its outer quarters."""
    t = np.arange(0, START + len(levels) * SYMBOL, 5e-12)
    env = np.zeros_like(t)
    for index, value in enumerate(levels):
        begin = START + index * SYMBOL
        inside = (t >= begin) & (t < begin + SYMBOL)
        env[inside] = value
        if edge_levels is not None:
            offset = t[inside] - begin
            outer = (offset < SYMBOL / 4) | (offset > 3 * SYMBOL / 4)
            env[np.flatnonzero(inside)[outer]] = edge_levels[index]
    return t, env


def test_ideal_levels_decide_without_error():
    t, env = envelope(0.3 * SENT / 3)
    decided, errors = decide(t, env, SENT, START, SYMBOL)
    assert errors == 0
    assert list(decided) == list(SENT)


def test_samples_are_taken_mid_symbol():
    t, env = envelope(0.3 * SENT / 3, edge_levels=0.3 * (3 - SENT) / 3)
    assert decide(t, env, SENT, START, SYMBOL)[1] == 0


def test_thresholds_follow_own_code11_level():
    assert np.allclose(thresholds(0.6), [0.1, 0.3, 0.5])
    levels = 0.15 * SENT / 3
    t, env = envelope(levels)
    assert decide(t, env, SENT, START, SYMBOL)[1] == 0

    # code 11 at 0.24 puts the middle threshold at 0.12, above the 2s at 0.1
    levels[SENT == 3] = 0.24
    t, env = envelope(levels)
    decided, errors = decide(t, env, SENT, START, SYMBOL)
    assert errors == np.count_nonzero(SENT == 2)
    assert np.all(decided[SENT == 2] == 1)


def test_one_wrong_level_is_counted():
    levels = 0.3 * SENT / 3
    levels[2] = 0.3 * 0.45
    t, env = envelope(levels)
    decided, errors = decide(t, env, SENT, START, SYMBOL)
    assert errors == 1
    assert decided[2] == 1


def test_undecidable_runs_fail():
    t, env = envelope(0.3 * SENT / 3)
    with pytest.raises(MeasurementError, match="symbol 3"):
        decide(t, env, np.array([0, 1, 2]), START, SYMBOL)
    with pytest.raises(MeasurementError, match="cover"):
        decide(t, env, np.append(SENT, [3, 3]), START, SYMBOL)
