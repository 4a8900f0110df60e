import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.wake import floor_db, mean_level, overshoot_pct, quiet_time, settle_time

NS = 1e-9
T = np.arange(0, 200 * NS, 0.1 * NS)


def rising(start, tau, level=0.2):
    return np.where(T >= start, level * (1 - np.exp(-(T - start) / tau)), 0.0)


def test_settle_time_of_a_rise():
    # 20 ns of silence after the start, then 20 ns ln 100 to come within 1%
    env = rising(30 * NS, 20 * NS)
    assert settle_time(T, env, 10 * NS, 0.2, 0.01) == pytest.approx((20 + 20 * math.log(100)) * NS, abs=0.05 * NS)
    assert settle_time(T, env, 10 * NS, 0.2, 0.02) == pytest.approx((20 + 20 * math.log(50)) * NS, abs=0.05 * NS)


def test_settle_time_from_above():
    env = np.where(T >= 30 * NS, 0.2 * (1 + 0.2 * np.exp(-(T - 30 * NS) / (20 * NS))), 0.0)
    assert settle_time(T, env, 10 * NS, 0.2, 0.01) == pytest.approx((20 + 20 * math.log(20)) * NS, abs=0.05 * NS)


def test_settle_time_never_or_already():
    assert math.isinf(settle_time(T, rising(30 * NS, 100 * NS), 10 * NS, 0.2, 0.01))
    with pytest.raises(MeasurementError, match="already within"):
        settle_time(T, np.full_like(T, 0.2), 10 * NS, 0.2, 0.01)


def test_overshoot_after_start_only():
    env = rising(30 * NS, 5 * NS)
    env = env + 0.2 * 0.3 * np.exp(-(((T - 100 * NS) / (3 * NS)) ** 2))
    assert overshoot_pct(T, env, 10 * NS, 0.2) == pytest.approx(30, abs=0.1)
    env[T < 10 * NS] = 1.0
    assert overshoot_pct(T, env, 10 * NS, 0.2) == pytest.approx(30, abs=0.1)
    assert overshoot_pct(T, rising(30 * NS, 5 * NS), 10 * NS, 0.2) == pytest.approx(0, abs=1e-6)


def test_floor_and_quiet_time():
    env = np.where(T < 10 * NS, 0.2, 0.2 * np.exp(-(T - 10 * NS) / (5 * NS)) + 2e-5)
    assert floor_db(T, env, 110 * NS, 0.2) == pytest.approx(80, abs=0.01)
    assert floor_db(T, env, 20 * NS, 0.2) == pytest.approx(20 * math.log10(1 / math.exp(-2)), abs=0.01)
    expected = 5 * math.log(0.2 / (2e-4 - 2e-5)) * NS
    assert quiet_time(T, env, 10 * NS, 2e-4) == pytest.approx(expected, abs=0.05 * NS)
    assert math.isinf(quiet_time(T, env, 10 * NS, 1e-5))


def test_mean_level_window():
    env = np.where(T < 150 * NS, 0.1, 0.3)
    assert mean_level(T, env, 160 * NS, 199 * NS) == pytest.approx(0.3)
    with pytest.raises(MeasurementError, match="cover"):
        mean_level(T, env, 160 * NS, 250 * NS)


@pytest.mark.parametrize("settled", [0.0, -0.2, float("nan")])
def test_bad_level_fails(settled):
    env = rising(30 * NS, 20 * NS)
    with pytest.raises(MeasurementError):
        settle_time(T, env, 10 * NS, settled, 0.01)
    with pytest.raises(MeasurementError):
        overshoot_pct(T, env, 10 * NS, settled)


def test_nothing_after_start_fails():
    with pytest.raises(MeasurementError, match="fewer than two"):
        overshoot_pct(T, rising(30 * NS, 20 * NS), 300 * NS, 0.2)
    with pytest.raises(MeasurementError, match="fewer than two"):
        floor_db(T, rising(30 * NS, 20 * NS), 300 * NS, 0.2)
