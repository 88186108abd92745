#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import clock_path, spice  # noqa: E402


def report(name, value):
    print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parts", nargs="*", default=["clock", "words", "margin", "delay"])
    parser.add_argument("--code", type=int, default=32)
    parser.add_argument("--words", type=int, default=36)
    args = parser.parse_args()
    folder = spice.run_folder() / "rx_clock" if "SIGNOFF_DIR" in os.environ else spice.ROOT / "build" / "rx_clock" / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_params()["vdd"]
    print(f"corner {spice.corner_params()['corner']}, clock code {args.code}")

    # CLOCK PATH
    figures, phases = clock_path.run_clock(folder, args.code)
    if "clock" in args.parts:
        for key, value in figures.items():
            report(key, value)

    # WORDS
    if "words" in args.parts or "margin" in args.parts:
        latch = clock_path.latch_run(folder, args.code, phases)
        report("slicer_to_latch_ps", latch * 1e12)
        found, m = clock_path.word_run(folder, args.code, phases, args.words, latch)
        if "words" in args.parts:
            for key, value in clock_path.word_figures(phases, args.words, found, m, vdd):
                report(key, value)

    # SETUP AND HOLD
    if "margin" in args.parts:
        for key, value in clock_path.margin_figures(folder, args.code, phases, latch, found):
            report(key, value)

    # DELAY LINE
    if "delay" in args.parts:
        delays = clock_path.run_delay(folder)
        for key, value in clock_path.delay_figures(delays).items():
            report(key, value)
        clock_path.write_delays(folder, delays)


if __name__ == "__main__":
    main()
