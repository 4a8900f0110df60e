"""Post-processors of the levels, steps, rangestep, drift, levelsplit, pam4, pd, shutdown, wake, wake_short and wake_short_lo benches: python3 -m meas.post BENCH [--pwl D1|D0]."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import MeasurementError, wave
from meas.decide import code11_level, decide, mid_samples
from meas.envelope import envelope
from meas.levels import level, level_drift, level_error_pct, positive, power_dbm, range_db, suppression_db
from meas.power import NGSPICE_SOURCE, average_current, average_power, window_mean
from meas.transition import transition_time, worst
from meas.wake import floor_db, last_rise, mean_level, overshoot_pct, quiet_time, release_time, running_mean, settle_time

PORT = "v(port)"
RANGES = ("high", "low")
EDGE = 100e-12

# levels bench
LEVELS_CODES = ("11", "10", "01", "00")
LEVELS_HOLD = 5e-9

# steps bench: every ordered change of two codes exactly once, after a settle hold at 00
STEPS_SETTLE = 5e-9
STEPS_HOLD = 5e-9
STEPS_SEQUENCE = ("00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00")

# rangestep bench: code 11 throughout, RANGE low, high, then low again
RANGE_HOLDS = (("low", 0.0, 10e-9), ("high", 10e-9, 40e-9), ("low", 40e-9, 70e-9))

# drift bench: code 11 from the LO's start, then code 01, drift read from 4 ns after the LO starts and 4 ns to 200 ns after the change
DRIFT_CHANGE = 20e-9
DRIFT_FROM = 4e-9
DRIFT_TO = 200e-9

# levelsplit bench: the levels bench's high-range run on eight copies, and the switch-gate swing
SPLIT_COPIES = ("full", "fixedlo", "held", "fixedlo_held", "fixedlo_res", "res", "outcm_held", "gatecm_held")
SPLIT_GATES = ("gates", "fixed_gates")

# pam4 bench
PAM4_LEAD_IN = 8e-9
PAM4_SYMBOL_TIME = 4e-9
PAM4_DE_BRUIJN = (0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0)
PAM4_PRBS_SYMBOLS = 31

# pd bench: idle currents over whole data periods and 98 LO periods
PD_FROM = 10e-9
PD_TO = 50e-9

# shutdown bench: EN falls at 10 ns, and the port is read from 100 ns later to the end
SHUTDOWN_FALL = 10.05e-9
SHUTDOWN_AFTER = 100e-9
SHUTDOWN_FLOOR_DB = 60.0

# wake benches: the level settled at the end of the run is its last 40 ns
WAKE_SETTLED = 40e-9
WAKE_TOLERANCE = 0.01

# wake benches: EN's rise and the drivers' release are read from the waveforms, at half the
# supply, and the LO-resolved runs (wake, wake_short_lo) must start their LO this long before the release
WAKE_SHORT_RUNS = ("short", "held")
WAKE_LO_LEAD = 20e-9

# The core's current is read in 4 ns means, a symbol at 250 Mbaud. The release discharges the
# tails through the LO pairs within 0.1 ns, a spike of 15% at ss_cold that the port envelope does
# not show (wake bench) and whose charge depends on the time step, while the bias's overshoot
# lasts tens of ns.
WAKE_SHORT_WINDOW = 4e-9


def prbs9(count):
    """Bits of x^9 + x^5 + 1 from an all-ones seed, each new bit the output."""
    state = 0x1FF
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return bits


def pairs_to_symbols(bits):
    return tuple(2 * msb + lsb for msb, lsb in zip(bits[0::2], bits[1::2]))


PAM4_SYMBOLS = PAM4_DE_BRUIJN + pairs_to_symbols(prbs9(2 * PAM4_PRBS_SYMBOLS))


# schedules as (code, start, end) holds
def levels_schedule():
    return [(code, index * LEVELS_HOLD, (index + 1) * LEVELS_HOLD) for index, code in enumerate(LEVELS_CODES)]


def steps_schedule():
    holds = [("00", 0.0, STEPS_SETTLE)]
    for index, code in enumerate(STEPS_SEQUENCE):
        start = STEPS_SETTLE + index * STEPS_HOLD
        holds.append((code, start, start + STEPS_HOLD))
    return merge(holds)


def pam4_schedule():
    holds = [("00", 0.0, PAM4_LEAD_IN)]
    for index, symbol in enumerate(PAM4_SYMBOLS):
        start = PAM4_LEAD_IN + index * PAM4_SYMBOL_TIME
        holds.append((f"{symbol:02b}", start, start + PAM4_SYMBOL_TIME))
    return holds


SCHEDULES = {"levels": levels_schedule, "steps": steps_schedule, "pam4": pam4_schedule}


def merge(holds):
    merged = [holds[0]]
    for code, start, end in holds[1:]:
        if code == merged[-1][0]:
            merged[-1] = (code, merged[-1][1], end)
        else:
            merged.append((code, start, end))
    return merged


def pwl(holds, bit):
    """PWL source text for data bit D1 or D0, with edges starting at each change."""
    position = {"D1": 0, "D0": 1}[bit]
    value = {"0": "0", "1": "{vdd}"}
    points = [(0.0, holds[0][0][position])]
    for (old, _, _), (new, start, _) in zip(holds, holds[1:]):
        if old[position] != new[position]:
            points += [(start, old[position]), (start + EDGE, new[position])]
    return "pwl(" + " ".join(f"{time * 1e9:.10g}n {value[state]}" for time, state in points) + ")"


def port_envelope(path):
    waves = wave.read(path)
    return envelope(waves.time, waves[PORT])


# benches
def levels_bench(folder):
    amplitude = {}
    for scale in RANGES:
        t, env = port_envelope(folder / f"levels_{scale}.dat")
        for code, start, end in levels_schedule():
            amplitude[scale, code] = level(t, env, start, end)

    figures = {
        "p11_high_dbm": power_dbm(amplitude["high", "11"]),
        "p11_low_dbm": power_dbm(amplitude["low", "11"]),
        "range_db": range_db(amplitude["high", "11"], amplitude["low", "11"]),
    }
    for scale in RANGES:
        figures[f"c00_{scale}_db"] = suppression_db(amplitude[scale, "11"], amplitude[scale, "00"])
    for scale in RANGES:
        for code in ("00", "01", "10"):
            figures[f"err{code}_{scale}_pct"] = level_error_pct(amplitude[scale, code], amplitude[scale, "11"], code)
    for scale in RANGES:
        for code in ("00", "01", "10", "11"):
            figures[f"a{code}_{scale}_mv"] = amplitude[scale, code] * 1e3
    return figures, []


def steps_bench(folder):
    holds = steps_schedule()
    times = {}
    for scale in RANGES:
        t, env = port_envelope(folder / f"steps_{scale}.dat")
        settled = [level(t, env, start, end) for _, start, end in holds]
        for index in range(1, len(holds)):
            old, new = holds[index - 1][0], holds[index][0]
            change, end = holds[index][1], holds[index][2]
            label = f"{scale} range, {old} to {new} at {change * 1e9:g} ns"
            try:
                times[label] = transition_time(t, env, change, end, settled[index - 1], settled[index])
            except MeasurementError as error:
                raise MeasurementError(f"{label}: {error}") from None

    unsettled = [label for label, time in times.items() if math.isinf(time)]
    if unsettled:
        raise MeasurementError("never settles within its hold: " + "; ".join(unsettled))
    label, time = worst(times)
    figures = {"worst_ns": time * 1e9}
    for scale in RANGES:
        figures[f"worst_{scale}_ns"] = worst({key: value for key, value in times.items() if key.startswith(scale)})[1] * 1e9
    return figures, [f"worst change: {label}, {time * 1e9:.3f} ns"]


def rangestep_bench(folder):
    t, env = port_envelope(folder / "rangestep.dat")
    settled = [level(t, env, start, end) for _, start, end in RANGE_HOLDS]
    figures = {}
    for index in range(1, len(RANGE_HOLDS)):
        old, new = RANGE_HOLDS[index - 1][0], RANGE_HOLDS[index][0]
        change, end = RANGE_HOLDS[index][1], RANGE_HOLDS[index][2]
        time = transition_time(t, env, change, end, settled[index - 1], settled[index])
        if math.isinf(time):
            raise MeasurementError(f"range {old} to {new} at {change * 1e9:g} ns never settles within its hold")
        figures[f"range_{'up' if new == 'high' else 'down'}_ns"] = time * 1e9
    return figures, []


def levelsplit_bench(folder):
    waves = wave.read(folder / "levelsplit.dat")
    figures = {}
    for name in SPLIT_COPIES + SPLIT_GATES:
        t, env = envelope(waves.time, waves[name])
        amplitude = {code: level(t, env, start, end) for code, start, end in levels_schedule()}
        if name in SPLIT_GATES:
            for code in ("01", "10"):
                figures[f"{name}_{code}_over_11_pct"] = (amplitude[code] / positive(amplitude["11"], f"{name} at code 11") - 1) * 100
        else:
            for code in ("01", "10"):
                figures[f"{name}_err{code}_pct"] = level_error_pct(amplitude[code], amplitude["11"], code)
    return figures, []


def drift_bench(folder):
    t, env = port_envelope(folder / "drift.dat")
    a11 = level(t, env, 0.0, DRIFT_CHANGE)
    step = positive(a11, "code 11 level") / 3
    spread, signed = level_drift(t, env, DRIFT_CHANGE + DRIFT_FROM, DRIFT_CHANGE + DRIFT_TO, step)
    start_spread, _ = level_drift(t, env, DRIFT_FROM, DRIFT_CHANGE, step)
    return {"drift_pct": spread, "drift_signed_pct": signed, "lo_start_drift_pct": start_spread, "a11_mv": a11 * 1e3}, []


def pam4_bench(folder):
    waves = wave.read(folder / "pam4.dat")
    t, env = envelope(waves.time, waves[PORT])
    sent = PAM4_SYMBOLS
    decided, errors = decide(t, env, sent, PAM4_LEAD_IN, PAM4_SYMBOL_TIME)
    a11 = code11_level(mid_samples(t, env, PAM4_LEAD_IN, PAM4_SYMBOL_TIME, len(sent)), sent)

    start = PAM4_LEAD_IN
    end = PAM4_LEAD_IN + len(sent) * PAM4_SYMBOL_TIME
    supply = average_power(waves.time, waves["v(vdd)"], waves["i(vsupply)"], start, end, NGSPICE_SOURCE)

    comments = [f"symbol {index} sent {want} decided {got}" for index, (want, got) in enumerate(zip(sent, decided)) if want != got]
    return {"symbol_errors": errors, "supply_mw": supply * 1e3, "a11_mv": a11 * 1e3}, comments


def pd_bench(folder):
    figures = {}
    for scale in RANGES:
        waves = wave.read(folder / f"pd_{scale}.dat")
        figures[f"supply_{scale}_ua"] = average_current(waves.time, waves["i(vsupply)"], PD_FROM, PD_TO, NGSPICE_SOURCE) * 1e6
        figures[f"iref_{scale}_ua"] = average_current(waves.time, waves["i(vpin)"], PD_FROM, PD_TO, +1) * 1e6
        figures[f"pin_{scale}_v"] = window_mean(waves.time, waves["v(iref)"], PD_FROM, PD_TO)
    comments = []
    for quantity in ("supply", "iref"):
        scale, value = worst({scale: figures[f"{quantity}_{scale}_ua"] for scale in RANGES})
        figures[f"{quantity}_ua"] = value
        comments.append(f"largest {quantity} current: {scale} range")
    return figures, comments


def shutdown_bench(folder):
    t, env = port_envelope(folder / "shutdown.dat")
    a11 = level(t, env, 0.0, SHUTDOWN_FALL)
    figures = {"shutdown_db": floor_db(t, env, SHUTDOWN_FALL + SHUTDOWN_AFTER, a11), "a11_mv": a11 * 1e3}
    quiet = quiet_time(t, env, SHUTDOWN_FALL, a11 * 10 ** (-SHUTDOWN_FLOOR_DB / 20))
    comments = []
    if math.isinf(quiet):
        comments.append(f"the envelope is not {SHUTDOWN_FLOOR_DB:g} dB below code 11 at the end of the run")
    else:
        figures["quiet_ns"] = quiet * 1e9
    return figures, comments


def wake_figures(t, signal, rise):
    """Settling time and overshoot after EN's rise against the level of the run's last 40 ns, and that level."""
    settled = mean_level(t, signal, t[-1] - WAKE_SETTLED, t[-1])
    settle = settle_time(t, signal, rise, settled, WAKE_TOLERANCE)
    if math.isinf(settle):
        raise MeasurementError(f"code 11 is not within {WAKE_TOLERANCE:.0%} of its settled level at the end of the run")
    return settle, overshoot_pct(t, signal, rise, settled), settled


def enable_times(waves):
    """EN's last rise and the drivers' release after it, both at half the supply."""
    half = 0.5 * positive(float(np.mean(waves["v(vdd)"])), "supply")
    rise = last_rise(waves.time, waves["v(ens)"], half, "EN source")
    release = release_time(waves.time, waves["v(xdut.endly)"], half, rise, "drivers' enable")
    if math.isinf(release):
        raise MeasurementError("the drivers' enable does not reach half the supply after EN rises")
    return rise, release


def wake_short_bench(folder):
    figures = {}
    for run in WAKE_SHORT_RUNS:
        waves = wave.read(folder / f"wake_{run}.dat")
        rise, release = enable_times(waves)
        try:
            t, current = running_mean(waves.time, waves["i(vtap)"], WAKE_SHORT_WINDOW)
            settle, overshoot, settled = wake_figures(t, current, rise)
        except MeasurementError as error:
            raise MeasurementError(f"{run} power-down: {error}") from None
        prefix = "" if run == "short" else f"{run}_"
        figures[f"{prefix}release_ns"] = release * 1e9
        figures[f"{prefix}settle_ns"] = settle * 1e9
        figures[f"{prefix}overshoot_pct"] = overshoot
        figures[f"{prefix}core_ma"] = settled * 1e3
    return figures, []


def lo_wake(path):
    """Port envelope after EN's last rise, with the LO started shortly before the drivers' release."""
    waves = wave.read(path)
    rise, release = enable_times(waves)
    lo = np.abs(waves["v(lops)"])
    start = waves.time[0]
    lo_start = start + release_time(waves.time, lo, 0.01 * positive(float(lo.max()), "LO peak"), start, "LO source")
    lead = rise + release - lo_start
    if lead < WAKE_LO_LEAD:
        raise MeasurementError(
            f"the drivers release {release * 1e9:.4g} ns after EN rises and {lead * 1e9:.4g} ns after the LO starts, "
            f"where the port needs {WAKE_LO_LEAD * 1e9:g} ns of LO to show the wake-up"
        )
    t, env = envelope(waves.time, waves[PORT])
    settle, overshoot, settled = wake_figures(t, env, rise)
    figures = {
        "release_ns": release * 1e9,
        "lo_lead_ns": lead * 1e9,
        "settle_ns": settle * 1e9,
        "overshoot_pct": overshoot,
        "a11_mv": settled * 1e3,
    }
    return figures


def wake_bench(folder):
    return lo_wake(folder / "wake.dat"), []


def wake_short_lo_bench(folder):
    return lo_wake(folder / "wake_short_lo.dat"), []


BENCHES = {
    "levels": levels_bench,
    "steps": steps_bench,
    "rangestep": rangestep_bench,
    "drift": drift_bench,
    "levelsplit": levelsplit_bench,
    "pam4": pam4_bench,
    "pd": pd_bench,
    "shutdown": shutdown_bench,
    "wake": wake_bench,
    "wake_short": wake_short_bench,
    "wake_short_lo": wake_short_lo_bench,
}


def run(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    figures, comments = BENCHES[bench](Path(folder))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--pwl", choices=("D1", "D0"), help="print the data source's PWL for the bench and stop")
    arguments = parser.parse_args(argv)

    if arguments.pwl:
        if arguments.bench not in SCHEDULES:
            parser.error(f"the {arguments.bench} bench holds its data")
        print(pwl(SCHEDULES[arguments.bench](), arguments.pwl))
        return 0
    try:
        print(run(arguments.bench))
    except (MeasurementError, OSError) as error:
        print(f"meas.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
