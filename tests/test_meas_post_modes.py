import math

import numpy as np
import pytest

from test_meas_post import F0, STEP, carrier, run_post, write_wrdata

NS = 1e-9


# pd bench
def write_pd(folder, supply_ua, iref_ua):
    t = np.arange(0, 50 * NS + 12e-12, 25e-12)
    for scale in ("high", "low"):
        # a start-up spike before the reading, and the LO's current over whole periods inside it
        spike = np.where(t < 5 * NS, 1e-3, 0.0)
        lo = 100e-6 * np.sin(2 * np.pi * F0 * t)
        supply = -(supply_ua[scale] * 1e-6 + spike + lo)
        pin = np.full_like(t, iref_ua[scale] * 1e-6)
        rows = np.column_stack((t, supply, pin, np.full_like(t, 1.8)))
        np.savetxt(folder / f"pd_{scale}.dat", rows, fmt="% .10e", header="time i(vsupply) i(vpin) v(iref)", comments="")


@pytest.mark.parametrize("high, low", [(2.0, 5.0), (5.0, 2.0)])
def test_pd_picks_larger_range(tmp_path, high, low):
    write_pd(tmp_path, {"high": high, "low": low}, {"high": low / 10, "low": high / 10})
    result, figures = run_post(tmp_path, "pd")
    assert result.returncode == 0, result.stderr
    assert figures["supply_high_ua"] == pytest.approx(high, abs=0.01)
    assert figures["supply_low_ua"] == pytest.approx(low, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(5.0, abs=0.01)
    assert figures["iref_ua"] == pytest.approx(0.5, abs=0.001)
    assert figures["pin_low_v"] == pytest.approx(1.8)
    worst = "low" if low > high else "high"
    assert f"# largest supply current: {worst} range" in result.stdout


def test_pd_missing_range_fails(tmp_path):
    write_pd(tmp_path, {"high": 1.0, "low": 1.0}, {"high": 0.1, "low": 0.1})
    (tmp_path / "pd_low.dat").unlink()
    result, figures = run_post(tmp_path, "pd")
    assert result.returncode != 0 and "pd_low.dat" in result.stderr
    assert figures == {}


def test_pd_missing_vector_fails(tmp_path):
    write_pd(tmp_path, {"high": 1.0, "low": 1.0}, {"high": 0.1, "low": 0.1})
    path = tmp_path / "pd_high.dat"
    path.write_text(path.read_text().replace("i(vpin)", "i(vref)", 1))
    result, figures = run_post(tmp_path, "pd")
    assert result.returncode != 0 and "i(vpin)" in result.stderr
    assert figures == {}


# shutdown and wake benches
def write_port(path, t, envelope):
    write_wrdata(path, t, {"v(port)": carrier(t, envelope)})


def test_shutdown_floor(tmp_path):
    t = np.arange(0, 200 * NS, STEP)
    after = t >= 10.05 * NS
    envelope = np.where(after, 0.2 * np.exp(-(t - 10.05 * NS) / (5 * NS)) + 2e-5, 0.2)
    write_port(tmp_path / "shutdown.dat", t, envelope)
    result, figures = run_post(tmp_path, "shutdown")
    assert result.returncode == 0, result.stderr
    assert figures["shutdown_db"] == pytest.approx(80, abs=0.05)
    assert figures["a11_mv"] == pytest.approx(200, abs=0.2)
    # 60 dB below code 11, plus up to one carrier period of averaging
    quiet = 5 * math.log(0.2 / (2e-4 - 2e-5))
    assert quiet < figures["quiet_ns"] < quiet + 0.41


def test_shutdown_still_loud(tmp_path):
    t = np.arange(0, 200 * NS, STEP)
    envelope = np.where(t >= 10.05 * NS, 0.2e-2, 0.2)
    write_port(tmp_path / "shutdown.dat", t, envelope)
    result, figures = run_post(tmp_path, "shutdown")
    assert result.returncode == 0, result.stderr
    assert figures["shutdown_db"] == pytest.approx(40, abs=0.05)
    assert "quiet_ns" not in figures and "not 60 dB below" in result.stdout


def wake_envelope(t, start=400 * NS, tau=15 * NS, overshoot=0.0):
    x = np.maximum(t - start, 0.0) / tau
    return np.where(t >= start, 0.2 * (1 - np.exp(-x) + overshoot * x * np.exp(1 - x)), 0.0)


def test_wake_settling(tmp_path):
    t = np.arange(0, 600 * NS, STEP)
    write_port(tmp_path / "wake.dat", t, wake_envelope(t))
    result, figures = run_post(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    settle = 400 - 10.05 + 15 * math.log(100)
    assert settle < figures["settle_ns"] < settle + 0.41
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["a11_mv"] == pytest.approx(200, abs=0.01)


def test_wake_overshoot(tmp_path):
    # the excess x e^(1 - x) peaks at one time constant, where the rise is at 1 - 1/e
    t = np.arange(0, 600 * NS, STEP)
    write_port(tmp_path / "wake.dat", t, wake_envelope(t, start=300 * NS, tau=10 * NS, overshoot=0.5))
    result, figures = run_post(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    x = np.linspace(0, 30, 300001)
    peak = np.max(1 - np.exp(-x) + 0.5 * x * np.exp(1 - x)) - 1
    assert figures["overshoot_pct"] == pytest.approx(peak * 100, abs=0.3)
    assert figures["overshoot_pct"] > 20
    assert figures["settle_ns"] > 300 - 10.05 + 10 * math.log(100)


def test_wake_late_rise_fails(tmp_path):
    t = np.arange(0, 600 * NS, STEP)
    write_port(tmp_path / "wake.dat", t, wake_envelope(t, start=560 * NS, tau=40 * NS))
    result, figures = run_post(tmp_path, "wake")
    assert result.returncode != 0
    assert "settled" in result.stderr or "within" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("e-07", "e-O7", 1)), "not a number"),
])
def test_wake_bad_file_fails(tmp_path, damage, message):
    t = np.arange(0, 600 * NS, STEP)
    write_port(tmp_path / "wake.dat", t, wake_envelope(t))
    damage(tmp_path / "wake.dat")
    result, figures = run_post(tmp_path, "wake")
    assert result.returncode != 0 and message in result.stderr
    assert figures == {}
