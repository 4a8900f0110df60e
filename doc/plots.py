"""Datasheet plots from the last sign-off run (make signoff, then make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import wave  # noqa: E402
from meas.envelope import envelope  # noqa: E402
from meas.post import LEVELS_CODES, LEVELS_HOLD, PAM4_LEAD_IN, PAM4_SYMBOL_TIME, PAM4_SYMBOLS  # noqa: E402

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


if __name__ == "__main__":
    levels_plot()
    pam4_plot()
