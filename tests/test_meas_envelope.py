import numpy as np
import pytest

from meas import MeasurementError
from meas.envelope import F0, envelope

PERIOD = 1 / F0


def grid(points_per_period, stop=10e-9):
    return np.arange(0, stop, PERIOD / points_per_period)


@pytest.mark.parametrize("points", [64.0, 70.3])
def test_sine_amplitude(points):
    t = grid(points)
    _, env = envelope(t, 0.3 * np.sin(2 * np.pi * F0 * t + 0.7))
    # a whole-sample window at 70.3 points leaves about 0.5% of ripple
    assert np.all(np.abs(env - 0.3) < 1e-4)


def test_off_carrier_tone_is_rejected():
    t = grid(64)
    _, env = envelope(t, 0.3 * np.sin(2 * np.pi * 2 * F0 * t))
    assert np.max(env) < 1e-3


def test_average_is_placed_at_window_end():
    points = 64.37
    t = grid(points)
    start = 5e-9
    v = np.where(t >= start, 0.2, 0.0) * np.sin(2 * np.pi * F0 * t)
    times, env = envelope(t, v)

    step = PERIOD / points
    assert t[0] + PERIOD <= times[0] < t[0] + PERIOD + step
    assert np.max(env[times < start]) < 1e-9
    middle = np.argmin(np.abs(times - (start + PERIOD / 2)))
    assert 0.06 < env[middle] < 0.14
    assert np.all(np.abs(env[times >= start + PERIOD + step] - 0.2) < 1e-3)


def test_coarse_grid_fails():
    t = grid(32)
    with pytest.raises(MeasurementError, match="points per carrier period"):
        envelope(t, np.sin(2 * np.pi * F0 * t))


def test_non_uniform_grid_fails():
    t = grid(64)
    t[100:] += 0.5 * (t[1] - t[0])
    with pytest.raises(MeasurementError, match="not uniform"):
        envelope(t, np.sin(2 * np.pi * F0 * t))


def test_short_or_mismatched_input_fails():
    t = grid(64, stop=0.5 * PERIOD)
    with pytest.raises(MeasurementError, match="shorter"):
        envelope(t, np.zeros_like(t))
    with pytest.raises(MeasurementError, match="length"):
        envelope(grid(64), np.zeros(10))
