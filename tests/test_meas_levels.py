import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.levels import level, level_drift, level_error_pct, power_dbm, range_db, suppression_db


def test_level_uses_last_1p6_ns_of_hold():
    t = np.arange(0, 10e-9, 5e-12)
    env = np.where(t < 3.4e-9, 0.5, 0.2)
    env[t > 5e-9] = 0.9
    assert level(t, env, 0, 5e-9) == pytest.approx(0.2)
    assert level(t, env, 5e-9, 10e-9) == pytest.approx(0.9)


def test_level_outside_waveform_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasurementError, match="does not cover"):
        level(t, np.ones_like(t), 10e-9, 15e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        level(t, np.ones_like(t), 4e-9, 5e-9)


def test_power_dbm():
    assert power_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert power_dbm(2 * math.sqrt(0.1)) == pytest.approx(6.0206, abs=1e-4)
    assert power_dbm(0.3) == pytest.approx(-0.4576, abs=1e-4)
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_level_error_sign_and_scale():
    assert level_error_pct(0.35, 1.0, "01") == pytest.approx(5.0)
    assert level_error_pct(0.3, 1.0, "01") == pytest.approx(-10.0)
    assert level_error_pct(0.2 * 2 / 3, 0.2, "10") == pytest.approx(0.0, abs=1e-9)
    assert level_error_pct(0.01, 0.3, "00") == pytest.approx(10.0)


def test_suppression_and_range_order():
    assert suppression_db(1.0, 0.01) == pytest.approx(40.0)
    assert suppression_db(0.01, 1.0) == pytest.approx(-40.0)
    assert range_db(0.3, 0.075) == pytest.approx(12.0412, abs=1e-4)
    assert range_db(0.075, 0.3) == pytest.approx(-12.0412, abs=1e-4)
    with pytest.raises(MeasurementError, match="code 00"):
        suppression_db(1.0, 0.0)


def test_level_drift_known_exponential():
    t = np.arange(0, 230e-9, 1e-11)
    step = 0.1
    tau = 40e-9
    env = 0.1 + 0.002 * np.exp(-t / tau)
    spread, signed = level_drift(t, env, 4e-9, 200e-9, step)

    def window(a):
        return 0.002 * tau / 1.6e-9 * (np.exp(-a / tau) - np.exp(-(a + 1.6e-9) / tau))

    expected = (window(4e-9) - window(198.4e-9)) / step * 100
    assert spread == pytest.approx(expected, rel=2e-3)
    assert signed == pytest.approx(-expected, rel=2e-3)
    assert expected == pytest.approx(1.76, abs=0.01)


def test_level_drift_rising_level_is_positive():
    t = np.arange(0, 230e-9, 1e-11)
    env = 0.1 - 0.001 * np.exp(-t / 20e-9)
    spread, signed = level_drift(t, env, 4e-9, 200e-9, 0.1)
    assert signed > 0
    assert spread == pytest.approx(signed)


def test_level_drift_flat_level_is_zero():
    t = np.arange(0, 230e-9, 1e-11)
    spread, signed = level_drift(t, np.full_like(t, 0.3), 4e-9, 200e-9, 0.1)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert signed == pytest.approx(0.0, abs=1e-9)


def test_level_drift_bad_input_fails():
    t = np.arange(0, 100e-9, 1e-11)
    env = np.ones_like(t)
    with pytest.raises(MeasurementError, match="does not cover"):
        level_drift(t, env, 4e-9, 200e-9, 0.1)
    with pytest.raises(MeasurementError, match="positive"):
        level_drift(t, env, 4e-9, 90e-9, 0.0)
    with pytest.raises(MeasurementError, match="fewer than two"):
        level_drift(t, env, 4e-9, 5e-9, 0.1)
