#!/usr/bin/env python3
"""tx_lane and tx_clkfwd at one corner: PRBS-7 words in, bits, edges, clock and supply power at the pad."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import energy, prbs, spice, txdrive, wave  # noqa: E402
from plux.txdrive import UI  # noqa: E402

LEAVES = ["tspc_dff", "tx_clkbuf", "tx_inv", "tx_buf", "tx_mux2", "tx_nand3", "tx_ser_out", "sst_segment",
          "tx_xor2", "pad_esd"]
ASSEMBLIES = ["tx_mux8to4", "tx_ser4to1", "tx_sst", "tx_lane", "tx_clkfwd"]

WORDS = 14
SKIPPED_WORDS = 1
LINE_DELAY = 19e-12  # 3 mm of package trace at about 6.3 ps/mm


def deck(folder, bits, vdd):
    includes = [spice.header(folder), spice.netlist(folder, LEAVES)]
    includes += [spice.CELLS / f"{name}.sp" for name in ASSEMBLIES]
    clocks, ck = txdrive.clock_sources()
    words, d = txdrive.word_sources("w", bits)
    controls, code = txdrive.code_sources("c", {**{f"seg_en{b}": 1 for b in range(8)}, "mid": 0})
    stop = txdrive.first_capture(WORDS) + txdrive.LATENCY + 4 * UI

    data = " ".join(d[f"d{b}"] for b in range(8))
    clock_in = " ".join(ck[f"ck{phase}_in"] for phase in (0, 90, 180, 270))
    segments = " ".join(code[f"seg_en{b}"] for b in range(8))
    return "".join([
        "* tx_lane and tx_clkfwd, PRBS-7 at 16 Gb/s into pad, 3 mm line and 50 ohm to vdd\n",
        *[f".include {path}\n" for path in includes],
        "\n* SUPPLIES\n",
        "* The termination has its own source, so Vtx and Vfwd carry the TX current alone.\n",
        "Vtx vdd_tx 0 {vdd}\nVfwd vdd_fwd 0 {vdd}\nVterm vterm 0 {vdd}\n\n",
        clocks, "\n", words, "\n", controls, "\n",
        "* TRANSMITTER\n",
        f"Xlane {data} {clock_in} {segments} {code['mid']} pad clk2g vdd_tx 0 ck0 ck90 tx_lane\n",
        "Xfwd ck0 ck90 fwdpad vdd_fwd 0 tx_clkfwd\n",
        "Xclk2gload clk2g clk2g_b vdd_tx 0 tx_inv\n",
        txdrive.divider_start("xlane", "clk2g", vdd),
        "\n* PADS AND LINES\n",
        "Xpad pad 0 pad_esd\nXfwdpad fwdpad 0 pad_esd\n",
        f"Tline pad 0 far 0 z0=50 td={LINE_DELAY * 1e12:g}p\nRterm far vterm {{50*res_scale}}\n",
        f"Tfwdline fwdpad 0 fwdfar 0 z0=50 td={LINE_DELAY * 1e12:g}p\nRfwdterm fwdfar vterm {{50*res_scale}}\n",
        "\n* RUN\n",
        f".tran 0.5p {stop * 1e12:.1f}p 0 1p\n",
        ".control\nset wr_singlescale\nset wr_vecnames\nrun\n",
        f"wrdata {folder}/tx_lane.txt v(pad) v(fwdpad) v(clk2g) v(ck0_in) i(vtx) i(vfwd)\n",
        ".endc\n.end\n",
    ])


def crossings(time, volts, level):
    """Times where volts crosses level, with +1 for a rise and -1 for a fall."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), np.where(above[index + 1], 1, -1)


