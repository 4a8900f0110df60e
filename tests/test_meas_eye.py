import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, eye
from meas.eye import (
    F0,
    HISTORY,
    LEAD_IN,
    SYMBOL_TIME,
    Eye,
    eye_heights,
    eye_ratio,
    first_judged,
    full_scale,
    main,
    pwl_text,
    schedule,
    sequence,
    square_law,
    stop_time,
    symbols,
    symbols_start,
)
from meas.post import PAM4_DE_BRUIJN, pairs_to_symbols, prbs9, pwl

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / F0
STEP = PERIOD / 64
AMPLITUDES = np.array([0.01, 0.1, 0.2, 0.3])
POWERS = AMPLITUDES**2 / 2
SENT = PAM4_DE_BRUIJN * 2
FIRST = 4e-9


# synthetic waveforms
def amplitude(t, sent, tau=0.0):
    """Carrier amplitude at level 0 until FIRST, then following each symbol's level through a first-order lag."""
    value = np.full_like(t, AMPLITUDES[0])
    reached = AMPLITUDES[0]
    for index, symbol in enumerate(sent):
        start = FIRST + index * SYMBOL_TIME
        after = t >= start
        target = AMPLITUDES[symbol]
        decay = np.exp(-(t[after] - start) / tau) if tau else 0.0
        value[after] = target + (reached - target) * decay
        reached = target + (reached - target) * (np.exp(-SYMBOL_TIME / tau) if tau else 0.0)
    return value


def port(tau=0.0, sent=SENT):
    t = np.arange(0, FIRST + (len(sent) + 0.5) * SYMBOL_TIME, STEP)
    return t, amplitude(t, sent, tau) * np.cos(2 * np.pi * F0 * t)


def detected_eye(tau=0.0):
    return eye_heights(*square_law(*port(tau)), SENT, FIRST)


