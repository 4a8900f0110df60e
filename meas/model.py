"""Model bench and eye bench: block simulations, the Verilog-A model's parameters, and the comparisons."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasurementError, wave
from meas.envelope import F0
from meas.levels import power_dbm

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tb" / "model"
OSDI = ROOT / "build" / "model" / "rfdac.osdi"
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation interrupted|timestep too small|no convergence", re.IGNORECASE)

# the fixture's LO source: 0 dBm available from 50 ohm on each side
SOURCE_PEAK = 0.6325
SOURCE_OHMS = 50.0
LO_PERIODS = 8
HARMONICS = 5


def read_figures(text, wanted=()):
    """Figures printed as 'name = number'; every wanted name must be there with a finite value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{name} is {value}")
        figures[name] = number
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError("not printed: " + ", ".join(missing))
    return figures


def compose(deck, header, netlist):
    """The deck's title line, the corner's header and netlist, then the deck's body."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{deck} has no title line")
    body = "\n".join(lines[1:])
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, folder, header, netlist, wanted=(), osdi=None, dut=None, tag=None, files=None):
    """Run tb/model/NAME.sp in its own folder and return what it printed."""
    folder = Path(folder) / (tag or name)
    folder.mkdir(parents=True, exist_ok=True)
    init = list(KIT_INIT)
    if osdi is not None:
        if not Path(osdi).is_file():
            raise MeasurementError(f"{osdi} is missing, run make model")
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    if dut is not None:
        (folder / "dut.spice").write_text(dut)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / f"{name}.sp").write_text(compose(DECKS / f"{name}.sp", header, netlist))

    # ngspice reads $ROOT in the decks' includes from the environment
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped on {name} with exit {result.returncode}, see {folder / name}.log")
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise MeasurementError(f"{name}: {errors[0].strip()}")
    return folder, read_figures(log, wanted)


# block simulations
DC_FIGURES = ("i_lsb_high", "i_msb_high", "i_lsb_low", "i_msb_low", "i_ref", "v_ref", "r_ref", "v_sw")
AC_FIGURES = ("c_out", "c_across", "c_ft", "c_slice")

DRV_FIGURES = ("threshold", "delay_on", "delay_off")
LO_VECTORS = ("v(lop)", "v(lon)", "v(gp)", "v(gn)", "i(vsupply)")
OUTPUT_VECTORS = ("i(voutp)", "i(voutn)")
OUTPUT_OFFSET = 0.02


def phasor(t, v, f0=F0, order=1, periods=LO_PERIODS):
    """Complex amplitude P of harmonic `order` over the last whole periods, v = Re(P exp(j order w t))."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = periods / f0
    if t[-1] - t[0] < span:
        raise MeasurementError(f"the waveform is shorter than {periods} carrier periods")
    inside = t >= t[-1] - span
    if np.count_nonzero(inside) < 16 * periods:
        raise MeasurementError("too few points per carrier period")
    phase = 2 * np.pi * f0 * t[inside]
    columns = [np.ones(phase.size)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), v[inside], rcond=None)[0]
    return complex(fit[2 * order - 1], -fit[2 * order])


def tanh_harmonics(drive, points=4096):
    """Fundamental and third harmonic of tanh(drive sin theta)."""
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    wave_ = np.tanh(drive * np.sin(theta))
    return 2 * np.mean(wave_ * np.sin(theta)), 2 * np.mean(wave_ * np.sin(3 * theta))


def limiter_drive(ratio):
    """Drive a of tanh(a sin theta) whose third harmonic is `ratio` of its fundamental (0 to 1/3)."""
    if not 0 < ratio < 1 / 3:
        raise MeasurementError(f"third harmonic at {ratio:.4g} of the fundamental fits no tanh limiter")
    low, high = 1e-3, 1e3
    for _ in range(100):
        middle = math.sqrt(low * high)
        fundamental, third = tanh_harmonics(middle)
        # the third harmonic grows with the drive towards a square wave's 1/3
        if third / fundamental < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pole(pins, gates, f0=F0):
    """Bandwidth of one pole from the gates' phase lag behind the pins."""
    lag = -np.angle(gates / pins)
    if not 0 < lag < np.pi / 2:
        raise MeasurementError(f"buffer phase lag is {np.degrees(lag):.1f} degrees, outside one pole's 0 to 90")
    return f0 / np.tan(lag)


