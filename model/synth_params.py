#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np

UI = 62.5
FINE = 0.25
ORIGIN = 0.0
TAP_NAMES = ["a0", "a1", "a2", "b0", "b1", "b2"]

# CORNER SHAPES
# Rough stand-ins for the blocks at each corner, until the characterisation writes the real files.
CORNERS = {
    "tt": dict(front_ps=14.0, stage_ps=29.0, swing_mv=210.0, delay_base_ps=330.0, delay_step_ps=1.33),
    "ss_hot": dict(front_ps=18.0, stage_ps=38.0, swing_mv=170.0, delay_base_ps=350.0, delay_step_ps=1.75),
    "ss_cold": dict(front_ps=17.0, stage_ps=36.0, swing_mv=165.0, delay_base_ps=345.0, delay_step_ps=1.65),
    "ff_cold": dict(front_ps=11.0, stage_ps=22.0, swing_mv=240.0, delay_base_ps=315.0, delay_step_ps=1.05),
}


def two_pole_step(time, tau):
    t = np.maximum(time, 0.0) / tau
    return 1.0 - np.exp(-t) * (1.0 + t)


def one_pole(signal, tau):
    alpha = FINE / (tau + FINE)
    out = np.zeros_like(signal)
    for i in range(1, len(signal)):
        out[i] = out[i - 1] + alpha * (signal[i] - out[i - 1])
    return out


def delay(signal, time_ps):
    shift = int(round(time_ps / FINE))
    return np.concatenate([np.zeros(shift), signal[: len(signal) - shift]])


def stage(signal, stage_ps):
    """Half-UI delay stage: two equal poles whose group delay is the stage delay."""
    return one_pole(one_pole(signal, stage_ps / 2.0), stage_ps / 2.0)


def build(corner, coupling, flight_ps, offsets, phase_shift_ps, noise, jitter, skew_ps, grid=2.0, points=500,
          front_ps=None):
    shape = dict(CORNERS[corner])
    if front_ps:
        shape["front_ps"] = front_ps
    time = ORIGIN + FINE * np.arange(int(round(grid * (points - 1) / FINE)) + 1)

    # received bit at the tap inputs (line and front end)
    step = two_pole_step(time - flight_ps, shape["front_ps"])
    bit = step - two_pole_step(time - flight_ps - UI, shape["front_ps"])
    gain = shape["swing_mv"] / 1e3

    # far-end crosstalk is close to the negative derivative of the aggressor, as on a coupled microstrip
    fext_in = -coupling * 0.12 * shape["front_ps"] * 2.0 * np.gradient(bit, FINE)

    responses = {}
    responses["victim"] = gain * stage(bit, shape["stage_ps"])
    taps = [bit, stage(bit, shape["stage_ps"]), stage(stage(bit, shape["stage_ps"]), shape["stage_ps"])]
    victim_fext = [fext_in, stage(fext_in, shape["stage_ps"]), stage(stage(fext_in, shape["stage_ps"]), shape["stage_ps"])]
    for line in "ab":
        responses[f"fext_{line}"] = gain * stage(fext_in, shape["stage_ps"])
    for line in "ab":
        for i in range(3):
            responses[f"tap_{line}{i}"] = gain * taps[i]
    for line in "ab":
        for i in range(3):
            responses[f"victim_tap_{line}{i}"] = gain * victim_fext[i]

    every = int(round(grid / FINE))
    responses = {name: values[::every] for name, values in responses.items()}

    weights = [[0.0145 * code * (1.0 - 0.002 * abs(code)) for code in range(-31, 32)] for _ in range(6)]
    base = shape["delay_base_ps"] + phase_shift_ps
    sample = [base + shape["delay_step_ps"] * code * (1.0 + 0.001 * code) for code in range(64)]
    return dict(
        corner=corner, grid=grid, points=points, responses=responses, zero_level=-shape["swing_mv"] / 2.0 + 1.5,
        tap_zero=[0.4, -0.3, 0.2, 0.5, -0.2, 0.1], weights=weights, sample=sample, skew=skew_ps,
        trim_step=1.25, level_step=2.5, level_step_negative=2.5, offsets=offsets, noise=noise, jitter=jitter,
    )


def number(value):
    return f"{value:.6g}"


