from plux import decision, spice
from plux.codes import TRIM_BITS, bits, level_bits, twos
from plux.slicers import source, trim_figures, trim_step

CELLS = ["slicer_sa", "trim_dac", "level_dac", "sr_latch"]
PERIOD = 125e-12
FIRST_EDGE = 100e-12
EDGE = 15e-12
DATA_EDGE = 10e-12
COMMON_MODE = 0.28
WIDENINGS = 16  # threshold search gives up beyond about 400 mV from its guess

# refp and refn sit behind 10 kohm with 100 fF, 1.44 ns at the slow passives, so a ramp start rests 10 of those.
START = spice.Start(rest=15e-9)


def sample_time(k):
    """Middle of the k-th falling clock edge, where evaluation starts."""
    return FIRST_EDGE + k * PERIOD + EDGE / 2


def code_sources(prefix, levels):
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {{vdd*{level}}}" for i, level in enumerate(levels))


def data_sources(levels, common_mode):
    """Differential data through the summing-node source resistance, changing between samples."""
    if len(levels) == 0:
        raise ValueError("no data level")
    points_p, points_n = [], []
    for k, level in enumerate(levels):
        start = 0 if k == 0 else sample_time(k) - PERIOD / 2
        if k:
            points_p.append(f"{start:.4e} {common_mode + levels[k - 1] / 2:.6f}")
            points_n.append(f"{start:.4e} {common_mode - levels[k - 1] / 2:.6f}")
        edge_end = start + (DATA_EDGE if k else 0)
        points_p.append(f"{edge_end:.4e} {common_mode + level / 2:.6f}")
        points_n.append(f"{edge_end:.4e} {common_mode - level / 2:.6f}")
    return (
        f"Vinp sp 0 PWL({' '.join(points_p)})\n"
        f"Vinn sn 0 PWL({' '.join(points_n)})\n"
        + source("sp", "sn", "inp", "inn")
    )


def deck(folder, levels, trim, level=None, common_mode=COMMON_MODE, measures=""):
    """One slicer, its trim (and level) DAC and its latch, loaded by a TSPC-sized gate."""
    cycles = len(levels)
    stop = sample_time(cycles - 1) + 110e-12
    level_dac = ""
    if level is not None:
        level_dac = code_sources("l", level_bits(level)) + "\nXlevel l0 l1 l2 l3 l4 l5 l6 l7 refp refn vdda 0 level_dac\n"
    return f"""slicer hand bench
.include {spice.header(folder)}
.include {spice.netlist(folder, CELLS)}

* SUPPLIES
Vdds vdds 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vddl vddl 0 {{vdd}}

* CLOCK
Vck ck 0 PULSE({{vdd}} 0 {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
Rck ck clk 100

* DATA
{data_sources(levels, common_mode)}
* CODES
{code_sources("t", bits(twos(trim, TRIM_BITS), TRIM_BITS))}
Xtrim t0 t1 t2 t3 t4 t5 refp refn vdda 0 trim_dac
{level_dac}
* SLICER AND LATCH
Xslicer inp inn refp refn clk sq sqb vdds 0 slicer_sa
Xlatch sq sqb q qb vdds 0 sr_latch

* TSPC INPUT LOADS
Nlpq lq q vddl vddl pmos_slvt l=20n nfin=2
Nlnq lq q 0 0 nmos_slvt l=20n nfin=2
Nlpqb lqb qb vddl vddl pmos_slvt l=20n nfin=2
Nlnqb lqb qb 0 0 nmos_slvt l=20n nfin=2

.tran 0.25p {stop:.4e}
.option method=gear
{measures}
.end
"""


def decisions(folder, levels, trim=0, level=None, name="decide", common_mode=COMMON_MODE):
    """Latch state after each decision, read 100 ps after its clock edge."""
    checks = "\n".join(f".meas tran q{k} find v(q) at={sample_time(k) + 100e-12:.4e}" for k in range(len(levels)))
    text = spice.run(deck(folder, levels, trim, level, common_mode, measures=checks), folder, name,
                     expect=[f"q{k}" for k in range(len(levels))], start=START)
    return decision.states(spice.measures(text), [f"q{k}" for k in range(len(levels))], spice.corner_params()["vdd"])


def decides_high(folder, input_mv, trim, level, common_mode):
    """Decision on a steady input after two cycles of clocking."""
    return decisions(folder, [input_mv * 1e-3] * 3, trim, level, "bisect", common_mode)[-1]


def threshold(folder, trim=0, level=None, guess_mv=0.0, half_width_mv=12.0, steps=9, common_mode=COMMON_MODE):
    """Input at which the decision flips, by bisection."""
    return flip_point(lambda input_mv: decides_high(folder, input_mv, trim, level, common_mode),
                      guess_mv, half_width_mv, steps)


