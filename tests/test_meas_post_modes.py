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


# wake_short bench: the core's current at the centre tap, after a 20 ns power-down and after a held one
def write_singlescale(path, t, vectors):
    header = " ".join(["time", *vectors])
    np.savetxt(path, np.column_stack([t, *vectors.values()]), fmt="% .10e", header=header, comments="")


def enable_waves(t, release, held):
    """EN source and the drivers' enable: EN rises at 30.05 ns, the enable 0.2 ns ramp from release after it."""
    if held:
        en = np.interp(t, [0, 30 * NS, 30.1 * NS, t[-1]], [0, 0, 1.8, 1.8])
    else:
        en = np.interp(t, [0, 10 * NS, 10.1 * NS, 30 * NS, 30.1 * NS, t[-1]], [1.8, 1.8, 0, 0, 1.8, 1.8])
    edge = 30.05 * NS + release
    endly = np.interp(t, [0, edge - 0.1 * NS, edge + 0.1 * NS, t[-1]], [0, 0, 1.8, 1.8])
    if not held:
        endly = np.where(t < 10.1 * NS, 1.8, endly)
    return en, endly


def core_current(t, release, overshoot=0.0, tau=10 * NS, bump=(150 * NS, 50 * NS), spike=(0.0, 0.0)):
    """3 mA settling with tau from the release, a Gaussian bump of overshoot (delay, width) and a 0.2 ns spike (delay, height)."""
    start = 30.05 * NS + release
    x = np.maximum(t - start, 0.0)
    current = np.where(t >= start, 3e-3 * (1 - np.exp(-x / tau)), 0.0)
    current = current + 3e-3 * overshoot * np.exp(-(((t - start - bump[0]) / bump[1]) ** 2))
    at = start + spike[0]
    return current + np.interp(t, [0, at, at + 0.1 * NS, at + 0.2 * NS, t[-1]], [0, 0, spike[1], 0, 0])


def write_wake_short(folder, short, held):
    t = np.arange(0, 1080 * NS + 0.05 * NS, 0.1 * NS)
    for run, (release, overshoot) in (("short", short), ("held", held)):
        en, endly = enable_waves(t, release, run == "held")
        vectors = {
            "i(vtap)": core_current(t, release, overshoot),
            "v(xdut.endly)": endly,
            "v(ens)": en,
            "v(vdd)": np.full_like(t, 1.8),
        }
        write_singlescale(folder / f"wake_{run}.dat", t, vectors)


def test_wake_short_release_settling_and_overshoot(tmp_path):
    write_wake_short(tmp_path, short=(400 * NS, 0.0), held=(410 * NS, 0.0))
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode == 0, result.stderr
    assert figures["release_ns"] == pytest.approx(400, abs=0.01)
    assert figures["held_release_ns"] == pytest.approx(410, abs=0.01)
    # 10 ns ln 100 to come within 1%, read in 4 ns means
    assert figures["settle_ns"] == pytest.approx(400 + 10 * math.log(100), abs=0.2)
    assert figures["held_settle_ns"] == pytest.approx(410 + 10 * math.log(100), abs=0.2)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["core_ma"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("short, held", [(0.24, 0.05), (0.05, 0.24)])
def test_wake_short_keeps_each_run_apart(tmp_path, short, held):
    write_wake_short(tmp_path, short=(1 * NS, short), held=(410 * NS, held))
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_pct"] == pytest.approx(short * 100, abs=0.05)
    assert figures["held_overshoot_pct"] == pytest.approx(held * 100, abs=0.05)
    assert figures["release_ns"] == pytest.approx(1, abs=0.01)
    # the bump falls under 1% width sqrt(ln(100 overshoot)) after its peak, 150 ns after the release
    assert figures["settle_ns"] == pytest.approx(151 + 50 * math.sqrt(math.log(100 * short)), abs=0.5)
    assert figures["held_settle_ns"] == pytest.approx(560 + 50 * math.sqrt(math.log(100 * held)), abs=0.5)


def test_wake_short_reads_the_spike_over_a_symbol(tmp_path):
    # a 0.2 ns spike of 1.5 mA (50%) 100 ns after the release carries 0.15 pC, 37.5 uA or 1.25% over 4 ns
    t = np.arange(0, 1080 * NS + 0.005 * NS, 0.01 * NS)
    write_wake_short(tmp_path, short=(400 * NS, 0.0), held=(410 * NS, 0.0))
    en, endly = enable_waves(t, 400 * NS, held=False)
    current = core_current(t, 400 * NS, spike=(100 * NS, 1.5e-3))
    vectors = {"i(vtap)": current, "v(xdut.endly)": endly, "v(ens)": en, "v(vdd)": np.full_like(t, 1.8)}
    write_singlescale(tmp_path / "wake_short.dat", t, vectors)
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_pct"] == pytest.approx(1.25, abs=0.01)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "wake_held.dat").unlink(), "wake_held.dat"),
    (lambda folder: (folder / "wake_short.dat").write_text((folder / "wake_short.dat").read_text().replace("e-03", "e-O3", 1)), "not a number"),
    (lambda folder: (folder / "wake_short.dat").write_text((folder / "wake_short.dat").read_text().replace("i(vtap)", "i(vfeed)", 1)), "i(vtap)"),
])
def test_wake_short_bad_file_fails(tmp_path, damage, message):
    write_wake_short(tmp_path, short=(400 * NS, 0.0), held=(410 * NS, 0.0))
    damage(tmp_path)
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode != 0 and message in result.stderr
    assert figures == {}


