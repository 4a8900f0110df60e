import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.post import (
    PAM4_SYMBOLS,
    STEPS_SEQUENCE,
    levels_schedule,
    pam4_schedule,
    prbs9,
    pwl,
    steps_schedule,
)

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.45e9
STEP = 1 / (64 * F0)
HIGH = {"00": 0.0003, "01": 0.1, "10": 0.2, "11": 0.3}
LOW = {code: value / 4 for code, value in HIGH.items()}


# synthetic benches
def amplitude(t, holds, levels, tau=0.2e-9, slow=None):
    """Amplitude that settles exponentially after each change; `slow` maps (old, new) to its own time constant."""
    value = np.full_like(t, levels[holds[0][0]])
    for (old, _, _), (new, start, _) in zip(holds, holds[1:]):
        after = t >= start
        constant = (slow or {}).get((old, new), tau)
        value[after] = levels[new] + (levels[old] - levels[new]) * np.exp(-(t[after] - start) / constant)
    return value


def carrier(t, envelope):
    return envelope * np.sin(2 * np.pi * F0 * t + 0.4)


def write_wrdata(path, t, vectors):
    header = "".join(f" {'time':<15} {name:<15}" for name in vectors)
    columns = []
    for values in vectors.values():
        columns += [t, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header, comments="")


