#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import lane_eyes, lane_measure, spice, training  # noqa: E402

IMAGE = Path(__file__).resolve().parents[1] / "doc" / "img" / "lane_eyes.png"


def main():
    parser = argparse.ArgumentParser(description="Eye plot of the lane with the taps off and on")
    parser.add_argument("--codes", type=Path,
                        help="codes file of the lane deck (default: trained on tests/cases/model_<corner>.params)")
    parser.add_argument("--replot", action="store_true", help="measure the runs already in the run folder")
    options = parser.parse_args()
    folder = spice.run_folder()
    runs = {}
    try:
        codes = options.codes or training.trained_codes(folder)
        for name, figures, info, eye in lane_eyes.runs(folder, codes, options.replot):
            runs[name] = (figures, eye)
            simulated = 8 * info["timing"]["words"]
            print(f"{name}: {figures['prbs_errors']} errors, eye {figures['eye_height_mv']:.1f} mV", file=sys.stderr)
    except Exception as error:  # any failed run leaves the old image in place
        print(f"plot_eyes: {error}", file=sys.stderr)
        return 1

    corner = spice.corner_params()["corner"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for axis, (name, (figures, (phases, values, sample_phase, samples))) in zip(axes, runs.items()):
        for phase, value in zip(phases, values):
            axis.plot(phase, value, color="#5b84b1", linewidth=0.4)
        axis.plot(sample_phase, samples, "k.", markersize=2)
        axis.set_title(f"{name}: eye {figures['eye_height_mv']:.0f} mV, {figures['prbs_errors']} errors", fontsize=9)
        axis.set_xlabel("time (UI)")
        axis.set_xlim(0, 2)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("summing node (mV, differential)")
    figure.suptitle(f"Plux lane at {corner}, schematic, codes {codes.name}\n{simulated} bits simulated, "
                    f"{lane_measure.COMPARED} compared, PRBS-7 with both neighbours switching", fontsize=9)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)

    # A 32-colour palette keeps the image small.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(IMAGE, optimize=True)
    print(f"{IMAGE}: {IMAGE.stat().st_size} bytes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