def hold_enable(path, value):
    """Rewrite a wake_short run with the drivers' enable held at value throughout."""
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = value
    write_singlescale(path, data[:, 0], {"i(vtap)": data[:, 1], "v(xdut.endly)": data[:, 2], "v(ens)": data[:, 3], "v(vdd)": data[:, 4]})


def test_wake_short_drivers_never_released_fails(tmp_path):
    write_wake_short(tmp_path, short=(400 * NS, 0.0), held=(410 * NS, 0.0))
    hold_enable(tmp_path / "wake_held.dat", 0.0)
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode != 0 and "does not reach half the supply" in result.stderr
    assert figures == {}


def test_wake_short_drivers_not_held_fails(tmp_path):
    write_wake_short(tmp_path, short=(400 * NS, 0.0), held=(410 * NS, 0.0))
    hold_enable(tmp_path / "wake_short.dat", 1.8)
    result, figures = run_post(tmp_path, "wake_short")
    assert result.returncode != 0 and "already at" in result.stderr
    assert figures == {}


# wake and wake_short_lo benches: the port envelope with the LO from shortly before the release,
# after a held power-down (EN from low) and after a 20 ns one (EN from high)
LO_WAKES = [("wake", True), ("wake_short_lo", False)]


def write_lo_wake(folder, bench, held, release, overshoot=0.0, lo_start=330 * NS):
    t = np.arange(0, 630 * NS, STEP)
    en, endly = enable_waves(t, release, held)
    lo = np.where(t >= lo_start, 0.6325 * np.sin(2 * np.pi * F0 * (t - lo_start)), 0.0)
    amplitude = core_current(t, release, overshoot, bump=(60 * NS, 20 * NS)) / 3e-3 * 0.2
    envelope = np.where(t >= lo_start, amplitude, 0.0)
    vectors = {"v(port)": carrier(t, envelope), "v(lops)": lo, "v(xdut.endly)": endly, "v(ens)": en, "v(vdd)": np.full_like(t, 1.8)}
    write_singlescale(folder / f"{bench}.dat", t, vectors)


@pytest.mark.parametrize("bench, held", LO_WAKES)
def test_lo_wake_figures(tmp_path, bench, held):
    write_lo_wake(tmp_path, bench, held, 400 * NS, overshoot=0.15)
    result, figures = run_post(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    assert figures["release_ns"] == pytest.approx(400, abs=0.01)
    assert figures["lo_lead_ns"] == pytest.approx(100.05, abs=0.02)
    x = np.linspace(0, 200, 200001)
    peak = np.max(1 - np.exp(-x / 10) + 0.15 * np.exp(-(((x - 60) / 20) ** 2))) - 1
    assert figures["overshoot_pct"] == pytest.approx(peak * 100, abs=0.05)
    assert figures["overshoot_pct"] > 14
    assert figures["a11_mv"] == pytest.approx(200, abs=0.1)
    settle = 400 + 60 + 20 * math.sqrt(math.log(15))
    assert settle - 0.5 < figures["settle_ns"] < settle + 0.5


@pytest.mark.parametrize("bench, held", LO_WAKES)
def test_lo_wake_settling(tmp_path, bench, held):
    write_lo_wake(tmp_path, bench, held, 400 * NS)
    result, figures = run_post(tmp_path, bench)
    assert result.returncode == 0, result.stderr
    # plus up to one carrier period of averaging
    settle = 400 + 10 * math.log(100)
    assert settle < figures["settle_ns"] < settle + 0.41
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("bench, held", LO_WAKES)
def test_lo_wake_release_before_the_lo_fails(tmp_path, bench, held):
    write_lo_wake(tmp_path, bench, held, 1 * NS, overshoot=0.25)
    result, figures = run_post(tmp_path, bench)
    assert result.returncode != 0 and "after the LO starts" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("bench, held", LO_WAKES)
def test_lo_wake_late_rise_fails(tmp_path, bench, held):
    # a wake-up still rising over the last 40 ns has no settled level to be judged against
    write_lo_wake(tmp_path, bench, held, 560 * NS)
    result, figures = run_post(tmp_path, bench)
    assert result.returncode != 0 and "settled level" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("bench, held", LO_WAKES)
@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("e-07", "e-O7", 1)), "not a number"),
    (lambda path: path.write_text(path.read_text().replace("v(lops)", "v(lons)", 1)), "v(lops)"),
])
def test_lo_wake_bad_file_fails(tmp_path, bench, held, damage, message):
    write_lo_wake(tmp_path, bench, held, 400 * NS)
    damage(tmp_path / f"{bench}.dat")
    result, figures = run_post(tmp_path, bench)
    assert result.returncode != 0 and message in result.stderr
    assert figures == {}
