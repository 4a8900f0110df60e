import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.levels import level, level_error_pct, power_dbm, range_db, suppression_db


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