def ramps(levels, shapes, sent=SENT):
    """Each symbol at its level plus shapes[symbol] times its fraction of the symbol, sampled finely."""
    t = np.arange(0, FIRST + (len(sent) + 0.5) * SYMBOL_TIME, SYMBOL_TIME / 100)
    index = np.clip(((t - FIRST) // SYMBOL_TIME).astype(int), 0, len(sent) - 1)
    fraction = (t - FIRST) / SYMBOL_TIME - index
    symbol = np.asarray(sent)[index]
    return t, np.asarray(levels, dtype=float)[symbol] + np.asarray(shapes, dtype=float)[symbol] * fraction


def write_wrdata(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="% .8e", header=f" {'time':<15} {'v(port)':<15}", comments="")


# pattern and sources
def test_symbols_are_one_prbs9_period():
    judged = symbols()
    assert len(judged) == 511
    assert set(judged) == {0, 1, 2, 3}

    bits = prbs9(1022)
    assert bits[:511] == bits[511:]
    assert judged == pairs_to_symbols(bits)

    # the repeated pattern keeps its pairing, and no shorter period divides 511
    assert pairs_to_symbols(prbs9(2044)) == judged * 2
    for shorter in (7, 73):
        assert judged[shorter:] + judged[:shorter] != judged


def test_sequence_starts_with_history():
    sent = sequence()
    assert isinstance(sent, tuple) and len(sent) == HISTORY + 511
    assert sent[:HISTORY] == symbols()[-HISTORY:]
    assert sent[HISTORY:] == symbols()
    assert first_judged() == pytest.approx(52e-9)


def test_schedule_holds_each_symbol():
    holds = schedule()
    assert holds[0] == ("00", 0.0, LEAD_IN)
    assert holds[1][:2] == ("11", LEAD_IN)
    assert all(end == start for (_, _, end), (_, start, _) in zip(holds, holds[1:]))
    assert all(old != new for (old, _, _), (new, _, _) in zip(holds, holds[1:]))

    middles = symbols_start() + (np.arange(len(sequence())) + 0.5) * SYMBOL_TIME
    starts = np.array([start for _, start, _ in holds])
    codes = [holds[index][0] for index in np.searchsorted(starts, middles) - 1]
    assert codes == [f"{symbol:02b}" for symbol in sequence()]
    assert codes[HISTORY] == f"{symbols()[0]:02b}"
    assert stop_time() == holds[-1][2] == pytest.approx(symbols_start() + len(sequence()) * SYMBOL_TIME)


@pytest.mark.parametrize("bit, position", [("D1", 0), ("D0", 1)])
def test_pwl_text_follows_sequence(bit, position):
    text = pwl_text(bit)
    assert text == pwl(schedule(), bit)

    tokens = text.removeprefix("pwl(").removesuffix(")").split()
    times = [float(token.removesuffix("n")) * 1e-9 for token in tokens[0::2]]
    values = [1.0 if token == "{vdd}" else float(token) for token in tokens[1::2]]
    middles = symbols_start() + (np.arange(len(sequence())) + 0.5) * SYMBOL_TIME
    wanted = [int(f"{symbol:02b}"[position]) for symbol in sequence()]
    assert np.array_equal(np.interp(middles, times, values), wanted)
    assert np.interp(LEAD_IN / 2, times, values) == 0
    assert np.interp(symbols_start() - 1e-9, times, values) == 1


# detector
@pytest.mark.parametrize("points", [64.0, 70.3])
def test_square_law_of_a_tone(points):
    t = np.arange(0, 10e-9, PERIOD / points)
    times, power = square_law(t, 0.3 * np.cos(2 * np.pi * F0 * t + 0.7))
    assert t[0] + PERIOD <= times[0] < t[0] + PERIOD + PERIOD / points
    assert np.all(np.abs(power - 0.3**2 / 2) < 1e-6)


def test_square_law_settles_to_each_level():
    t, v = port(tau=0.3e-9)
    times, power = square_law(t, v)
    ends = FIRST + (np.arange(len(SENT)) + 1) * SYMBOL_TIME - STEP
    assert np.allclose(np.interp(ends, times, power), POWERS[list(SENT)], rtol=0, atol=1e-5 * POWERS[-1])


def test_square_law_rejects_bad_grids():
    t = np.arange(0, 10e-9, PERIOD / 32)
    with pytest.raises(MeasurementError, match="points per carrier period"):
        square_law(t, np.cos(2 * np.pi * F0 * t))

    t = np.arange(0, 10e-9, STEP)
    t[100:] += 0.5 * STEP
    with pytest.raises(MeasurementError, match="not uniform"):
        square_law(t, np.cos(2 * np.pi * F0 * t))

    t = np.arange(0, 0.5 * PERIOD, STEP)
    with pytest.raises(MeasurementError, match="shorter"):
        square_law(t, np.zeros_like(t))
    with pytest.raises(MeasurementError, match="length"):
        square_law(np.arange(0, 10e-9, STEP), np.zeros(10))


# eye
def test_lag_free_eyes_are_the_level_spacing():
    result = detected_eye()
    assert np.allclose(result.heights, np.diff(POWERS), rtol=0.01, atol=0)
    assert result.worst == min(result.heights)
    assert PERIOD < result.offset < SYMBOL_TIME
    assert eye_ratio(result, result) == 1.0


def test_lag_closes_the_worst_eye():
    clean, quick, slow = detected_eye(), detected_eye(0.3e-9), detected_eye(1e-9)
    assert clean.worst > quick.worst > slow.worst
    assert 0.99 < eye_ratio(quick, clean) < 1
    assert eye_ratio(slow, clean) < 0.95
    assert slow.offset > SYMBOL_TIME / 2


def test_one_instant_for_all_three_eyes():
    # eye 0 is widest at the start of the symbol and eye 2 at its end, and the middle opens both best
    t, y = ramps([0, 1, 2, 2.2], [0.8, 0, 0, 0.8])
    result = eye_heights(t, y, SENT, FIRST, phases=5)
    assert result.offset == pytest.approx(SYMBOL_TIME / 2)
    assert result.heights == pytest.approx((0.6, 1.0, 0.6))
    assert result.worst == pytest.approx(0.6)


def test_closed_eye_is_negative():
    t, y = ramps([0, 2, 1, 3], [0, 0, 0, 0])
    result = eye_heights(t, y, SENT, FIRST, phases=5)
    assert result.heights == pytest.approx((2.0, -1.0, 2.0))
    assert result.worst == pytest.approx(-1.0)


def test_missing_level_fails():
    sent = tuple(symbol for symbol in SENT if symbol != 2)
    t, y = ramps([0, 1, 2, 3], [0, 0, 0, 0], sent=sent)
    with pytest.raises(MeasurementError, match="no symbol 2"):
        eye_heights(t, y, sent, FIRST)


def test_waveform_must_cover_every_sample():
    t, y = ramps([0, 1, 2, 3], [0, 0, 0, 0])
    with pytest.raises(MeasurementError, match="does not cover"):
        eye_heights(t, y, SENT + (0,), FIRST)
    with pytest.raises(MeasurementError, match="does not cover"):
        eye_heights(t[t > FIRST + 0.1 * SYMBOL_TIME], y[t > FIRST + 0.1 * SYMBOL_TIME], SENT, FIRST)


def test_ratio_is_the_worst_eye_over_its_ideal():
    ideal = Eye((1.0, 2.0, 4.0), 1e-9, 1.0)
    assert eye_ratio(Eye((0.9, 1.0, 3.6), 2e-9, 0.9), ideal) == pytest.approx(0.5)
    assert eye_ratio(Eye((-0.1, 2.0, 4.0), 2e-9, -0.1), ideal) == pytest.approx(-0.1)
    for closed in (0.0, -0.2):
        with pytest.raises(MeasurementError, match="ideal DAC's eye 1"):
            eye_ratio(ideal, Eye((1.0, closed, 4.0), 1e-9, closed))


# command line
def run_eye(*arguments):
    return subprocess.run([sys.executable, "-m", "meas.eye", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_line_prints_every_figure(tmp_path, monkeypatch, capsys):
    # the whole PRBS-9 pattern takes seconds to write and read, so the short synthetic one stands in
    monkeypatch.setattr(eye, "symbols", lambda: SENT)
    monkeypatch.setattr(eye, "first_judged", lambda: FIRST)
    monkeypatch.setattr(eye, "symbols_start", lambda: FIRST)
    write_wrdata(tmp_path / "model.dat", *port(tau=1e-9))
    write_wrdata(tmp_path / "ideal.dat", *port())
    assert main([str(tmp_path / "model.dat"), str(tmp_path / "ideal.dat")]) == 0

    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    names = ["ratio"] + [f"eye{index}_{dac}" for dac in ("model", "ideal") for index in range(3)]
    names += ["offset_ns", "full_scale_model_dbm", "full_scale_ideal_dbm"]
    assert list(figures) == names

    slow, clean = detected_eye(1e-9), detected_eye()
    assert figures["ratio"] == pytest.approx(eye_ratio(slow, clean), rel=1e-4)
    assert [figures[f"eye{index}_ideal"] for index in range(3)] == pytest.approx(np.diff(POWERS), rel=1e-3)
    assert figures["offset_ns"] == pytest.approx(slow.offset * 1e9, rel=1e-4)


def write_short(folder):
    t = np.arange(0, 2e-9, STEP)
    for name in ("model.dat", "ideal.dat"):
        write_wrdata(folder / name, t, np.cos(2 * np.pi * F0 * t))
    return str(folder / "model.dat"), str(folder / "ideal.dat")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda path: path.write_text(""), "empty"),
        (lambda path: path.write_text(path.read_text().replace("e-09", "e-O9", 1)), "not a number"),
        (lambda path: path.write_text(path.read_text().replace("v(port)", "v(out)")), "no vector 'v(port)'"),
        (lambda path: None, "does not cover"),
    ],
)
def test_command_line_fails_on_bad_file(tmp_path, capsys, damage, message):
    model, ideal = write_short(tmp_path)
    damage(Path(model))
    assert main([model, ideal]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err and "model.dat" in output.err


def test_command_line_exits_non_zero_without_a_file(tmp_path):
    model, _ = write_short(tmp_path)
    result = run_eye(model, str(tmp_path / "missing.dat"))
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr and "missing.dat" in result.stderr


def test_command_line_prints_sources_and_stop_time(capsys):
    assert main(["--pwl", "D0"]) == 0
    assert capsys.readouterr().out.strip() == pwl_text("D0")
    assert main(["--stop"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(stop_time())
    with pytest.raises(SystemExit):
        main(["only_one.dat"])


def test_full_scale_scales_the_ideal_eye():
    t, y = square_law(*port())
    level = full_scale(t, y, FIRST)
    assert level == pytest.approx(POWERS[0], rel=1e-3)
    with pytest.raises(MeasurementError, match="does not cover"):
        full_scale(t, y, 0.5e-9)
    with pytest.raises(MeasurementError, match="not a positive power"):
        full_scale(t, 0 * y, FIRST)

    # the same eyes from a DAC with twice the full-scale power
    clean = detected_eye()
    doubled = Eye(tuple(2 * height for height in clean.heights), clean.offset, 2 * clean.worst)
    assert eye_ratio(doubled, clean, 2.0) == pytest.approx(1.0)
    assert eye_ratio(clean, clean, 2.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="not positive"):
        eye_ratio(clean, clean, 0.0)
