import numpy as np

from plux.crosstalk import (BITS, coded, crosstalk_basis, data_phase, db, minimax, path_mismatch, peak, sample_rows,
                            sign_sign, tail_cut, to_codes)

PHASE_COUNTS = (1, 2, 4, 8)
SPACINGS_UI = (0.125, 0.25, 0.5)


def study(params, clock_code=None, given=None):
    time, crosstalk, taps = crosstalk_basis(params)
    table = [params[f"tap_weight {tap}"] for tap in range(6)]
    ui = params["ui_ps"]
    before = peak(crosstalk)
    lines = [f"zero-code PRBS crosstalk peak = {1e3 * before:.2f} mV over {BITS} bits"]
    if given is not None:
        residue = crosstalk + taps @ coded(given, table)
        lines.append(f"given codes {given}: {db(before, peak(residue)):.1f} dB")

    best = minimax(crosstalk, taps)
    best_codes = to_codes(best, table)
    fitted = peak(crosstalk + taps @ best)
    rounded = peak(crosstalk + taps @ coded(best_codes, table))
    lines.append(f"window peak fit: {db(before, fitted):.1f} dB, weights {np.round(best, 3).tolist()}")
    lines.append(f"window peak fit rounded to codes {best_codes}: {db(before, rounded):.1f} dB")

    if clock_code is None:
        centre = data_phase(params)
        lines.append(f"ADAPT phases about the victim's peak at {centre:.0f} ps (sign-sign LMS, then rounded codes):")
    else:
        centre = params["sample_ps"][clock_code]
        lines.append(f"ADAPT phases about clock code {clock_code} at {centre:.0f} ps (sign-sign LMS, then rounded "
                     "codes):")
    lines.append("phases  spacing_ui  window_db  rounded_db  sampled_db  codes")
    for count in PHASE_COUNTS:
        for spacing in SPACINGS_UI if count > 1 else SPACINGS_UI[:1]:
            rows = sample_rows(time, centre, count, spacing * ui, ui)
            weights = sign_sign(crosstalk, taps, rows)
            phase_codes = to_codes(weights, table)
            residue = crosstalk + taps @ weights
            residue_coded = crosstalk + taps @ coded(phase_codes, table)
            data_rows = sample_rows(time, centre, 1, 0, ui)
            sampled = db(peak(crosstalk[data_rows]), peak(residue_coded[data_rows]))
            lines.append(f"{count:6d}  {spacing if count > 1 else 0:10.3f}  {db(before, peak(residue)):9.1f}  "
                         f"{db(before, peak(residue_coded)):10.1f}  {sampled:10.1f}  {phase_codes}")

    # RESIDUE
    _, cut, _ = crosstalk_basis(params, responses=tail_cut(params))
    cut_fit = minimax(cut, taps)
    lines.append(f"window peak fit with the crosstalk tail beyond tap 2's reach removed: "
                 f"{db(peak(cut), peak(cut + taps @ cut_fit)):.1f} dB")
    offset, shape = path_mismatch(params)
    lines.append(f"tap a1 against the victim's through path: peak {offset:+.0f} ps, shape difference {shape:.1f} % "
                 "of the peak")
    return lines
