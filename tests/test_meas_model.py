import math

import numpy as np
import pytest

from meas import MeasurementError, model
from meas.model import (
    compose,
    limiter_drive,
    lo_parameters,
    main,
    parameters,
    phasor,
    power_error,
    read_figures,
    run_deck,
    switched_conductance,
    tanh_harmonics,
    write_cards,
)

F0 = 2.45e9
STEP = 1 / (64 * F0)
T = np.arange(0, 8e-9, STEP)


# printed figures
def test_read_figures_takes_named_numbers():
    text = "Circuit: x\ni_lsb_high = 1.08e-3\nnoise line\nv_sw = 0.149\n"
    assert read_figures(text, ("v_sw",)) == {"i_lsb_high": 1.08e-3, "v_sw": 0.149}


@pytest.mark.parametrize(
    "text, message",
    [("v_sw = 0.1x\n", "not a number"), ("v_sw = nan\n", "v_sw is nan"), ("v_ref = 0.8\n", "not printed: v_sw")],
)
def test_read_figures_refuses_garbled_or_missing(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_figures(text, ("v_sw",))


def test_compose_puts_the_corner_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nv1 a 0 1\n.end\n")
    lines = compose(deck, "h.spice", "n.spice").splitlines()
    assert lines[:4] == ["* title", ".include h.spice", ".include n.spice", "v1 a 0 1"]
    deck.write_text("v1 a 0 1\n")
    with pytest.raises(MeasurementError, match="no title line"):
        compose(deck, "h.spice", "n.spice")


def test_run_deck_needs_the_compiled_model(tmp_path):
    with pytest.raises(MeasurementError, match="make model"):
        run_deck("levels", tmp_path, "h.spice", "n.spice", osdi=tmp_path / "missing.osdi")


# LO path
def test_phasor_of_a_tone_with_harmonics():
    wave = 0.3 * np.cos(2 * np.pi * F0 * T + 0.4) + 0.05 * np.sin(6 * np.pi * F0 * T) + 0.7
    assert phasor(T, wave) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-6)
    assert phasor(T, wave, order=3) == pytest.approx(-0.05j, abs=1e-6)
    with pytest.raises(MeasurementError, match="shorter"):
        phasor(T[:100], wave[:100])


@pytest.mark.parametrize("drive", [0.3, 1.0, 2.5, 8.0])
def test_limiter_drive_inverts_the_harmonics(drive):
    fundamental, third = tanh_harmonics(drive)
    assert limiter_drive(third / fundamental) == pytest.approx(drive, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.0, -0.1, 1 / 3, 0.5])
def test_limiter_drive_refuses_a_ratio_no_tanh_gives(ratio):
    with pytest.raises(MeasurementError, match="fits no tanh limiter"):
        limiter_drive(ratio)


def buffered(pins, gain, swing, bandwidth):
    """tanh(gain pins / swing) swing through one pole, harmonic by harmonic over whole periods."""
    limited = swing * np.tanh(gain * pins / swing)
    spectrum = np.fft.rfft(limited)
    frequency = np.fft.rfftfreq(len(limited), STEP)
    return np.fft.irfft(spectrum / (1 + 1j * frequency / bandwidth), len(limited))


def test_lo_parameters_known_answer():
    # each pin is 50 ohm parallel 0.1 pF, driven from 50 ohm
    side = 1 / (1 / 50 + 2j * np.pi * F0 * 0.1e-12)
    source = -2j * 0.6325
    pins = source * 2 * side / (2 * side + 100)
    pin_wave = np.real(pins * np.exp(2j * np.pi * F0 * T))
    gates = buffered(pin_wave, gain=1.6, swing=0.55, bandwidth=4e9)
    idle = buffered(pin_wave, gain=1.6, swing=0.55, bandwidth=4.5e9)
    supply = np.full_like(T, -6e-3)

    values = lo_parameters(T, pin_wave / 2, -pin_wave / 2, gates / 2, -gates / 2, supply, (pin_wave / 2, -pin_wave / 2, idle / 2, -idle / 2))
    assert values["r_in"] == pytest.approx(50, rel=1e-3)
    assert values["c_in"] == pytest.approx(0.1e-12, rel=1e-3)
    assert values["lo_bw"] == pytest.approx(4e9, rel=1e-3)
    assert values["lo_bw_idle"] == pytest.approx(4.5e9, rel=1e-3)
    assert values["lo_gain"] == pytest.approx(1.6, rel=1e-2)
    assert values["lo_swing"] == pytest.approx(0.55, rel=1e-2)
    assert values["i_static"] == pytest.approx(6e-3)


