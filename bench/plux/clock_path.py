import math
import random

from plux import spice
from plux.codes import DELAY_BITS, DELAY_CODES, bits

PERIOD = 125e-12
CELLS = ["cml2cmos", "clk_delay", "rx_clkbuf", "rx_inv", "rx_inv4", "tspc_dff", "rx_div", "demux1to4",
         "err_capture", "slicer_sa", "sr_latch"]
RECEIVER_OHMS = 1220  # rx_input's load resistors
LATCH_OHMS = 2000
SLICER_TAIL_FINS = 16
EDGE = 10e-12
SEED = 7
SKIP = 3  # words at the start of a run that are not checked

# cml2cmos biases its gates through 100 kohm with 20 fF, 2.9 ns at the slow passives, so a ramp start rests ten
# of those before the clock starts.
START = spice.Start(rest=30e-9)


def divider_start(path="xdiv", clk4g=0, clk2g=0):
    """A .ic line that fixes the start phase of an rx_div instance (path as ngspice names it)."""
    vdd = spice.corner_params()["vdd"]
    return f".ic v({path}.next4)={(1 - clk4g) * vdd} v({path}.next2)={(1 - clk2g) * vdd}"


def code_sources(code, vdd):
    return "\n".join(f"Vcode{b} code{b} 0 {bit * vdd}" for b, bit in enumerate(bits(code, DELAY_BITS)))


def crossing_measures(net, edge, first, count, level):
    return [f".meas tran {net}_{edge}{k} when v({net})={level} {edge}={k}" for k in range(first, first + count)]


def fold(value):
    return (value + PERIOD / 2) % PERIOD - PERIOD / 2


# CLOCK SOURCES

def receiver_source():
    """The matched clock receiver seen as a Thevenin source: 8 GHz near-sine at rx_input's output common mode."""
    return f"""Vsp srcp 0 SIN({{vdd-0.15}} 0.065 8G 0 0 0)
Vsn srcn 0 SIN({{vdd-0.15}} 0.065 8G 0 0 180)
Rsp srcp inp {{{RECEIVER_OHMS}*res_scale}}
Rsn srcn inn {{{RECEIVER_OHMS}*res_scale}}
Cinp inp 0 {{2f*wire_scale}}
Cinn inn 0 {{2f*wire_scale}}
"""


def slicer_loads(vdd_net):
    """Two real slicers with SR latches (one per phase) and two tail stand-ins."""
    lines = []
    for k, clock in enumerate(["ckn", "ckp"]):
        lines += [
            f"Rwire{k} {clock} tailgate{k} 10",
            f"Cwire{k} tailgate{k} 0 {{1f*wire_scale}}",
            f"Ntail{k} tail{k} tailgate{k} {vdd_net} {vdd_net} pmos_slvt l=20n nfin={SLICER_TAIL_FINS}",
            f"Ctail{k} tail{k} 0 1f",
            f"Rtail{k} tail{k} 0 3k",
        ]
    for name, clock in [("even", "ckn"), ("odd", "ckp")]:
        lines += [
            f"Rwire_{name} {clock} sclk_{name} 10",
            f"Cwire_{name} sclk_{name} 0 {{1f*wire_scale}}",
            f"Xsa_{name} sin_{name} sref sref sref sclk_{name} sq_{name} sqb_{name} {vdd_net} 0 slicer_sa",
            f"Xsr_{name} sq_{name} sqb_{name} bit_{name} bitb_{name} {vdd_net} 0 sr_latch",
        ]
    return "\n".join(lines)


# DECKS

def clock_path_deck(folder, code, stop, body, measures, step="0.5p"):
    vdd = spice.corner_params()["vdd"]
    return f"""* rx_clock bench
.include {spice.header(folder)}
.include {spice.netlist(folder, CELLS)}
Vclk vdd_clk 0 {{vdd}}
Vdig vdd_dig 0 {{vdd}}
Vsl vdd_sl 0 {{vdd}}
{receiver_source()}
Xcml inp inn ck ckb vdd_clk 0 cml2cmos
Xdelay ck code0 code1 code2 code3 code4 code5 cko vdd_clk 0 clk_delay
Xbuf cko ckp ckn vdd_clk 0 rx_clkbuf
{code if isinstance(code, str) else code_sources(code, vdd)}
{slicer_loads("vdd_sl")}
Xdiv ckp clk4g clk2g vdd_dig 0 rx_div
{body}

* The self-biased cml2cmos sits at its balanced point in the operating point, which leaves the delay chain
* near its trip points and fails to converge at ss hot. Holding ck low there gives the chain defined levels.
.ic v(ck)=0
.tran {step} {stop:g} 0 {step}
{chr(10).join(measures)}
.end
"""