def run_post(folder, bench):
    result = subprocess.run(
        [sys.executable, "-m", "meas.post", bench],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def write_levels(folder, low=LOW):
    t = np.arange(0, 20e-9 + STEP / 2, STEP)
    for scale, levels in (("high", HIGH), ("low", low)):
        port = carrier(t, amplitude(t, levels_schedule(), levels))
        write_wrdata(folder / f"levels_{scale}.dat", t, {"v(port)": port})


def write_steps(folder, slow_high=None, slow_low=None, glitch=None):
    t = np.arange(0, 70e-9 + STEP / 2, STEP)
    for scale, levels, slow in (("high", HIGH, slow_high), ("low", LOW, slow_low)):
        envelope = amplitude(t, steps_schedule(), levels, slow=slow)
        if glitch == scale:
            envelope[t >= 69.7e-9] += 0.5 * levels["11"]
        write_wrdata(folder / f"steps_{scale}.dat", t, {"v(port)": carrier(t, envelope)})


# sequences and sources
def test_steps_sequence_passes_every_change_once():
    assert len(STEPS_SEQUENCE) == 13 and STEPS_SEQUENCE[0] == "00"
    changes = list(zip(STEPS_SEQUENCE, STEPS_SEQUENCE[1:]))
    wanted = [pair for pair in itertools.product(HIGH, repeat=2) if pair[0] != pair[1]]
    assert sorted(changes) == sorted(wanted)

    holds = steps_schedule()
    assert [code for code, _, _ in holds] == list(STEPS_SEQUENCE)
    assert holds[0][1:] == (0.0, pytest.approx(10e-9))
    assert holds[-1][2] == pytest.approx(70e-9)


def test_pam4_symbols():
    assert len(PAM4_SYMBOLS) == 48
    pairs = set(zip(PAM4_SYMBOLS[:17], PAM4_SYMBOLS[1:17]))
    assert pairs == set(itertools.product(range(4), repeat=2))

    bits = prbs9(62)
    assert PAM4_SYMBOLS[17:] == tuple(2 * bits[2 * k] + bits[2 * k + 1] for k in range(31))


def test_prbs9_polynomial_and_period():
    bits = prbs9(1022)
    history = [1] * 9 + bits
    assert all(history[n] == history[n - 9] ^ history[n - 5] for n in range(9, len(history)))
    assert bits[:511] == bits[511:]
    windows = {tuple(bits[n:n + 9]) for n in range(511)}
    assert len(windows) == 511


def pwl_level(text, time):
    tokens = text.removeprefix("pwl(").removesuffix(")").split()
    times = [float(token.removesuffix("n")) * 1e-9 for token in tokens[0::2]]
    values = [1.0 if token == "{vdd}" else float(token) for token in tokens[1::2]]
    return np.interp(time, times, values), np.diff(times)


@pytest.mark.parametrize("schedule", [levels_schedule, steps_schedule, pam4_schedule])
def test_pwl_follows_schedule(schedule):
    holds = schedule()
    for bit, position in (("D1", 0), ("D0", 1)):
        text = pwl(holds, bit)
        for code, start, end in holds:
            assert pwl_level(text, start + 0.101e-9)[0] == int(code[position])
            assert pwl_level(text, end - 1e-12)[0] == int(code[position])
        steps = pwl_level(text, 0)[1]
        assert np.allclose(steps[1::2], 0.1e-9)


# post runs
def test_levels_post(tmp_path):
    low = dict(LOW, **{"01": LOW["11"] * (1 / 3 + 0.05 / 3)})
    write_levels(tmp_path, low)
    result, figures = run_post(tmp_path, "levels")
    assert result.returncode == 0, result.stderr
    assert figures["p11_high_dbm"] == pytest.approx(-0.4576, abs=0.01)
    assert figures["p11_low_dbm"] == pytest.approx(-12.499, abs=0.01)
    assert figures["range_db"] == pytest.approx(12.041, abs=0.01)
    assert figures["c00_high_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["c00_low_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["err00_high_pct"] == pytest.approx(0.3, abs=0.02)
    assert figures["err01_high_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["err10_high_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["err01_low_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["err10_low_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["a11_high_mv"] == pytest.approx(300, abs=0.3)
    assert figures["a10_low_mv"] == pytest.approx(50, abs=0.1)
    assert len(figures) == 19


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda path: path.unlink(), "cannot read"),
        (lambda path: path.write_text(""), "empty"),
        (lambda path: path.write_text(path.read_text().replace("e-09", "e-O9", 1)), "not a number"),
    ],
)
def test_levels_post_fails_on_bad_file(tmp_path, damage, message):
    write_levels(tmp_path)
    damage(tmp_path / "levels_low.dat")
    result, figures = run_post(tmp_path, "levels")
    assert result.returncode != 0
    assert message in result.stderr and "levels_low.dat" in result.stderr
    assert figures == {}


def test_post_without_run_folder_fails():
    result = subprocess.run(
        [sys.executable, "-m", "meas.post", "pam4"],
        cwd=ROOT,
        env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("slow_range", ["high", "low"])
def test_steps_post_picks_slow_change(tmp_path, slow_range):
    slow = {("01", "10"): 0.4e-9}
    write_steps(tmp_path, **{f"slow_{slow_range}": slow})
    result, figures = run_post(tmp_path, "steps")
    assert result.returncode == 0, result.stderr
    fast_range = "low" if slow_range == "high" else "high"

    # tau ln 9 plus up to one carrier period of averaging
    assert 0.4 * np.log(9) - 0.1 < figures["worst_ns"] < 0.4 * np.log(9) + 0.41
    assert figures[f"worst_{slow_range}_ns"] == figures["worst_ns"]
    assert figures[f"worst_{fast_range}_ns"] < 0.2 * np.log(9) + 0.41
    assert f"# worst change: {slow_range} range, 01 to 10 at 40 ns" in result.stdout


def test_steps_post_fails_when_a_change_never_settles(tmp_path):
    write_steps(tmp_path, glitch="low")
    result, figures = run_post(tmp_path, "steps")
    assert result.returncode != 0
    assert "never settles" in result.stderr and "low range, 11 to 00 at 65 ns" in result.stderr
    assert figures == {}


def write_rangestep(folder, tau_up, tau_down):
    t = np.arange(0, 70e-9 + STEP / 2, STEP)
    envelope = np.full_like(t, 0.075)
    up = (t >= 10e-9) & (t < 40e-9)
    envelope[up] = 0.3 - 0.225 * np.exp(-(t[up] - 10e-9) / tau_up)
    down = t >= 40e-9
    envelope[down] = 0.075 + 0.225 * np.exp(-(t[down] - 40e-9) / tau_down)
    write_wrdata(folder / "rangestep.dat", t, {"v(port)": carrier(t, envelope)})


@pytest.mark.parametrize("tau_up, tau_down", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)])
def test_rangestep_post_times_each_change(tmp_path, tau_up, tau_down):
    write_rangestep(tmp_path, tau_up, tau_down)
    result, figures = run_post(tmp_path, "rangestep")
    assert result.returncode == 0, result.stderr

    # tau ln 9 plus up to one carrier period of averaging
    for name, tau in (("range_up_ns", tau_up), ("range_down_ns", tau_down)):
        assert tau * 1e9 * np.log(9) - 0.1 < figures[name] < tau * 1e9 * np.log(9) + 0.41
    assert (figures["range_up_ns"] > figures["range_down_ns"]) == (tau_up > tau_down)


def test_rangestep_post_fails_without_its_file(tmp_path):
    result, figures = run_post(tmp_path, "rangestep")
    assert result.returncode != 0 and figures == {}


