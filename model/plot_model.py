#!/usr/bin/env python3

import argparse
import csv
import pathlib
import random
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODEL = "build/model/plux_model"
STATES = ["RESET", "CAL", "SCAN", "ALIGN", "ADAPT", "RESCAN", "MISSION"]


def run(arguments):
    result = subprocess.run([MODEL] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{MODEL} {' '.join(arguments)} failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = value
    return figures


def read_codes(path):
    codes = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for item in line.split()[1:]:
                name, value = item.split("=")
                codes[name] = int(value)
    return codes


def write_codes(path, codes):
    names = list(codes)
    text = "* written by model/plot_model.py for one point of the scan\n"
    text += ".param " + " ".join(f"{name}={codes[name]}" for name in names) + "\n"
    pathlib.Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default="tests/cases/model_tt.params")
    parser.add_argument("--seed", default="1")
    parser.add_argument("--work", default="build/model/plots")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    work, out = pathlib.Path(args.work), pathlib.Path(args.out)
    work.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    label = pathlib.Path(args.params).name
    if "synthetic" in label:
        label += " (synthetic)"

    # TRAINING
    codes_path, trace_path = work / "codes.param", work / "trace.csv"
    figures = run(["train", "--params", args.params, "--codes-out", str(codes_path), "--seed", args.seed,
                   "--trace", str(trace_path)])
    rows = list(csv.DictReader(trace_path.open()))
    if not rows:
        sys.exit("the training trace is empty")

    words = [int(row["word"]) for row in rows]
    figure, (taps_axis, state_axis) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 1]})
    for tap in range(6):
        taps_axis.step(words, [int(row[f"tap{tap}"]) for row in rows], where="post", label=f"tap{tap}")
    taps_axis.set_ylabel("tap code")
    taps_axis.legend(ncol=6, fontsize=7, loc="upper left")
    taps_axis.grid(alpha=0.3)
    state_axis.step(words, [STATES.index(row["state"]) for row in rows], where="post", color="k")
    clock_axis = state_axis.twinx()
    clock_axis.step(words, [int(row["clock_delay"]) for row in rows], where="post", color="tab:red", lw=0.8)
    clock_axis.set_ylabel("clock code", color="tab:red")
    state_axis.set_yticks(range(len(STATES)))
    state_axis.set_yticklabels(STATES, fontsize=6)
    state_axis.set_xlabel("500 MHz words")
    taps_axis.set_title(f"Training trace, plux_model train on {label}, seed {args.seed}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_training_trace.png", dpi=110)

    # OPENING AGAINST CLOCK CODE
    random.seed(1)
    length = 400
    bits = {line: "".join(random.choice("01") for _ in range(length)) for line in "vab"}
    bits_path = work / "scan.bits"
    bits_path.write_text("".join(f"{line} {bits[line]}\n" for line in "vab") + "compare 100 256\n")
    trained = read_codes(codes_path)
    flat = dict(trained)
    for tap in range(6):
        flat[f"tap{tap}"] = 0

    codes_axis = list(range(64))
    curves = {}
    for name, codes in (("trained taps", trained), ("taps at zero", flat)):
        openings = []
        for code in codes_axis:
            point = dict(codes)
            point["clock_delay"] = code
            write_codes(work / "point.param", point)
            result = run(["eye", "--params", args.params, "--codes", str(work / "point.param"),
                          "--bits", str(bits_path)])
            openings.append(float(result["vertical_opening_mv"]))
        curves[name] = openings

    figure, axis = plt.subplots(figsize=(7, 3.4))
    for name, openings in curves.items():
        axis.plot(codes_axis, openings, marker=".", label=name)
    axis.axhline(25, color="grey", ls="--", lw=0.8, label="25 mV")
    axis.axvline(trained["clock_delay"], color="k", lw=0.8, label="trained clock code")
    axis.set_ylim(bottom=max(-100, min(min(c) for c in curves.values())))
    axis.set_xlabel("clock_delay code")
    axis.set_ylabel("opening at 1e-12 (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Estimated opening against clock code, plux_model eye on {label}\n"
                   f"codes trained with seed {args.seed}, noise 1 mV rms, jitter 0.02 UI rms", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_opening_scan.png", dpi=110)

    print(f"vertical_opening_mv = {figures['vertical_opening_mv']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
