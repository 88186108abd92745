#!/usr/bin/env python3
"""tx_lane and tx_clkfwd at one corner: PRBS-7 words in, bits, edges, clock and supply power at the pad."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import spice, tx_lane  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else spice.ROOT / "build" / "tx" / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_params()
    vdd = corner["vdd"]
    bits, waves = tx_lane.run(folder, vdd)

    # LATENCY
    try:
        pad = tx_lane.Pad(waves["time"], waves["v(pad)"], bits, vdd)
    except tx_lane.PadError as error:
        print(error, file=sys.stderr)
        return 1
    print("sent     " + "".join(map(str, pad.sent)))
    print("measured " + "".join(map(str, pad.measured)))
    print(f"latency_ps = {pad.latency * 1e12:.1f}")
    print(f"bits_compared = {len(pad.sent)}")
    print(f"bit_errors = {pad.errors}")

    # PAD EDGES
    low, high = pad.levels()
    print(f"pad_low_v = {low:.4f}")
    print(f"pad_high_v = {high:.4f}")
    print(f"pad_rise_ps = {pad.transition(low, high, 1) * 1e12:.1f}")
    print(f"pad_fall_ps = {pad.transition(low, high, -1) * 1e12:.1f}")
    print(f"data_edge_spread_ps = {pad.edge_spread() * 1e12:.1f}")

    # FORWARDED CLOCK
    period, duty, shift = pad.clock(waves["v(fwdpad)"])
    print(f"clock_period_ps = {period * 1e12:.2f}")
    print(f"clock_duty_pct = {duty:.2f}")
    print(f"clock_to_data_edge_ps = {shift * 1e12:.1f}")

    # SUPPLY POWER
    lane_power, clock_power = tx_lane.supply_power(waves, vdd)
    print(f"lane_power_mw = {lane_power * 1e3:.3f}")
    print(f"clkfwd_power_mw = {clock_power * 1e3:.3f}")
    print(f"tx_power_mw = {(lane_power + clock_power) * 1e3:.3f}")
    return 1 if pad.errors else 0


if __name__ == "__main__":
    sys.exit(main())
