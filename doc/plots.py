"""Datasheet plots from the last sign-off run (make signoff, then make plots)."""

import csv

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave  # noqa: E402
from meas.envelope import envelope  # noqa: E402
from meas import eye  # noqa: E402
from meas.levels import level  # noqa: E402
from meas.post import LEVELS_CODES, LEVELS_HOLD, PAM4_LEAD_IN, PAM4_SYMBOL_TIME, PAM4_SYMBOLS, steps_schedule  # noqa: E402
from meas.transition import BAND, transition_time  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "rfdac" / "spec"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def port(path):
    waves = wave.read(path)
    return waves.time, waves["v(port)"]


def levels_plot():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, scale in zip(axes, ("high", "low")):
        for corner in CORNERS:
            t, env = envelope(*port(RUNS / "levels" / corner / f"levels_{scale}.dat"))
            axis.plot(t * 1e9, env * 1e3, linewidth=1, label=corner)
        for index, code in enumerate(LEVELS_CODES):
            axis.text((index + 0.5) * LEVELS_HOLD * 1e9, 0, code, ha="center", va="bottom")
        axis.set_title(f"{scale} range")
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("envelope at the 50 ohm port (mV)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "levels.png", dpi=100)


def pam4_plot():
    t, v = port(RUNS / "pam4" / "tt" / "pam4.dat")
    te, env = envelope(t, v)
    figure, axis = plt.subplots(figsize=(8, 3))
    axis.plot(t * 1e9, v * 1e3, color="0.8", linewidth=0.3, label="port voltage")
    axis.plot(te * 1e9, env * 1e3, linewidth=1.2, label="envelope")
    middles = [PAM4_LEAD_IN + (index + 0.5) * PAM4_SYMBOL_TIME for index in range(len(PAM4_SYMBOLS))]
    for middle, symbol in zip(middles, PAM4_SYMBOLS):
        axis.text(middle * 1e9, -60, str(symbol), ha="center", fontsize=6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.set_title("PAM-4 at 250 Mbaud, tt, high range (symbols sent below)")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / "pam4.png", dpi=100)


def worst_steps_corner():
    """The corner where the run's steps row read the largest worst transition."""
    with open(RUNS / "values.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "steps"]
    if not rows:
        raise SystemExit("no steps row in the run's values.csv")
    return max(rows, key=lambda row: float(row["value"]))["where"]


def transition_plot():
    corner = worst_steps_corner()
    holds = steps_schedule()
    worst = None
    for scale in ("high", "low"):
        t, env = envelope(*port(RUNS / "steps" / corner / f"steps_{scale}.dat"))
        settled = [level(t, env, start, end) for _, start, end in holds]
        for index in range(1, len(holds)):
            change, end = holds[index][1], holds[index][2]
            time = transition_time(t, env, change, end, settled[index - 1], settled[index])
            if worst is None or time > worst[0]:
                worst = (time, scale, index, t, env, settled)

    time, scale, index, t, env, settled = worst
    change = holds[index][1]
    old, new = settled[index - 1], settled[index]
    band = BAND * abs(new - old)
    window = (t >= change - 1e-9) & (t <= change + 3e-9)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot((t[window] - change) * 1e9, env[window] * 1e3, linewidth=1.2)
    for value in (old, new):
        axis.axhspan((value - band) * 1e3, (value + band) * 1e3, color="0.85")
    axis.set_xlabel("time after the data edge (ns)")
    axis.set_ylabel("envelope (mV)")
    axis.set_title(f"worst change, {holds[index - 1][0]} to {holds[index][0]}, {scale} range, {corner}: {time * 1e9:.2f} ns")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "transition.png", dpi=100)


def eye_plot():
    folder = RUNS / "eye" / "tt"
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, name, title in zip(axes, ("eye_model", "eye_ideal"), ("model", "ideal DAC")):
        waves = wave.read(folder / name / "eye.dat")
        t, power = eye.square_law(waves.time, waves["v(port)"])
        first = eye.first_judged()
        for index in range(len(eye.symbols())):
            start = first + index * eye.SYMBOL_TIME
            inside = (t >= start) & (t <= start + eye.SYMBOL_TIME)
            axis.plot((t[inside] - start) * 1e9, power[inside] * 1e3, color="C0", linewidth=0.3, alpha=0.3)
        axis.set_title(f"{title}, PRBS-9, 250 Mbaud, tt")
        axis.set_xlabel("time in the symbol (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("square-law detector (mV$^2$)")
    figure.tight_layout()
    figure.savefig(OUT / "eye.png", dpi=100)


if __name__ == "__main__":
    levels_plot()
    pam4_plot()
    transition_plot()
    eye_plot()