def run_clock(folder, code):
    """Duty error at cml2cmos, true/complement skew at the buffers and the decision phases."""
    vdd = spice.corner_params()["vdd"]
    half = vdd / 2
    measures = []
    for net in ["ck", "ckp", "ckn", "sclk_even", "sclk_odd"]:
        measures += crossing_measures(net, "rise", 14, 2, half) + crossing_measures(net, "fall", 14, 2, half)
    measures += [".meas tran clk_current avg i(vclk) from=1n to=2n"]
    deck = clock_path_deck(folder, code, 2.2e-9, "Vse sin_even 0 0.31\nVso sin_odd 0 0.31\nVsr sref 0 0.3", measures)
    m = spice.measures(spice.run(deck, folder, "clock", expect=[x.split()[2] for x in measures], start=START))
    return clock_figures(m, vdd)


def stream(name, bits, first, offsets, vdd):
    """PWL bit stream: bit n starts at first + n*PERIOD + offsets[n], with EDGE ramps."""
    points = [(0.0, bits[0] * vdd)]
    for n in range(1, len(bits)):
        t = first + n * PERIOD + offsets[n]
        if t - EDGE / 2 <= points[-1][0]:
            raise ValueError(f"{name} bit {n} starts before the edge of bit {n - 1} ends")
        points.append((t - EDGE / 2, bits[n - 1] * vdd))
        points.append((t + EDGE / 2, bits[n] * vdd))
    text = " ".join(f"{t:.4e} {v:.4g}" for t, v in points)
    return f"V{name} {name}_src 0 PWL({text})\nR{name} {name}_src {name} {LATCH_OHMS}\nCw{name} {name} 0 {{0.15f*wire_scale}}"


def word_body(phases, data, offsets, vdd):
    """Slicer inputs toggling between decisions, latch stand-ins, two demuxes and the error capture."""
    lines = ["Vsr sref 0 0.3"]
    for name in ["even", "odd"]:
        toggle = [n % 2 for n in range(len(data["de"]))]
        level = [0.33 if b else 0.27 for b in toggle]
        points = [(0.0, level[0])]
        for n in range(1, len(level)):
            t = phases[name] + (n - 0.5) * PERIOD
            points.append((t - EDGE / 2, level[n - 1]))
            points.append((t + EDGE / 2, level[n]))
        lines.append(f"Vs_{name} sin_{name}_src 0 PWL({' '.join(f'{t:.4e} {v:.4g}' for t, v in points)})")
        lines.append(f"Rs_{name} sin_{name}_src sin_{name} 1k")
    for name in ["de", "do", "ee", "eo"]:
        phase = phases["even" if name[1] == "e" else "odd"]
        lines.append(stream(name, data[name], phase, offsets[name], vdd))
    lines += [
        "Xdmxe de clk4g clk2g qe0 qe1 qe2 qe3 vdd_dig 0 demux1to4",
        "Xdmxo do clk4g clk2g qo0 qo1 qo2 qo3 vdd_dig 0 demux1to4",
        "Xerr ee eo clk4g clk2g err_even err_odd vdd_dig 0 err_capture",
        divider_start(),
    ]
    return "\n".join(lines)


OUTPUTS = {"de": ["qe0", "qe1", "qe2", "qe3"], "do": ["qo0", "qo1", "qo2", "qo3"], "ee": ["err_even"], "eo": ["err_odd"]}


