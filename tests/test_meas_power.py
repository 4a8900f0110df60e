import numpy as np
import pytest

from meas import MeasurementError
from meas.power import NGSPICE_SOURCE, average_power


def test_drawn_current_gives_positive_power():
    t = np.linspace(0, 10e-9, 101)
    vdd = np.full_like(t, 1.8)
    source_current = np.full_like(t, -10e-3)
    assert average_power(t, vdd, source_current, 2e-9, 8e-9, NGSPICE_SOURCE) == pytest.approx(18e-3)
    assert average_power(t, vdd, source_current, 2e-9, 8e-9, +1) == pytest.approx(-18e-3)


def test_trapezoid_on_non_uniform_grid():
    random = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0, 10e-9], random.uniform(0, 10e-9, 57))))
    current = -20e-3 * t / 10e-9
    power = average_power(t, np.full_like(t, 1.0), current, 2.5e-9, 7.5e-9, NGSPICE_SOURCE)
    assert power == pytest.approx(10e-3, rel=1e-9)
    early = average_power(t, np.full_like(t, 1.0), current, 0, 2.5e-9, NGSPICE_SOURCE)
    assert early == pytest.approx(2.5e-3, rel=1e-9)


def test_bad_window_or_sign_fails():
    t = np.linspace(0, 10e-9, 101)
    ones = np.ones_like(t)
    with pytest.raises(MeasurementError, match="cover"):
        average_power(t, ones, ones, 5e-9, 12e-9, NGSPICE_SOURCE)
    with pytest.raises(MeasurementError, match="empty"):
        average_power(t, ones, ones, 5e-9, 5e-9, NGSPICE_SOURCE)
    with pytest.raises(MeasurementError, match="sign"):
        average_power(t, ones, ones, 0, 5e-9, 2)
