import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.wake import floor_db, last_rise, mean_level, overshoot_pct, quiet_time, release_time, running_mean, settle_time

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


# EN's rise and the drivers' release
def pulse_low(start, end):
    """1.8 V with a dip to 0 from start to end, 0.1 ns edges."""
    return np.interp(T, [0, start, start + 0.1 * NS, end, end + 0.1 * NS, T[-1]], [1.8, 1.8, 0, 0, 1.8, 1.8])


def test_last_rise_of_a_dip():
    assert last_rise(T, pulse_low(10 * NS, 30 * NS), 0.9, "EN") == pytest.approx(30.05 * NS, abs=1e-3 * NS)
    # two dips: the later rise counts
    dips = np.minimum(pulse_low(10 * NS, 30 * NS), pulse_low(50 * NS, 80 * NS))
    assert last_rise(T, dips, 0.9, "EN") == pytest.approx(80.05 * NS, abs=1e-3 * NS)


def test_last_rise_needs_a_rise():
    with pytest.raises(MeasurementError, match="never rises"):
        last_rise(T, np.full_like(T, 1.8), 0.9, "EN")
    with pytest.raises(MeasurementError, match="matching"):
        last_rise(T, np.zeros(5), 0.9, "EN")


def test_release_time_of_a_ramp():
    # 0 V until 100 ns, then 1.8 V over 20 ns: half the supply at 110 ns
    ramp = np.interp(T, [0, 100 * NS, 120 * NS, T[-1]], [0, 0, 1.8, 1.8])
    assert release_time(T, ramp, 0.9, 30 * NS, "enable") == pytest.approx(80 * NS, abs=1e-3 * NS)
    assert release_time(T, ramp, 0.45, 30 * NS, "enable") == pytest.approx(75 * NS, abs=1e-3 * NS)
    assert math.isinf(release_time(T, np.zeros_like(T), 0.9, 30 * NS, "enable"))


def test_release_time_of_a_signal_never_held_fails():
    with pytest.raises(MeasurementError, match="already at"):
        release_time(T, np.full_like(T, 1.8), 0.9, 30 * NS, "enable")


# running mean over a symbol
def test_running_mean_of_a_ramp_on_an_uneven_grid():
    t = np.sort(np.concatenate((np.linspace(0, 100 * NS, 401), [3.3 * NS, 47.77 * NS, 61.1 * NS])))
    centres, means = running_mean(t, 2e-3 + 1e4 * t, 4 * NS)
    assert centres[0] == pytest.approx(2 * NS)
    assert np.allclose(means, 2e-3 + 1e4 * centres, rtol=0, atol=1e-12)


def test_running_mean_spreads_a_spike():
    # a 0.2 ns triangle of 1 mA peak carries 0.1 pC, which a 4 ns window reads as 25 uA
    t = np.arange(0, 40 * NS, 0.01 * NS)
    spike = np.interp(t, [0, 20 * NS, 20.1 * NS, 20.2 * NS, t[-1]], [0, 0, 1e-3, 0, 0])
    _, means = running_mean(t, 3e-3 + spike, 4 * NS)
    assert means.max() == pytest.approx(3e-3 + 25e-6, rel=1e-6)
    assert means.min() == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("t, values, width, message", [
    (T, np.zeros_like(T), 0.0, "over"),
    (T, np.zeros_like(T), 300 * NS, "shorter"),
    (T, np.zeros(7), 4 * NS, "matching"),
    (np.array([0, 2 * NS, 1 * NS, 5 * NS]), np.zeros(4), 1 * NS, "increase"),
])
def test_running_mean_bad_input_fails(t, values, width, message):
    with pytest.raises(MeasurementError, match=message):
        running_mean(t, values, width)