def run_words(folder, code, phases, words, offsets, data, name, settle=False):
    """Simulate the word path and return, per stream, the sampled outputs of every 2 GHz word."""
    vdd = spice.corner_params()["vdd"]
    half = vdd / 2
    stop = (len(data["de"]) + 2) * PERIOD
    measures = []
    for outputs in OUTPUTS.values():
        for net in outputs:
            measures += [f".meas tran {net}_w{k} find v({net}) when v(clk2g)={half} fall={k}" for k in range(1, words + 1)]
    measures += [
        f".meas tran clk_current avg i(vclk) from=1n to={stop:g}",
        f".meas tran dig_current avg i(vdig) from=1n to={stop:g}",
        f".meas tran word_rise when v(clk2g)={half} rise={words}",
    ]
    for k in range(1, 5):
        measures += [f".meas tran te_{k} when v(sclk_even)={half} fall={6 + k}",
                     f".meas tran be_{k} when v(bit_even)={half} cross={2 + k}",
                     f".meas tran to_{k} when v(sclk_odd)={half} fall={6 + k}",
                     f".meas tran bo_{k} when v(bit_odd)={half} cross={2 + k}"]
    if settle:
        measures += [f".meas tran {net}_settle when v({net})={half} cross=LAST" for net in OUTPUTS["de"] + OUTPUTS["do"]]
    deck = clock_path_deck(folder, code, stop, word_body(phases, data, offsets, vdd), measures)
    m = spice.measures(spice.run(deck, folder, name, expect=["clk_current", "dig_current"], start=START))
    return sample_words(m, words, half), m


def run_delay(folder):
    """Delay from cml2cmos to clk_delay output at every code, stepping the code every SLOT cycles."""
    vdd = spice.corner_params()["vdd"]
    half = vdd / 2
    lead, slot = 4, 4
    sources = []
    for b in range(DELAY_BITS):
        points = [(0.0, 0.0)]
        for code in range(1, DELAY_CODES):
            t = (lead + code * slot) * PERIOD
            before, after = bits(code - 1, DELAY_BITS)[b], bits(code, DELAY_BITS)[b]
            points += [(t, before * vdd), (t + EDGE, after * vdd)]
        sources.append(f"Vcode{b} code{b} 0 PWL({' '.join(f'{t:.4e} {v:.4g}' for t, v in points)})")
    cycles = lead + DELAY_CODES * slot
    measures = []
    for code in range(DELAY_CODES):
        j = lead + code * slot + 2
        measures += [f".meas tran ck_rise{j} when v(ck)={half} rise={j}", f".meas tran ck_fall{j} when v(ck)={half} fall={j}"]
    measures += crossing_measures("cko", "rise", 1, cycles, half) + crossing_measures("cko", "fall", 1, cycles, half)
    body = "Vse sin_even 0 0.31\nVso sin_odd 0 0.31\nVsr sref 0 0.3"
    deck = clock_path_deck(folder, "\n".join(sources), (cycles + 3) * PERIOD, body, measures)
    m = spice.measures(spice.run(deck, folder, "delay", expect=[f"ck_rise{lead + 2}"], start=START))
    return code_delays(m, lead, slot)


# MEASURES

def measured(m, *names):
    """The named measures in order. A missing or non-finite one raises."""
    values = []
    for name in names:
        if name not in m:
            raise spice.SimulationError(f"no value for {name}")
        value = float(m[name])
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} = {value}")
        values.append(value)
    return values


def supply_power_uw(current, vdd):
    """Power from a supply source, whose average current ngspice gives as negative."""
    if not current < 0:
        raise ValueError(f"supply current {current} A does not leave the source")
    return -current * vdd * 1e6


def clock_figures(m, vdd):
    """Duty error, true/complement skew, clock power and the decision phases from the clock run."""
    figures = {}
    for net in ["ck", "ckp"]:
        rise, next_rise, fall = measured(m, f"{net}_rise14", f"{net}_rise15", f"{net}_fall14")
        period = next_rise - rise
        if not abs(period - PERIOD) < 0.1 * PERIOD:
            raise ValueError(f"{net} period {period:.4g} s is not the 8 GHz clock")
        high = (fall - rise) % period
        figures[f"{net}_duty_error_ps"] = (high - period / 2) * 1e12
    ckp_rise, ckp_fall, ckn_rise, ckn_fall = measured(m, "ckp_rise14", "ckp_fall14", "ckn_rise14", "ckn_fall14")
    figures["ckp_ckn_skew_rise_ps"] = fold(ckn_fall - ckp_rise) * 1e12
    figures["ckp_ckn_skew_fall_ps"] = fold(ckn_rise - ckp_fall) * 1e12
    figures["clock_path_uw"] = supply_power_uw(*measured(m, "clk_current"), vdd)
    even, odd = measured(m, "sclk_even_fall14", "sclk_odd_fall14")
    return figures, {"even": even % PERIOD, "odd": odd % PERIOD}