def lo_parameters(t, lop, lon, gp, gn, supply_current, idle, f0=F0):
    """Pin termination, buffer limiter and pole, and static supply current from the LO block runs.

    `idle` holds the pins' and gates' waveforms at code 00 (lop, lon, gp, gn) on the same grid.
    """
    pin_wave = np.asarray(lop) - np.asarray(lon)
    gate_wave = np.asarray(gp) - np.asarray(gn)
    pins = phasor(t, pin_wave, f0)
    gates = phasor(t, gate_wave, f0)
    source = -2j * SOURCE_PEAK
    if abs(pins) < 1e-3 * SOURCE_PEAK or abs(source - pins) < 1e-6:
        raise MeasurementError(f"LO at the pins is {abs(pins):.4g} V, not a loaded source")

    # each side is r_in parallel c_in, against 50 ohm from the source
    side = 1 / (SOURCE_OHMS * pins / (source - pins))
    if side.real <= 0:
        raise MeasurementError("the pins' termination has no positive resistance")

    # The buffer is a pair, a tanh limiter, into the RC of its load and the switch-gate lines.
    # Its third harmonic before that pole sets how hard the limiter is driven.
    bandwidth = pole(pins, gates, f0)
    fundamental = abs(gates) * math.hypot(1, f0 / bandwidth)
    third = abs(phasor(t, gate_wave, f0, order=3)) * math.hypot(1, 3 * f0 / bandwidth)
    drive = limiter_drive(third / fundamental)
    swing = fundamental / tanh_harmonics(drive)[0]

    idle_pins = phasor(t, np.asarray(idle[0]) - np.asarray(idle[1]), f0)
    idle_gates = phasor(t, np.asarray(idle[2]) - np.asarray(idle[3]), f0)

    inside = np.asarray(t) >= t[-1] - LO_PERIODS / f0
    return {
        "r_in": 1 / side.real,
        "c_in": max(side.imag / (2 * np.pi * f0), 0.0),
        "lo_gain": drive * swing / abs(pins),
        "lo_swing": swing,
        "lo_bw": bandwidth,
        "lo_bw_idle": pole(idle_pins, idle_gates, f0),
        "i_static": -float(np.mean(np.asarray(supply_current)[inside])),
    }


def switched_conductance(t, centred, offset, step=OUTPUT_OFFSET, f0=F0):
    """Mean conductance across the outputs while the LO switches, from OUTP and OUTN moved apart by 2 step.

    Each of `centred` and `offset` is the pair (current into OUTP, current into OUTN).
    """
    inside = np.asarray(t) >= t[-1] - LO_PERIODS / f0
    difference = [float(np.mean(np.asarray(p)[inside] - np.asarray(n)[inside])) for p, n in (centred, offset)]
    # the conductance carries 2 step, into OUTP and out of OUTN
    return (difference[1] - difference[0]) / (4 * step)


def parameters(dc, lo, ac, drv):
    """The model's parameters from the block figures; figures that are not parameters are dropped."""
    for name, value in dc.items():
        if name.startswith("i_") and not value > 0:
            raise MeasurementError(f"{name} is {value:.4g}, not a positive current")
    if not dc["r_ref"] > 0 or not dc["v_sw"] > 0:
        raise MeasurementError("the reference slope and the switching voltage must be positive")
    delay = 0.5 * (drv["delay_on"] + drv["delay_off"])
    if not delay > 0:
        raise MeasurementError(f"the data delay is {delay:.4g} s")
    if not 0 < drv["threshold"] < 1:
        raise MeasurementError(f"the data threshold is {drv['threshold']:.4g} of VDD")

    values = {name: dc[name] for name in DC_FIGURES}
    values.update({name: lo[name] for name in ("r_in", "c_in", "lo_gain", "lo_swing", "lo_bw", "lo_bw_idle", "i_static")})
    values.update({name: max(ac[name], 0.0) for name in ("c_out", "c_across", "c_slice")})
    values["g_across"] = max(lo["g_across"], 0.0)
    values["c_ft"] = ac["c_ft"]
    values["threshold"] = drv["threshold"]
    # a first-order lag crosses half way after tau ln 2
    values["tau"] = delay / math.log(2)
    return values


def model_card(values, name="rfdac_model"):
    fields = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f".model {name} rfdac {fields}\n"


