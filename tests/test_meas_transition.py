import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.transition import transition_time, worst

TAU = 0.26e-9
STEP = 1 / (64 * 2.45e9)
CHANGE = 5e-9
END = 10e-9


def settling(old, new, delay=0.0, tau=TAU):
    t = np.arange(0, END + STEP / 2, STEP)
    elapsed = np.clip(t - CHANGE - delay, 0, None)
    return t, new + (old - new) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("old, new", [(0.1, 0.3), (0.3, 0.1)])
def test_exponential_rise_and_fall(old, new):
    t, env = settling(old, new)
    assert transition_time(t, env, CHANGE, END, old, new) == pytest.approx(TAU * math.log(9), abs=2e-12)


def test_delay_does_not_count():
    t, env = settling(0.0, 0.3, delay=0.3e-9)
    assert transition_time(t, env, CHANGE, END, 0.0, 0.3) == pytest.approx(TAU * math.log(9), abs=2e-12)


def test_glitch_after_settling_moves_the_end():
    t, env = settling(0.0, 0.3)
    glitch = (t >= 7e-9) & (t < 7.2e-9)
    env[glitch] -= 0.06
    time = transition_time(t, env, CHANGE, END, 0.0, 0.3)
    start = CHANGE + TAU * math.log(1 / 0.9)
    finish = t[glitch][-1] + STEP
    assert time == pytest.approx(finish - start, abs=STEP)


def test_early_excursion_moves_the_start():
    t, env = settling(0.0, 0.3, delay=1e-9)
    excursion = (t >= 5.3e-9) & (t < 5.4e-9)
    env[excursion] = 0.1
    time = transition_time(t, env, CHANGE, END, 0.0, 0.3)
    assert time == pytest.approx(TAU * math.log(9), abs=2e-12)


def test_unsettled_change_is_infinite():
    t, env = settling(0.0, 0.15)
    assert transition_time(t, env, CHANGE, END, 0.0, 0.3) == math.inf
    t, env = settling(0.0, 0.3, delay=6e-9)
    assert transition_time(t, env, CHANGE, END, 0.0, 0.3) == math.inf


def test_change_that_cannot_be_timed_fails():
    t, env = settling(0.0, 0.3)
    with pytest.raises(MeasurementError, match="no step"):
        transition_time(t, env, CHANGE, END, 0.3, 0.3)
    with pytest.raises(MeasurementError, match="old level"):
        transition_time(t, env, CHANGE, END, 0.6, 0.3)


def test_worst_in_both_orders():
    assert worst([0.4, 0.7]) == (1, 0.7)
    assert worst([0.7, 0.4]) == (0, 0.7)
    assert worst({"a": 0.4, "b": 0.7}) == ("b", 0.7)
    assert worst({"b": 0.7, "a": 0.4}) == ("b", 0.7)
    assert worst([0.4, math.inf, 0.7]) == (1, math.inf)
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.4, math.nan])
