import numpy as np

from plux import spice
from plux.codes import TAP_LIMIT, tap_word

CELLS = ["pad_esd", "rx_term", "rx_vref", "rx_input", "dl_stage", "tap_cell", "tap_bias"]

# LEVELS AT THE TAP, AS FRACTIONS OF VDD
TAP_LOW = 0.75
TAP_MID = 0.875
TAP_HIGH = 1.0
CROSSTALK = 2 * 0.12 * 0.25  # both neighbours' FEXT peaks, each 12 % of the VDD/2 step, halved by the tap

SWEEP = (-0.3, 1.05, 0.5e-3)  # line source, wide enough for ff and the crosstalk peaks


ORDER = [
    "rx_gain_low", "rx_gain_high", "rx_gain_mismatch_pct", "rx_compression_low_db", "rx_compression_high_db",
    "rx_bandwidth_ghz", "rx_load_margin", "rx_current_ma", "rx_gain_mid", "rx_peaking_db",
    "rx_incremental_compression_low_db", "rx_incremental_compression_high_db", "rx_output_cm", "rx_output_swing_mv",
]

# AC AT THE LOW, MID AND HIGH LEVELS
LEVELS = (0, 0.5, 1)
AC = """alterparam level = {level}
reset
ac dec 40 100meg 1t
let gain = mag((v(outp) - v(outn)) / v(line))
wrdata ac{n}.txt gain
"""


def deck(folder):
    start, stop, step = SWEEP
    return f"""rx_input levels, gain and bandwidth
.include {spice.header(folder)}
.include {spice.netlist(folder, CELLS)}

* SUPPLIES
.param level=0
Vsupply vdd 0 {{vdd}}
Vsense vdd vdd_rx 0

* LINE
* Source behind 50 ohm into the 50 ohm termination, so level 0 puts the pad at VDD/2 and level 1 at VDD.
Vline line 0 dc {{level*vdd}} ac 1
Rline line pad 50

* RECEIVER
Xpad pad 0 pad_esd
Xterm pad tap vdd rx_term
Xvref vref vdd 0 rx_vref
Xrx tap vref outp outn vdd_rx 0 rx_input

* NEXT STAGES
* A neighbour's receiver drives its first delay stage and its first tap. The tap is at full code,
* and its fold nodes sit on a source at the fold level, since one tap alone cannot bias sum_fold.
Xdelay outp outn delayp delayn vdd 0 dl_stage cfin=62
Xtapbias nbias vdd 0 tap_bias
Xtap outp outn {tap_word(TAP_LIMIT, 'vdd')} foldp foldn 0 nbias vdd tap_cell
Vfoldp foldp 0 {{vdd-0.2}}
Vfoldn foldn 0 {{vdd-0.2}}

* The gate capacitors of dl_stage carry no current, so their internal nodes need the shunt.
.option rshunt={spice.SHUNT_OHMS:.0e}
.control
set wr_singlescale
set wr_vecnames
dc vline {start} {stop} {step}
let supply_current = i(vsense)
wrdata transfer.txt v(vdd) v(tap) v(vref) v(outp) v(outn) supply_current
{"".join(AC.format(n=n, level=level) for n, level in enumerate(LEVELS))}
.endc
.end
"""


def table(path, columns, rows):
    """Read one wrdata file, checking its shape and values."""
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path} has shape {data.shape}, expected {columns} columns and {rows}+ rows")
    return data