def test_lo_parameters_refuse_a_gate_ahead_of_the_pins():
    pin_wave = 0.6 * np.sin(2 * np.pi * F0 * T)
    ahead = 0.5 * np.sin(2 * np.pi * F0 * T + 0.3)
    with pytest.raises(MeasurementError, match="phase lag"):
        lo_parameters(T, pin_wave / 2, -pin_wave / 2, ahead / 2, -ahead / 2, 0 * T, (pin_wave / 2, -pin_wave / 2, ahead / 2, -ahead / 2))


def test_switched_conductance_from_the_offset_run():
    ripple = 1e-3 * np.sin(4 * np.pi * F0 * T)
    centred = (1.6e-3 + ripple, 1.6e-3 - ripple)
    # 200 uS across, 20 mV up on OUTP and down on OUTN
    offset = (centred[0] + 200e-6 * 0.04, centred[1] - 200e-6 * 0.04)
    assert switched_conductance(T, centred, offset) == pytest.approx(200e-6)


# parameters and comparison
BLOCKS = {
    "dc": {"i_lsb_high": 1.1e-3, "i_msb_high": 2.2e-3, "i_lsb_low": 0.275e-3, "i_msb_low": 0.55e-3, "i_ref": 101e-6, "v_ref": 0.81, "r_ref": 1100, "v_sw": 0.15},
    "lo": {"r_in": 50, "c_in": 0.1e-12, "lo_gain": 1.6, "lo_swing": 0.55, "lo_bw": 4e9, "lo_bw_idle": 4.5e9, "i_static": 6e-3, "g_across": 130e-6},
    "ac": {"c_out": 250e-15, "c_across": 44e-15, "c_ft": -0.2e-15, "c_slice": 106e-15},
    "drv": {"threshold": 0.47, "delay_on": 250e-12, "delay_off": 150e-12},
}


def test_parameters_known_answer():
    values = parameters(**BLOCKS)
    assert values["tau"] == pytest.approx(200e-12 / math.log(2))
    assert values["c_ft"] == -0.2e-15
    assert values["g_across"] == 130e-6
    assert set(values) == {
        "i_lsb_high", "i_msb_high", "i_lsb_low", "i_msb_low", "i_ref", "v_ref", "r_ref", "v_sw",
        "r_in", "c_in", "lo_gain", "lo_swing", "lo_bw", "lo_bw_idle", "i_static",
        "c_out", "c_across", "c_slice", "g_across", "c_ft", "threshold", "tau",
    }


@pytest.mark.parametrize(
    "block, name, value, message",
    [("dc", "i_msb_low", 0.0, "not a positive current"), ("dc", "v_sw", -0.1, "must be positive"), ("drv", "threshold", 1.2, "threshold")],
)
def test_parameters_refuse_a_bad_block_figure(block, name, value, message):
    blocks = {key: dict(figures) for key, figures in BLOCKS.items()}
    blocks[block][name] = value
    with pytest.raises(MeasurementError, match=message):
        parameters(**blocks)


def levels(scale=1.0):
    return {f"a{code}_{rng}_mv": scale * amplitude for code, amplitude in (("01", 70.0), ("10", 140.0), ("11", 210.0)) for rng in ("high", "low")}


def test_power_error_known_answer():
    errors = power_error(levels(), levels(2.0))
    assert set(errors) == {f"{code}_{rng}" for code in ("01", "10", "11") for rng in ("high", "low")}
    assert all(error == pytest.approx(20 * math.log10(2)) for error in errors.values())


def test_power_error_refuses_a_missing_or_dead_level():
    broken = levels()
    del broken["a10_low_mv"]
    with pytest.raises(MeasurementError, match="a10_low_mv"):
        power_error(levels(), broken)
    with pytest.raises(MeasurementError, match="positive"):
        power_error(levels(), levels(0.0))


# cards and command line
def test_write_cards_copies_each_corner(tmp_path):
    for corner in ("tt", "ss_hot"):
        (tmp_path / "runs" / corner).mkdir(parents=True)
        (tmp_path / "runs" / corner / "rfdac_model.spice").write_text(".model rfdac_model rfdac v_sw=0.15\n")
    (tmp_path / "out").mkdir()
    assert write_cards(tmp_path / "runs", tmp_path / "out", "a run") == ["ss_hot", "tt"]
    card = (tmp_path / "out" / "rfdac_tt.spice").read_text()
    assert card.startswith("* Generated by make model-cards") and card.endswith("v_sw=0.15\n")

    (tmp_path / "runs" / "tt" / "rfdac_model.spice").write_text("garbage\n")
    with pytest.raises(MeasurementError, match="not a model card"):
        write_cards(tmp_path / "runs", tmp_path / "out", "a run")


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main(["compare"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert model.OSDI.name == "rfdac.osdi"