def write_pam4(folder, wrong=None):
    t = np.arange(0, 201e-9, STEP)
    holds = pam4_schedule()
    levels = dict(HIGH)
    envelope = amplitude(t, holds, levels)
    if wrong is not None:
        _, start, end = holds[wrong + 1]
        envelope[(t >= start + 1e-9) & (t < end - 1e-9)] = 0.12
    current = np.where(t < 8e-9, -50e-3, -10e-3)
    write_wrdata(folder / "pam4.dat", t, {"v(port)": carrier(t, envelope), "v(vdd)": np.full_like(t, 1.8), "i(vsupply)": current})


def test_pam4_post(tmp_path):
    write_pam4(tmp_path)
    result, figures = run_post(tmp_path, "pam4")
    assert result.returncode == 0, result.stderr
    assert figures == {"symbol_errors": 0, "supply_mw": pytest.approx(18.0, abs=0.01), "a11_mv": pytest.approx(300, abs=0.5)}


def test_pam4_post_counts_a_wrong_symbol(tmp_path):
    index = PAM4_SYMBOLS.index(3, 20)
    write_pam4(tmp_path, wrong=index)
    result, figures = run_post(tmp_path, "pam4")
    assert result.returncode == 0, result.stderr
    assert figures["symbol_errors"] == 1
    assert f"# symbol {index} sent 3 decided 1" in result.stdout


def write_drift(folder, tau=40e-9, size=0.002):
    t = np.arange(0, 221e-9 + STEP / 2, STEP)
    envelope = np.where(t < 20e-9, 0.3, 0.1 + size * np.exp(-(t - 20e-9) / tau))
    write_wrdata(folder / "drift.dat", t, {"v(port)": carrier(t, envelope)})


def test_drift_post(tmp_path):
    write_drift(tmp_path)
    result, figures = run_post(tmp_path, "drift")
    assert result.returncode == 0, result.stderr

    # 2% of a step decaying with 40 ns, read from 4 ns to 200 ns in 1.6 ns windows
    assert figures["drift_pct"] == pytest.approx(1.76, abs=0.02)
    assert figures["drift_signed_pct"] == pytest.approx(-1.76, abs=0.02)
    assert figures["lo_start_drift_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["a11_mv"] == pytest.approx(300, abs=0.3)


def test_drift_post_fails_on_short_file(tmp_path):
    write_drift(tmp_path)
    path = tmp_path / "drift.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result, figures = run_post(tmp_path, "drift")
    assert result.returncode != 0 and "does not cover" in result.stderr
    assert figures == {}
    path.unlink()
    result, figures = run_post(tmp_path, "drift")
    assert result.returncode != 0 and "drift.dat" in result.stderr


def write_levelsplit(folder, drop=None):
    t = np.arange(0, 20e-9 + STEP / 2, STEP)
    vectors = {}
    for index, name in enumerate(("full", "fixedlo", "held", "fixedlo_held", "fixedlo_res", "res", "outcm_held", "gatecm_held")):
        levels = dict(HIGH)
        levels["01"] = HIGH["11"] * (1 / 3 - 0.01 * index / 3)
        vectors[name] = carrier(t, amplitude(t, levels_schedule(), levels))
    vectors["gates"] = carrier(t, amplitude(t, levels_schedule(), {"11": 0.5, "10": 0.505, "01": 0.51, "00": 0.515}))
    vectors["fixed_gates"] = carrier(t, np.full_like(t, 0.5))
    if drop:
        del vectors[drop]
    write_wrdata(folder / "levelsplit.dat", t, vectors)


def test_levelsplit_post(tmp_path):
    write_levelsplit(tmp_path)
    result, figures = run_post(tmp_path, "levelsplit")
    assert result.returncode == 0, result.stderr
    assert figures["full_err01_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["held_err01_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["res_err01_pct"] == pytest.approx(-5.0, abs=0.05)
    assert figures["res_err10_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["gates_01_over_11_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["gates_10_over_11_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["fixed_gates_01_over_11_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gatecm_held_err01_pct"] == pytest.approx(-7.0, abs=0.05)
    assert len(figures) == 20


def test_levelsplit_post_fails_without_a_copy(tmp_path):
    write_levelsplit(tmp_path, drop="fixedlo_held")
    result, figures = run_post(tmp_path, "levelsplit")
    assert result.returncode != 0 and "fixedlo_held" in result.stderr
    assert figures == {}