def response(data):
    """Frequency and gain columns of one AC table, refused when empty, short or not finite."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"AC table has shape {data.shape}, expected two columns and 2+ rows")
    if not np.all(np.isfinite(data)):
        raise ValueError("AC table holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        raise ValueError("AC table needs rising frequencies and a positive gain")
    return data[:, 0], data[:, 1]


def peaking(data):
    frequency, gain = response(data)
    return float(20 * np.log10(np.max(gain) / gain[0]))


def bandwidth(data):
    """First frequency where the gain falls 3 dB below its low-frequency value."""
    frequency, gain = response(data)
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("gain never falls 3 dB inside the sweep")
    k = below[0]
    return float(np.interp(gain[0] / np.sqrt(2), [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]]))


def decibels(ratio):
    """Largest departure of a gain ratio from one, in dB."""
    # A ratio at or below zero means the gain changed sign, which log10 would turn into a silent NaN.
    if ratio.size == 0 or np.any(ratio <= 0):
        raise ValueError("gain changes sign or no point in the range")
    return float(np.max(np.abs(20 * np.log10(ratio))))


def figures(supply, tap, outp, outn, current):
    """Gain, compression, load margin and current from a DC sweep of the line level."""
    tap, outp, outn, current = (np.asarray(a, dtype=float) for a in (tap, outp, outn, current))
    if tap.ndim != 1 or tap.size < 3 or any(a.shape != tap.shape for a in (outp, outn, current)):
        raise ValueError("sweep columns are empty or of unequal length")
    finite = all(np.all(np.isfinite(a)) for a in (tap, outp, outn, current))
    if not (finite and np.isfinite(supply) and supply > 0):
        raise ValueError("sweep holds a value that is not a number")
    if np.any(np.diff(tap) <= 0):
        raise ValueError("tap is not monotonic in the sweep")
    bottom = (TAP_LOW - CROSSTALK) * supply
    quiet = TAP_MID * supply
    top = (TAP_HIGH + CROSSTALK) * supply
    if tap[0] > bottom or tap[-1] < top:
        raise ValueError("sweep does not reach the crosstalk peaks")

    # INCREMENTAL GAIN
    diff = outp - outn
    gain = np.gradient(diff, tap)
    low, mid, high = (float(np.interp(f * supply, tap, gain)) for f in (TAP_LOW, TAP_MID, TAP_HIGH))

    # COMPRESSION
    # Large-signal gain from the mid level, where the canceller adapts, out to each point as far as
    # the crosstalk peak, against the incremental gain at mid level. The worst point is kept.
    rest = float(np.interp(quiet, tap, diff))

    def compression(lo, hi):
        inside = (tap >= lo) & (tap <= hi) & (np.abs(tap - quiet) > 0.01 * supply)
        secant = (diff[inside] - rest) / (tap[inside] - quiet)
        return decibels(secant / mid)

    def incremental(lo, hi):
        inside = (tap >= lo) & (tap <= hi)
        return decibels(gain[inside] / mid)

    # LOAD MARGIN
    span = (tap >= bottom) & (tap <= top)
    margins = []
    for out in (outp, outn):
        quiescent = float(np.interp(quiet, tap, out))
        margins.append((supply - quiescent) / float(np.max(np.abs(out[span] - quiescent))))

    return {
        "rx_gain_low": low,
        "rx_gain_high": high,
        "rx_gain_mismatch_pct": abs(low - high) / ((low + high) / 2) * 100,
        "rx_compression_low_db": compression(bottom, quiet),
        "rx_compression_high_db": compression(quiet, top),
        "rx_load_margin": min(margins),
        "rx_current_ma": float(np.interp(quiet, tap, current)) * 1e3,
        "rx_gain_mid": mid,
        "rx_incremental_compression_low_db": incremental(bottom, quiet),
        "rx_incremental_compression_high_db": incremental(quiet, top),
        "rx_output_cm": float(np.interp(quiet, tap, (outp + outn) / 2)),
        "rx_output_swing_mv": float(np.max(np.abs(diff[span] - rest))) * 1e3,
    }


def sweep_figures(transfer):
    """Figures of the DC table (sweep, vdd, tap, vref, outp, outn, supply current)."""
    vdd, tap, vref, outp, outn, current = transfer[:, 1:].T
    if np.ptp(vdd) > 1e-6:
        raise ValueError("supply moved in the sweep")
    return figures(float(np.mean(vdd)), tap, outp, outn, current)


def ac_figures(responses):
    """Worst bandwidth and peaking over the levels."""
    if not responses:
        raise ValueError("no AC response")
    return {
        "rx_bandwidth_ghz": min(bandwidth(data) for data in responses) / 1e9,
        "rx_peaking_db": max(peaking(data) for data in responses),
    }


def measure(folder):
    """Every figure of ORDER from one run in folder."""
    for old in ["transfer.txt"] + [f"ac{n}.txt" for n in range(len(LEVELS))]:
        (folder / old).unlink(missing_ok=True)
    spice.run(deck(folder), folder, "rx_input")

    start, stop, step = SWEEP
    transfer = table(folder / "transfer.txt", 7, int((stop - start) / step))
    results = sweep_figures(transfer)

    # BANDWIDTH
    # Taken from the line source, so pad and termination are in the figure. From the tap alone,
    # gate-drain feedthrough can hold the gain above the 3 dB line far past the stage's pole.
    responses = [table(folder / f"ac{n}.txt", 2, 100) for n in range(len(LEVELS))]
    results.update(ac_figures(responses))
    return results