def latch_delay(m):
    """Mean delay from a slicer clock's falling edge to its latch output, four edges of each phase."""
    pairs = []
    for p in "eo":
        for k in range(1, 5):
            bit, clock = measured(m, f"b{p}_{k}", f"t{p}_{k}")
            pairs.append((bit - clock) % PERIOD)
    return sum(pairs) / len(pairs)


def sample_words(m, words, half):
    """Each stream's outputs at every clk2g fall, as bits."""
    if words < 1:
        raise ValueError("no word to sample")
    sampled = {}
    for stream_name, outputs in OUTPUTS.items():
        sampled[stream_name] = [[int(measured(m, f"{net}_w{k}")[0] > half) for net in outputs]
                                for k in range(1, words + 1)]
    return sampled


def slots(sampled, bits, offset, stride, position, skip):
    """(bit index, captured value) of every captured bit that falls on a sent bit."""
    for k, word in enumerate(sampled[skip:], start=skip):
        for i, value in enumerate(word):
            n = offset + stride * k + position + i
            if 0 <= n < len(bits):
                yield n, value


def align(sampled, bits, stride, position, skip):
    """Best bit offset for a stream and the error count there; word k, slot i holds bit offset + 4k + i."""
    best = None
    for offset in range(-8, 8):
        pairs = list(slots(sampled, bits, offset, stride, position, skip))
        errors = sum(value != bits[n] for n, value in pairs)
        if pairs and (best is None or errors < best[1]):
            best = (offset, errors, len(pairs))
    if best is None:
        raise ValueError("no captured bit falls on a sent bit")
    return best


def word_lag(phases, even_offset, odd_offset):
    """Time from the even stream's q0 bit to the odd stream's q0 bit."""
    return (phases["odd"] + odd_offset * PERIOD) - (phases["even"] + even_offset * PERIOD)


def settle_time(m, nets):
    """Latest final crossing of the word outputs after the clk2g rise, folded into one word."""
    (rise,) = measured(m, "word_rise")
    settles = measured(m, *(f"{net}_settle" for net in nets))
    if not settles:
        raise ValueError("no output to settle")
    return max((value - rise) % (4 * PERIOD) for value in settles)


def margins(sampled, bits, offset, ramp, stride, position, skip):
    """Setup and hold margins from the bits captured while the data offset ramps through the decision.

    Setup is the smallest failing offset at or after zero, hold the smallest failing offset before it. A side
    with no failure reports the furthest offset tried on that side.
    """
    late, early, tried_late, tried_early = [], [], [], []
    for n, value in slots(sampled, bits, offset, stride, position, skip):
        r = ramp[n]
        if not math.isfinite(r):
            raise ValueError(f"ramp offset {r} at bit {n}")
        (tried_late if r >= 0 else tried_early).append(r)
        if value != bits[n]:
            (late if r >= 0 else early).append(r)
    if not tried_late or not tried_early:
        raise ValueError("the captured bits do not cover both sides of the ramp")
    setup = min(late) if late else max(tried_late)
    hold = -max(early) if early else -min(tried_early)
    return setup, hold


def code_delays(m, lead, slot):
    """Delay from ck to cko at every code, rise and fall averaged, from the delay run."""
    edges = {}
    for e in ["rise", "fall"]:
        names = sorted(k for k in m if k.startswith(f"cko_{e}"))
        edges[e] = sorted(measured(m, *names))
    delays = []
    guess = 20e-12
    for code in range(DELAY_CODES):
        j = lead + code * slot + 2
        pair = []
        for e in ["rise", "fall"]:
            (start,) = measured(m, f"ck_{e}{j}")
            later = [t for t in edges[e] if t > start + guess - 25e-12]
            if not later:
                raise spice.SimulationError(f"no cko {e} edge after ck {e} {j}")
            pair.append(later[0] - start)
        delays.append(sum(pair) / 2)
        guess = delays[-1]
    return delays


