import numpy as np

from plux import energy, prbs, spice, txdrive, wave
from plux.txdrive import UI

LEAVES = ["tspc_dff", "tx_clkbuf", "tx_inv", "tx_buf", "tx_mux2", "tx_nand3", "tx_ser_out", "sst_segment",
          "tx_xor2", "pad_esd"]
ASSEMBLIES = ["tx_mux8to4", "tx_ser4to1", "tx_sst", "tx_lane", "tx_clkfwd"]

WORDS = 14
SKIPPED_WORDS = 1
LINE_DELAY = 19e-12  # 3 mm of package trace at about 6.3 ps/mm
PROBES = ["v(pad)", "v(fwdpad)", "i(vtx)", "i(vfwd)"]


class PadError(ValueError):
    pass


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


# RUN AND MEASURES

def run(folder, vdd):
    """The PRBS-7 bits sent and the waveforms of their run."""
    bits = prbs.prbs(7, 8 * WORDS)
    spice.run(deck(folder, bits, vdd), folder, "tx_lane")
    return bits, wave.read(folder / "tx_lane.txt", PROBES)


class Pad:
    """Data at the victim's pad against the bits sent: edges, latency, the bits read back and their errors."""

    def __init__(self, time, pad, bits, vdd):
        # Bit edges sit on one phase of the UI grid, and the whole-UI part is the one that matches the PRBS.
        self.time, self.pad = time, pad
        self.mid = 0.75 * vdd
        edges, sense = crossings(time, pad, self.mid)
        late = edges > txdrive.first_capture(SKIPPED_WORDS)
        if late.sum() < 20:
            raise PadError("too few data edges at the pad")
        self.edges, self.sense = edges[late], sense[late]
        self.phase = grid_phase(self.edges) % UI
        self.sent = np.array(bits[8 * SKIPPED_WORDS:])
        best = None
        for whole in range(2, 12):
            latency = self.phase + whole * UI
            errors = int(np.sum(sample_bits(time, pad, self.mid, latency) != self.sent))
            if best is None or errors < best[1]:
                best = (latency, errors)
        self.latency, self.errors = best
        self.measured = sample_bits(time, pad, self.mid, self.latency)

    def levels(self):
        """Median settled pad level of the zeros and of the ones."""
        settled = np.interp(np.array([txdrive.first_capture(k) + self.latency + (b + 0.5) * UI
                                      for k in range(SKIPPED_WORDS, WORDS) for b in range(8)]), self.time, self.pad)
        return float(np.median(settled[self.sent == 0])), float(np.median(settled[self.sent == 1]))

    def transition(self, low, high, sense):
        """Mean 20 to 80 % time of the rising (sense 1) or falling (sense -1) edges."""
        return transition_time(self.time, self.pad, self.edges[self.sense == sense], low, high)

    def edge_spread(self):
        spread = (self.edges - txdrive.first_capture(0) - self.phase + UI / 2) % UI - UI / 2
        return np.ptp(spread)

    def clock(self, forwarded):
        """Period, duty cycle in % and the edge shift against the data edges of the forwarded clock."""
        clock_edges, clock_sense = crossings(self.time, forwarded, self.mid)
        keep = clock_edges > txdrive.first_capture(SKIPPED_WORDS)
        clock_edges, clock_sense = clock_edges[keep], clock_sense[keep]
        rises = clock_edges[clock_sense > 0]
        period = float(np.mean(np.diff(rises)))
        highs = [f - r for r in rises for f in clock_edges[(clock_sense < 0) & (clock_edges > r)][:1]]
        shift = (grid_phase(clock_edges) - self.phase + UI / 2) % UI - UI / 2
        return period, 100 * np.mean(highs) / period, shift


def supply_power(waves, vdd):
    """Average power of the lane and of the forwarded clock over the words after the first two."""
    start, stop = txdrive.first_capture(2), txdrive.first_capture(WORDS - 1)
    lane = energy.average_power(waves["time"], -waves["i(vtx)"], vdd, start, stop)
    clock = energy.average_power(waves["time"], -waves["i(vfwd)"], vdd, start, stop)
    return lane, clock
