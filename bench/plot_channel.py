#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from plux import channel, channel_check, spice

IMAGE = ROOT / "doc" / "img" / "channel_loss.png"


def main():
    folder = ROOT / "build" / "channel" / "plot"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(channel.transfer_deck(spice.header(folder)), folder, "channel_plot")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in (("victim", "victim"), ("clock", "clock line"), ("fext", "FEXT, A to victim far end")):
        freq, s21 = channel_check.load_s21(folder / f"{name}.txt")
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(s21)), label=label)
    axes.axvline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.text(8.3, -39, "8 GHz", color="grey")
    axes.set_xlim(0, 32)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 50 ohm ports")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