def delay_figures(delays):
    """Delay at code 0, range and steps of the clock delay over its codes."""
    if len(delays) != DELAY_CODES:
        raise ValueError(f"{len(delays)} delays for {DELAY_CODES} codes")
    if not all(math.isfinite(d) and d > 0 for d in delays):
        raise ValueError("a delay is missing or not positive")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {
        "delay_code0_ps": delays[0] * 1e12,
        "delay_range_ps": (delays[-1] - delays[0]) * 1e12,
        "delay_step_max_ps": max(steps) * 1e12,
        "delay_step_min_ps": min(steps) * 1e12,
        "delay_step_mean_ps": (delays[-1] - delays[0]) / (DELAY_CODES - 1) * 1e12,
    }


# RUNS

def position(name):
    """Bit slot of a stream's first output in its word, since the error captures hold slot 2 alone."""
    return 0 if len(OUTPUTS[name]) == 4 else 2


def latch_run(folder, code, phases):
    """Delay from slicer clock to latch output, on toggling data."""
    count = 4 * 3
    toggles = {name: [n % 2 for n in range(count)] for name in OUTPUTS}
    _, m = run_words(folder, code, phases, 1, {name: [0.0] * count for name in OUTPUTS}, toggles, "latch")
    return latch_delay(m)


def word_run(folder, code, phases, words, latch):
    """Random words through the word path: each stream's alignment and the run's measures."""
    rng = random.Random(SEED)
    count = 4 * (words + 2)
    data = {name: [rng.randint(0, 1) for _ in range(count)] for name in OUTPUTS}
    nominal = {name: [latch] * count for name in OUTPUTS}
    sampled, m = run_words(folder, code, phases, words, nominal, data, "words", settle=True)
    found = {name: align(sampled[name], data[name], 4, position(name), SKIP) for name in OUTPUTS}
    return found, m


def word_figures(phases, words, found, m, vdd):
    """(name, value) of the word run's figures in print order, each computed as it is asked for."""
    yield "words_checked", words - SKIP
    for name, (offset, errors, checked) in found.items():
        yield f"{name}_bit_offset", offset
        yield f"{name}_errors", errors
        yield f"{name}_bits_checked", checked
    yield "odd_q0_after_even_q0_ps", word_lag(phases, found["de"][0], found["do"][0]) * 1e12
    yield "word_settle_after_clk2g_rise_ps", settle_time(m, OUTPUTS["de"] + OUTPUTS["do"]) * 1e12
    yield "word_path_uw", supply_power_uw(*measured(m, "dig_current"), vdd)
    yield "clock_path_with_data_uw", supply_power_uw(*measured(m, "clk_current"), vdd)


def margin_figures(folder, code, phases, latch, found):
    """(name, value) of each stream's setup and hold margin, from a run that ramps the data offset."""
    lead, step, span = 4 * (SKIP + 1), 2e-12, 70e-12
    steps = int(2 * span / step) + 1
    words = (lead + steps) // 4 + 2
    count = 4 * (words + 2)
    ramp = [min(span, -span + max(0, n - lead) * step) for n in range(count)]
    toggles = {name: [n % 2 for n in range(count)] for name in OUTPUTS}
    offsets = {name: [latch + r for r in ramp] for name in OUTPUTS}
    sampled, _ = run_words(folder, code, phases, words, offsets, toggles, "margin")
    for name in OUTPUTS:
        setup, hold = margins(sampled[name], toggles[name], found[name][0], ramp, 4, position(name), SKIP)
        yield f"{name}_setup_margin_ps", setup * 1e12
        yield f"{name}_hold_margin_ps", hold * 1e12


def write_delays(folder, delays):
    """The delay table of the corner in force, code and ps a line."""
    (folder / f"delay_{spice.corner_params()['corner']}.txt").write_text(
        "".join(f"{code} {d * 1e12:.3f}\n" for code, d in enumerate(delays)))