def grid_phase(times):
    """Circular mean of times modulo one UI, in [-UI/2, UI/2)."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * (np.asarray(times) - txdrive.first_capture(0)) / UI)))
    return float(angle / (2 * np.pi) * UI)


def sample_bits(time, volts, level, latency):
    starts = [txdrive.first_capture(k) + latency for k in range(SKIPPED_WORDS, WORDS)]
    instants = np.array([start + (b + 0.5) * UI for start in starts for b in range(8)])
    return (np.interp(instants, time, volts) > level).astype(int)


def transition_time(time, volts, edges, low, high):
    """Mean 20 to 80 % time of the edges given by their mid crossings."""
    times = []
    for t_mid in edges:
        window = (time > t_mid - UI) & (time < t_mid + UI)
        t, v = time[window], volts[window]
        t20 = crossings(t, v, low + 0.2 * (high - low))[0]
        t80 = crossings(t, v, low + 0.8 * (high - low))[0]
        if len(t20) and len(t80):
            times.append(abs(t80[np.argmin(abs(t80 - t_mid))] - t20[np.argmin(abs(t20 - t_mid))]))
    return float(np.mean(times))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else spice.ROOT / "build" / "tx" / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_params()
    vdd = corner["vdd"]
    bits = prbs.prbs(7, 8 * WORDS)
    spice.run(deck(folder, bits, vdd), folder, "tx_lane")
    w = wave.read(folder / "tx_lane.txt", ["v(pad)", "v(fwdpad)", "i(vtx)", "i(vfwd)"])
    time, pad, fwd = w["time"], w["v(pad)"], w["v(fwdpad)"]

    # LATENCY
    # Bit edges sit on one phase of the UI grid, and the whole-UI part is the one that matches the PRBS.
    mid = 0.75 * vdd
    edges, sense = crossings(time, pad, mid)
    late = edges > txdrive.first_capture(SKIPPED_WORDS)
    if late.sum() < 20:
        raise SystemExit("too few data edges at the pad")
    phase = grid_phase(edges[late]) % UI
    sent = np.array(bits[8 * SKIPPED_WORDS:])
    best = None
    for whole in range(2, 12):
        latency = phase + whole * UI
        errors = int(np.sum(sample_bits(time, pad, mid, latency) != sent))
        if best is None or errors < best[1]:
            best = (latency, errors)
    latency, errors = best
    measured = sample_bits(time, pad, mid, latency)
    print("sent     " + "".join(map(str, sent)))
    print("measured " + "".join(map(str, measured)))
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"bits_compared = {len(sent)}")
    print(f"bit_errors = {errors}")

    # PAD EDGES
    settled = np.interp(np.array([txdrive.first_capture(k) + latency + (b + 0.5) * UI
                                  for k in range(SKIPPED_WORDS, WORDS) for b in range(8)]), time, pad)
    low, high = float(np.median(settled[sent == 0])), float(np.median(settled[sent == 1]))
    print(f"pad_low_v = {low:.4f}")
    print(f"pad_high_v = {high:.4f}")
    print(f"pad_rise_ps = {transition_time(time, pad, edges[late & (sense > 0)], low, high) * 1e12:.1f}")
    print(f"pad_fall_ps = {transition_time(time, pad, edges[late & (sense < 0)], low, high) * 1e12:.1f}")

    spread = (edges[late] - txdrive.first_capture(0) - phase + UI / 2) % UI - UI / 2
    print(f"data_edge_spread_ps = {np.ptp(spread) * 1e12:.1f}")

    # FORWARDED CLOCK
    clock_edges, clock_sense = crossings(time, fwd, mid)
    keep = clock_edges > txdrive.first_capture(SKIPPED_WORDS)
    clock_edges, clock_sense = clock_edges[keep], clock_sense[keep]
    rises = clock_edges[clock_sense > 0]
    period = float(np.mean(np.diff(rises)))
    highs = [f - r for r in rises for f in clock_edges[(clock_sense < 0) & (clock_edges > r)][:1]]
    shift = (grid_phase(clock_edges) - phase + UI / 2) % UI - UI / 2
    print(f"clock_period_ps = {period * 1e12:.2f}")
    print(f"clock_duty_pct = {100 * np.mean(highs) / period:.2f}")
    print(f"clock_to_data_edge_ps = {shift * 1e12:.1f}")

    # SUPPLY POWER
    start, stop = txdrive.first_capture(2), txdrive.first_capture(WORDS - 1)
    lane_power = energy.average_power(time, -w["i(vtx)"], vdd, start, stop)
    clock_power = energy.average_power(time, -w["i(vfwd)"], vdd, start, stop)
    print(f"lane_power_mw = {lane_power * 1e3:.3f}")
    print(f"clkfwd_power_mw = {clock_power * 1e3:.3f}")
    print(f"tx_power_mw = {(lane_power + clock_power) * 1e3:.3f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