# The model runs with Gear integration. Under the trapezoidal rule its tail-node states can ring
# from the first step, and the time step then collapses to femtoseconds for some cards (the eye
# at tt, design notes).
MODEL_DUT = """.include $ROOT/tb/fixture.spice
.option method=gear
{card}
ndut vdd 0 iref lop lon d1 d0 range outp outn rfdac_model
"""
TRANSISTOR_DUT = ".include $ROOT/tb/harness.spice\n"

CODES = ("01", "10", "11")
RANGES = ("high", "low")


def power_error(transistors, model):
    """Port power of the model less that of the transistors for codes 01, 10 and 11, in dB, from the levels' amplitudes in mV."""
    errors = {}
    for scale in RANGES:
        for code in CODES:
            key = f"a{code}_{scale}_mv"
            if key not in transistors or key not in model:
                raise MeasurementError(f"no {key} level")
            if not transistors[key] > 0 or not model[key] > 0:
                raise MeasurementError(f"{key} is not a positive amplitude")
            errors[f"{code}_{scale}"] = 20 * math.log10(model[key] / transistors[key])
    return errors


def block_parameters(folder, header, netlist):
    """Run the four block decks and return the model's parameters."""
    _, dc = run_deck("dc", folder, header, netlist, DC_FIGURES)
    lo_folder, _ = run_deck("lo", folder, header, netlist)
    waves = wave.read(lo_folder / "lo.dat")
    offset = wave.read(lo_folder / "lo_offset.dat")
    if len(offset.time) != len(waves.time):
        raise MeasurementError("the two LO runs are on different time grids")
    idle = wave.read(lo_folder / "lo_idle.dat")
    if len(idle.time) != len(waves.time):
        raise MeasurementError("the LO runs at codes 11 and 00 are on different time grids")
    lo = lo_parameters(waves.time, *(waves[name] for name in LO_VECTORS), [idle[name] for name in LO_VECTORS[:4]])
    lo["g_across"] = switched_conductance(waves.time, [waves[name] for name in OUTPUT_VECTORS], [offset[name] for name in OUTPUT_VECTORS])
    _, ac = run_deck("ac", folder, header, netlist, AC_FIGURES)
    _, drv = run_deck("drv", folder, header, netlist, DRV_FIGURES)
    return parameters(dc, lo, ac, drv)