def write(path, model, header, edit=None):
    lines = [f"# {header}"]
    lines.append("plux-model 1")
    lines.append(f"corner {model['corner']}")
    lines.append(f"ui_ps {number(UI)}")
    lines.append(f"grid_ps {number(model['grid'])}")
    lines.append(f"origin_ps {number(ORIGIN)}")
    lines.append(f"points {model['points']}")
    for name, values in model["responses"].items():
        lines.append(f"response {name} " + " ".join(f"{v:.5e}" for v in values))
    lines.append(f"zero_level_mv {number(model['zero_level'])}")
    lines.append("tap_zero_mv " + " ".join(number(v) for v in model["tap_zero"]))
    for tap, weights in enumerate(model["weights"]):
        lines.append(f"tap_weight {tap} " + " ".join(number(w) for w in weights))
    lines.append("sample_ps " + " ".join(number(v) for v in model["sample"]))
    lines.append(f"odd_skew_ps {number(model['skew'])}")
    lines.append(f"trim_step_mv {number(model['trim_step'])}")
    lines.append(f"level_step_mv {number(model['level_step'])}")
    lines.append(f"level_step_negative_mv {number(model['level_step_negative'])}")
    lines.append("slicer_offset_mv " + " ".join(number(v) for v in model["offsets"]))
    lines.append(f"noise_mv_rms {number(model['noise'])}")
    lines.append(f"jitter_ui_rms {number(model['jitter'])}")
    if edit:
        lines = edit(lines)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# BROKEN FILES
def broken_cases(model, folder, generator):
    def drop(key):
        return lambda lines: [line for line in lines if not line.startswith(key + " ") or line.startswith("#")]

    def duplicate(key):
        def edit(lines):
            extra = [line for line in lines if line.startswith(key + " ")][0]
            return lines + [extra]
        return edit

    def replace(key, old, new):
        def edit(lines):
            return [line.replace(old, new, 1) if line.startswith(key + " ") else line for line in lines]
        return edit

    def shorten(key):
        def edit(lines):
            return [line.rsplit(" ", 1)[0] if line.startswith(key + " ") else line for line in lines]
        return edit

    cases = {
        "missing_noise": ("noise_mv_rms is missing", drop("noise_mv_rms")),
        "missing_tap_weight": ("tap_weight 4 is missing", drop("tap_weight 4")),
        "missing_response": ("response victim_tap_b1 is missing", drop("response victim_tap_b1")),
        "duplicate_corner": ("corner appears twice", duplicate("corner")),
        "duplicate_response": ("response fext_a appears twice", duplicate("response fext_a")),
        "nan_level": ("zero_level_mv is nan", replace("zero_level_mv", "zero_level_mv ", "zero_level_mv nan #")),
        "inf_sample": ("sample_ps holds inf", replace("sample_ps", "sample_ps ", "sample_ps inf ")),
        "short_response": ("response tap_a1 is one point short", shorten("response tap_a1")),
        "short_weights": ("tap_weight 2 has 62 values", shorten("tap_weight 2")),
        "garbled_number": ("a value of odd_skew_ps is garbled", replace("odd_skew_ps", "odd_skew_ps ", "odd_skew_ps 1.2.3 #")),
        "unknown_record": ("an unknown record", lambda lines: lines + ["slicer_gain 3"]),
        "version_not_first": ("plux-model is not the first record",
                              lambda lines: [lines[0], lines[2], lines[1]] + lines[3:]),
        "empty": ("no records", lambda lines: lines[:1]),
    }
    for name, (what, edit) in cases.items():
        write(f"{folder}/model_bad_{name}.params", model, f"generated by {generator} ({what}), must be refused", edit)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="tests/cases")
    args = parser.parse_args()
    generator = "model/synth_params.py"
    nominal_offsets = [3.0, -5.0, 7.0, -2.0]

    for corner in CORNERS:
        model = build(corner, 1.0, 60.0, nominal_offsets, 0.0, 1.0, 0.02, 1.5)
        write(f"{args.folder}/model_synthetic_{corner}.params", model,
              f"synthetic, not characterised: generated by {generator} as a stand-in for {corner}")

    variants = {
        "offset_beyond_trim": (dict(offsets=[3.0, 55.0, 7.0, -2.0]), "data odd slicer offset 55 mV, beyond the trim range"),
        "strong_coupling": (dict(coupling=12.0), "coupling twelve times nominal, beyond the reach of the taps"),
        "phase_low": (dict(phase_shift_ps=56.0), "eye centre near the low end of the clock delay"),
        "phase_high": (dict(phase_shift_ps=-24.0), "eye centre near the high end of the clock delay"),
        "narrow_fext": (dict(front_ps=6.0), "a front end of 6 ps, so the crosstalk pulse is narrow"),
    }
    for name, (change, what) in variants.items():
        settings = dict(corner="tt", coupling=1.0, flight_ps=60.0, offsets=nominal_offsets, phase_shift_ps=0.0,
                        noise=1.0, jitter=0.02, skew_ps=1.5)
        settings.update(change)
        write(f"{args.folder}/logic_{name}.params", build(**settings),
              f"synthetic, not characterised: generated by {generator} at tt with {what}")

    small = build("tt", 1.0, 60.0, nominal_offsets, 0.0, 1.0, 0.02, 1.5, grid=10.0, points=40)
    broken_cases(small, args.folder, generator)
    write(f"{args.folder}/model_small_good.params", small, f"generated by {generator}, the valid file that the broken ones are cut from")
    return 0


if __name__ == "__main__":
    sys.exit(main())