def flip_point(high_at, guess_mv, half_width_mv, steps):
    """Bisection for the input (mV) where high_at(input) turns true, widening the bracket from a guess."""
    low, high = guess_mv - half_width_mv, guess_mv + half_width_mv
    for widening in range(WIDENINGS + 1):
        if not high_at(low):
            break
        if widening == WIDENINGS:
            raise ValueError(f"decision stays high down to {low:.1f} mV")
        low -= 2 * half_width_mv
    for widening in range(WIDENINGS + 1):
        if high_at(high):
            break
        if widening == WIDENINGS:
            raise ValueError(f"decision stays low up to {high:.1f} mV")
        high += 2 * half_width_mv
    for _ in range(steps):
        middle = (low + high) / 2
        if high_at(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def timing_and_current(folder):
    """Clock-to-q and supply current on a +-5 mV pattern that follows +-150 mV bits."""
    pattern_mv = [150, -5, 5, -5, -150, 5, -5, 5, 5, -5, 150, -150, 5, -5, -5, 5]
    levels = [v * 1e-3 for v in pattern_mv]
    lines = []
    for k in range(len(levels)):
        lines.append(f".meas tran q{k} find v(q) at={sample_time(k) + 100e-12:.4e}")
    # clock-to-q on the +5 mV after -5 mV (k=2) and the -5 mV after +5 mV (k=3)
    for k, sense in ((2, "rise"), (3, "fall")):
        start = sample_time(k) - 10e-12
        lines.append(f".meas tran slicer{k} trig v(clk) val={{vdd/2}} fall=1 td={start:.4e} "
                     f"targ v({'sq' if sense == 'rise' else 'sqb'}) val={{vdd/2}} rise=1 td={start:.4e}")
        lines.append(f".meas tran latch{k} trig v(clk) val={{vdd/2}} fall=1 td={start:.4e} "
                     f"targ v(q) val={{vdd/2}} {sense}=1 td={start:.4e}")
    begin, end = sample_time(4) - EDGE / 2, sample_time(12) - EDGE / 2
    lines.append(f".meas tran slicer_current avg i(vdds) from={begin:.4e} to={end:.4e}")
    lines.append(f".meas tran dac_current avg i(vdda) from={begin:.4e} to={end:.4e}")
    names = [f"q{k}" for k in range(len(levels))] + ["slicer2", "latch2", "slicer3", "latch3",
                                                      "slicer_current", "dac_current"]
    text = spice.run(deck(folder, levels, 0, measures="\n".join(lines)), folder, "timing", expect=names, start=START)
    values = spice.measures(text)
    got = decision.states(values, [f"q{k}" for k in range(len(levels))], spice.corner_params()["vdd"])
    wanted = [v > 0 for v in pattern_mv]
    return got == wanted, values


def timing_figures(values, vdd):
    """Clock-to-q (ps), and supply currents (uA) and power (uW) drawn from the sources."""
    return {
        "slicer_clk_to_q_rise_ps": values["slicer2"] * 1e12,
        "slicer_clk_to_q_fall_ps": values["slicer3"] * 1e12,
        "latch_clk_to_q_rise_ps": values["latch2"] * 1e12,
        "latch_clk_to_q_fall_ps": values["latch3"] * 1e12,
        "slicer_latch_current_ua": -values["slicer_current"] * 1e6,
        "trim_dac_current_ua": -values["dac_current"] * 1e6,
        "slicer_latch_power_uw": -values["slicer_current"] * vdd * 1e6,
    }


def level_figures(level, level_top, offset_mv):
    """Level DAC step and span from thresholds keyed by level code (0, 1, 64, 127), trim at zero."""
    return {
        "level_step_mv": (level[127] - level[0]) / 127,
        "level_step_first_mv": level[1] - level[0],
        "level_step_lower_half_mv": (level[64] - level[0]) / 64,
        "level_span_mv": level[127] - level[0],
        "level_with_trim_mv": level_top - offset_mv,
    }


def negative_level_figures(level, level_bottom, offset_mv):
    """Level DAC step and span with the sign set, from thresholds keyed by level code (0, -1, -64, -127)."""
    return {
        "level_step_negative_mv": (level[0] - level[-127]) / 127,
        "level_step_negative_first_mv": level[0] - level[-1],
        "level_step_negative_lower_half_mv": (level[0] - level[-64]) / 64,
        "level_span_negative_mv": level[-127] - level[0],
        "level_with_trim_negative_mv": level_bottom - offset_mv,
    }


# THRESHOLD RUNS

def trim_run(folder):
    """Thresholds at the trim codes, level DAC off, and their figures."""
    trim = {code: threshold(folder, trim=code, guess_mv=2.0 * code) for code in (-32, -1, 0, 1, 31)}
    return trim, trim_figures(trim)


def common_mode_step(folder, common_mode):
    """Trim step over the whole code range at another summing-node common mode."""
    ends = [threshold(folder, trim=code, guess_mv=2.0 * code, common_mode=common_mode) for code in (-32, 31)]
    return trim_step(*ends)


def level_run(folder, trim):
    """Thresholds at the level codes 0, 1, 64 and 127, and their figures against the trim thresholds."""
    level = {code: threshold(folder, trim=0, level=code, guess_mv=2.5 * code) for code in (0, 1, 64, 127)}
    level_top = threshold(folder, trim=31, level=127, guess_mv=level[127] + trim[31] - trim[0])
    return level, level_figures(level, level_top, trim[0])


def negative_level_run(folder, trim, level):
    """Figures of the level DAC with the sign set, from level_run's thresholds and three more codes."""
    negative = {0: level[0]}
    negative[-1], negative[-64], negative[-127] = (threshold(folder, trim=0, level=code, guess_mv=2.5 * code)
                                                   for code in (-1, -64, -127))
    level_bottom = threshold(folder, trim=-32, level=-127, guess_mv=negative[-127] + trim[-32] - trim[0])
    return negative_level_figures(negative, level_bottom, trim[0])