def signoff_inputs():
    inputs = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        inputs[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not inputs[name].is_file():
            raise MeasurementError(f"{inputs[name]} is missing")
    return inputs["SIGNOFF_DIR"], inputs["SIGNOFF_HEADER"], inputs["SIGNOFF_NETLIST"]


def summary(values):
    """The parameters in the units of the datasheet, as figures."""
    return {
        "i_lsb_high_ua": values["i_lsb_high"] * 1e6,
        "i_msb_high_ua": values["i_msb_high"] * 1e6,
        "i_lsb_low_ua": values["i_lsb_low"] * 1e6,
        "i_msb_low_ua": values["i_msb_low"] * 1e6,
        "v_sw_mv": values["v_sw"] * 1e3,
        "lo_gain": values["lo_gain"],
        "lo_swing_v": values["lo_swing"],
        "lo_bw_ghz": values["lo_bw"] * 1e-9,
        "lo_bw_idle_ghz": values["lo_bw_idle"] * 1e-9,
        "c_slice_ff": values["c_slice"] * 1e15,
        "c_ft_ff": values["c_ft"] * 1e15,
        "c_out_ff": values["c_out"] * 1e15,
        "c_across_ff": values["c_across"] * 1e15,
        "g_across_us": values["g_across"] * 1e6,
        "tau_ps": values["tau"] * 1e12,
        "i_static_ma": values["i_static"] * 1e3,
    }


def compare():
    from meas.post import levels_bench

    folder, header, netlist = signoff_inputs()
    values = block_parameters(folder, header, netlist)
    card = model_card(values)
    (folder / "rfdac_model.spice").write_text(card)

    transistor_folder, _ = run_deck("levels", folder, header, netlist, dut=TRANSISTOR_DUT, tag="transistors")
    model_folder, _ = run_deck("levels", folder, header, netlist, osdi=OSDI, dut=MODEL_DUT.format(card=card), tag="model")
    transistors, _ = levels_bench(transistor_folder)
    model, _ = levels_bench(model_folder)
    errors = power_error(transistors, model)

    figures = {"err_db": max(abs(error) for error in errors.values())}
    for key, error in errors.items():
        code, scale = key.split("_")
        figures[f"p{code}_{scale}_dbm"] = transistors_dbm = power_dbm(transistors[f"a{code}_{scale}_mv"] * 1e-3)
        figures[f"p{code}_{scale}_model_dbm"] = transistors_dbm + error
        figures[f"err{code}_{scale}_db"] = error
    figures.update(summary(values))
    return figures


IDEAL_DUT = """.include $ROOT/tb/fixture.spice
* ideal DAC: unit currents of exactly 1 and 2, switched by the data and commutated by the LO's
* sign within a few picoseconds, with the core's output capacitance so that the balun resonates
* as designed. Sharper steps stop ngspice on a too small timestep. The capacitance goes to
* ground on each side, because one capacitor across the outputs alone left the outputs'
* common mode on the balun's ideal transformer and stopped ngspice with a singular matrix.
.param unit={unit:.6g}
.func on(v) {{0.5*(1 + tanh((v - vdd/2)/50m))}}
.func sign(v) {{tanh(v/20m)}}
bp outp 0 i = 0.5*unit*(on(v(d0)) + 2*on(v(d1)))*(1 + sign(v(lop, lon)))
bn outn 0 i = 0.5*unit*(on(v(d0)) + 2*on(v(d1)))*(1 - sign(v(lop, lon)))
coutp outp 0 {{2*ccore}}
coutn outn 0 {{2*ccore}}
rtermp lop 0 50
rtermn lon 0 50
rsink iref 0 1k
"""


def data_sources():
    from meas import eye

    return "".join(f"v{bit.lower()} {bit.lower()}s 0 {eye.pwl_text(bit)}\n" for bit in ("D1", "D0"))


def eye_bench():
    from meas import eye

    folder, header, netlist = signoff_inputs()
    values = block_parameters(folder, header, netlist)
    card = model_card(values)
    (folder / "rfdac_model.spice").write_text(card)
    unit = (values["i_lsb_high"] + values["i_msb_high"]) / 3
    data = {"data.spice": data_sources()}

    model_folder, _ = run_deck("eye", folder, header, netlist, osdi=OSDI, dut=MODEL_DUT.format(card=card), tag="eye_model", files=data)
    ideal_folder, _ = run_deck("eye", folder, header, netlist, dut=IDEAL_DUT.format(unit=unit), tag="eye_ideal", files=data)
    return read_figures(eye.run(model_folder / "eye.dat", ideal_folder / "eye.dat"), ("ratio",))


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


CARD_HEADER = """* Generated by make model-cards (python3 -m meas.model cards) from the model bench of
* {source} at {corner} (every block extracted). Do not edit.
* Load build/model/rfdac.osdi, then: ndac vdd vss iref lop lon d1 d0 range outp outn rfdac_model
"""


def write_cards(runs, folder, source):
    """Copy each corner's model card from a run's model bench folders into `folder`."""
    runs = Path(runs)
    corners = sorted(path.parent.name for path in runs.glob("*/rfdac_model.spice"))
    if not corners:
        raise MeasurementError(f"no model cards under {runs}")
    for corner in corners:
        card = (runs / corner / "rfdac_model.spice").read_text()
        if not card.startswith(".model rfdac_model rfdac "):
            raise MeasurementError(f"{runs / corner / 'rfdac_model.spice'} is not a model card")
        (Path(folder) / f"rfdac_{corner}.spice").write_text(CARD_HEADER.format(source=source, corner=corner) + card)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model")
    parser.add_argument("bench", choices=("compare", "eye", "cards"))
    parser.add_argument("--runs", help="cards: the model bench's folder of a run, one subfolder a corner")
    parser.add_argument("--out", default=str(ROOT / "model"), help="cards: where the cards go")
    parser.add_argument("--source", default="signoff run signoff/rfdac.toml", help="cards: the run, named in each card")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "cards":
            if not arguments.runs:
                parser.error("cards needs --runs")
            print("wrote cards for " + ", ".join(write_cards(arguments.runs, arguments.out, arguments.source)))
            return 0
        print_figures(compare() if arguments.bench == "compare" else eye_bench())
    except (MeasurementError, OSError, KeyError) as error:
        print(f"meas.model {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
