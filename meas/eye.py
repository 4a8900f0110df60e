"""PAM-4 eye after an ideal square-law detector: python3 -m meas.eye MODEL.dat IDEAL.dat [--pwl D1|D0] [--stop]."""

import argparse
import math
import sys
from collections import namedtuple

import numpy as np

from meas import MeasurementError, wave
from meas.envelope import F0, carrier_grid, period_average
from meas.levels import SETTLE_WINDOW
from meas.post import PORT, merge, pairs_to_symbols, prbs9, pwl

SYMBOL_TIME = 4e-9
LEAD_IN = 4e-9
FULL_SCALE_HOLD = 16e-9
HISTORY = 8
LOAD = 50.0
PRBS_BITS = 1022
LEVELS = 4

Eye = namedtuple("Eye", "heights offset worst")


# pattern and sources
def symbols():
    """The judged symbols, one period of PRBS-9 taken two bits a symbol."""
    return pairs_to_symbols(prbs9(PRBS_BITS))


def sequence():
    judged = symbols()
    return judged[-HISTORY:] + judged


def symbols_start():
    """Code 11 is held from the lead-in to here, and gives each DAC's full scale."""
    return LEAD_IN + FULL_SCALE_HOLD


def first_judged():
    return symbols_start() + HISTORY * SYMBOL_TIME


def schedule():
    start = symbols_start()
    holds = [("00", 0.0, LEAD_IN), ("11", LEAD_IN, start)]
    for index, symbol in enumerate(sequence()):
        holds.append((f"{symbol:02b}", start + index * SYMBOL_TIME, start + (index + 1) * SYMBOL_TIME))
    return merge(holds)


def pwl_text(bit):
    return pwl(schedule(), bit)


def stop_time():
    return schedule()[-1][2]


# detector and eye
def square_law(t, v, f0=F0):
    """Return (t, y) with y the mean of v squared over the carrier period ending at each sample."""
    t, v, step, period = carrier_grid(t, v, f0)

    ends, power = period_average(v**2, step, period)
    return t[ends], power


def eye_heights(t, y, sent, first, symbol_time=SYMBOL_TIME, phases=64):
    """The three eyes at the sampling offset, out of `phases` across the symbol, that opens the smallest one most."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    sent = np.asarray(sent)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasurementError("time and value vectors differ in length")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase through the waveform")
    if not symbol_time > 0 or phases < 1:
        raise MeasurementError(f"symbol time {symbol_time:.4g} s with {phases} phases gives no sampling instant")
    if not np.all(np.isin(sent, range(LEVELS))):
        raise MeasurementError("sent symbols must be 0 to 3")
    missing = [str(level) for level in range(LEVELS) if not np.any(sent == level)]
    if missing:
        raise MeasurementError(f"no symbol {' or '.join(missing)} was sent, so the eyes it bounds cannot be measured")

    offsets = (np.arange(phases) + 0.5) / phases * symbol_time
    instants = first + np.arange(len(sent)) * symbol_time + offsets[:, np.newaxis]
    if instants[0, 0] < t[0] or instants[-1, -1] > t[-1]:
        raise MeasurementError(
            f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not cover the samples from {instants[0, 0]:.4g} to {instants[-1, -1]:.4g} s"
        )
    samples = np.interp(instants, t, y)

    # one row per offset, one column per eye
    heights = np.stack(
        [samples[:, sent == level + 1].min(axis=1) - samples[:, sent == level].max(axis=1) for level in range(LEVELS - 1)],
        axis=1,
    )
    best = int(np.argmax(heights.min(axis=1)))
    return Eye(tuple(float(height) for height in heights[best]), float(offsets[best]), float(heights[best].min()))


def full_scale(t, y, end):
    """Detector output settled at code 11, averaged over the last 1.6 ns of its hold up to `end`."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t >= end - SETTLE_WINDOW) & (t <= end)
    if end - SETTLE_WINDOW < t[0] or end > t[-1] or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the waveform from {t[0]:.4g} to {t[-1]:.4g} s does not cover the full-scale hold ending at {end:.4g} s")
    level = float(np.mean(y[inside]))
    if not level > 0:
        raise MeasurementError(f"full scale is {level:.4g} V^2, not a positive power")
    return level


def eye_ratio(model, ideal, scale=1.0):
    """Worst of the model's eyes, each over the ideal DAC's same eye scaled by `scale`.

    The ideal DAC's detector output is scaled to the model's full scale, so the ratio shows how
    far the eyes close and not how much power the two deliver.
    """
    if not scale > 0:
        raise MeasurementError(f"scale is {scale:.4g}, not positive")
    ratios = []
    for index, (height, reference) in enumerate(zip(model.heights, ideal.heights)):
        if not reference > 0:
            raise MeasurementError(f"the ideal DAC's eye {index} is {reference:.4g}, not open")
        ratios.append(height / (reference * scale))
    return min(ratios)


# command line
def port_eye(waves):
    port = waves[PORT]
    try:
        t, power = square_law(waves.time, port)
        return eye_heights(t, power, symbols(), first_judged()), full_scale(t, power, symbols_start())
    except MeasurementError as error:
        raise MeasurementError(f"{waves.path}: {error}") from None


def dbm(power):
    return 10 * math.log10(power / LOAD / 1e-3)


def run(model_path, ideal_path):
    # read both files first to report a missing one ahead of any measurement error
    model_waves, ideal_waves = wave.read(model_path), wave.read(ideal_path)
    (model, model_full), (ideal, ideal_full) = port_eye(model_waves), port_eye(ideal_waves)
    figures = {"ratio": eye_ratio(model, ideal, model_full / ideal_full)}
    for name, eye in (("model", model), ("ideal", ideal)):
        for index, height in enumerate(eye.heights):
            figures[f"eye{index}_{name}"] = height
    figures["offset_ns"] = model.offset * 1e9
    figures["full_scale_model_dbm"] = dbm(model_full)
    figures["full_scale_ideal_dbm"] = dbm(ideal_full)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.eye")
    parser.add_argument("model", nargs="?", help="wrdata file of v(port) on the RF-DAC model")
    parser.add_argument("ideal", nargs="?", help="wrdata file of v(port) on the ideal DAC")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--pwl", choices=("D1", "D0"), help="print the data source's PWL and stop")
    source.add_argument("--stop", action="store_true", help="print the transient's stop time in seconds and stop")
    arguments = parser.parse_args(argv)

    if arguments.pwl or arguments.stop:
        if arguments.model:
            parser.error("--pwl and --stop take no waveform files")
        print(pwl_text(arguments.pwl) if arguments.pwl else f"{stop_time():.10g}")
        return 0
    if not arguments.ideal:
        parser.error("two waveform files are needed, the model's and the ideal DAC's")
    try:
        print(run(arguments.model, arguments.ideal))
    except (MeasurementError, OSError) as error:
        print(f"meas.eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
