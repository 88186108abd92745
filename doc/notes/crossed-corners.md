# Blocks at crossed corners

The four locked corners pair slow transistors with slow passives and fast with fast, at the supply and
temperature that load each block most. The specification allows other pairings, because the supply spreads
±5%, the temperature runs from 0 to 105 °C and the ideal resistors and capacitors spread ±20% on their own.
We ran the shortest bench of each block once at five crossings, outside CI, to see where a block stops
working or misses a row that holds at the locked corners.

| crossing | process | VDD | temperature | res_scale, cap_scale |
|---|---|---|---|---|
| X1, slow and cold at high supply | ss | 0.735 V | 0 °C | 1.2 |
| X2, fast and hot at low supply | ff | 0.665 V | 105 °C | 0.8 |
| X3h, slow transistors, fast passives, hot | ss | 0.665 V | 105 °C | 0.8 |
| X3c, slow transistors, fast passives, cold | ss | 0.665 V | 0 °C | 0.8 |
| X4, fast transistors, slow passives | ff | 0.735 V | 0 °C | 1.2 |

wire_scale stays at 1 and every run uses seed 1. Every figure below comes from the schematic.

## How the runs were made

- delay_stage and rx_input ran through `signoff sim signoff/plux.toml BENCH --corner C --at NAME=VALUE`, from
  the locked corner of the same process with the differing names set by repeated `--at` options (X1 from
  ss_cold with vdd, X2 from ff_cold with vdd and temp, X3h and X3c from ss_hot and ss_cold with res_scale and
  cap_scale, X4 from ff_cold with res_scale and cap_scale). The header in each run folder shows the values
  that reached the deck.
- The other benches were run by hand with SIGNOFF_HEADER pointing at a header of the same form (the kit's SS
  or FF card, `.temp`, the four parameters and `.option seed=1`) and SIGNOFF_NETLIST at the cells that the
  script lists, concatenated.
- tap_weight ran its nominal part only (no seeds), from a copy of the script with an empty seed list.
- rx_clock ran its `clock` and `delay` parts only. The word and setup-and-hold parts take several minutes
  each and were not run.
- `--corner` applies every row at the chosen corner, so the typical-only row stage_delay_typical is printed
  as missed in these runs. It does not apply and is left out below.

## Delay stage

Run: `signoff sim ... delay_stage`, five stages loaded as in the canceller. Stage order a1, a2, b1, b2, v.
The output common mode is that of stage a1, from the operating point in the run's log. Its 0.45 to 0.50 V
window is the plan's, not a row.

| crossing | stage delay (ps) | margin to 14 to 45 ps | small-signal gain | output CM (V) | verdict |
|---|---|---|---|---|---|
| X1 | 40.56, 40.06, 40.56, 40.06, 39.95 | 4.44 ps | 1.007 | 0.530 | met |
| X2 | 21.34, 21.44, 21.34, 21.44, 21.29 | 7.29 ps | 1.047 | 0.402 | met |
| X3h | 21.67, 21.77, 21.67, 21.77, 21.54 | 7.54 ps | 0.895 | 0.413 | met |
| X3c | 21.06, 21.14, 21.06, 21.14, 20.95 | 6.95 ps | 0.862 | 0.460 | met |
| X4 | 39.78, 39.24, 39.78, 39.24, 39.33 | 5.22 ps | 1.198 | 0.522 | met |

The delay follows the passives almost alone (about 40 ps at 1.2, 21 ps at 0.8), so the locked ss corners
(40.9 ps at ss_hot in the datasheet) stay the slow bound. The gain spreads from 0.86 to 1.20, against 0.96 to
1.04 over the locked corners. The common mode leaves the plan's window on both sides.

## Receiver input stage

Run: `signoff sim ... rx_input`, loaded by dl_stage and tap_cell.

| crossing | gain low / high | mismatch (limit 10%) | compression low / high (limit 1 dB) | bandwidth | output CM | verdict |
|---|---|---|---|---|---|---|
| X1 | 0.633 / 0.602 | 5.03% | 0.12 / 0.26 dB | 74 GHz | 0.553 V | met |
| X2 | 0.591 / 0.536 | 9.92% | 0.13 / 0.57 dB | 98 GHz | 0.505 V | met, 0.08 points to spare |
| X3h | 0.606 / 0.537 | 12.09% | 0.34 / 0.50 dB | 98 GHz | 0.494 V | rx_gain_match missed by 2.09 points |
| X3c | 0.650 / 0.590 | 9.68% | 0.42 / 0.26 dB | 109 GHz | 0.492 V | met, 0.32 points to spare |
| X4 | 0.639 / 0.615 | 3.90% | 0.03 / 0.30 dB | 74 GHz | 0.560 V | met |

The incremental compression at the upper crosstalk peak (not a row) reaches 2.32 dB at X2 and 1.75 dB at X3h.
For comparison, the same bench at the locked corners on the same cells gives a mismatch of 5.50% at tt,
9.46% at ss_hot, 6.47% at ss_cold and 4.67% at ff_cold (`signoff sim ... rx_input --corner C`). At ss hot,
fast passives therefore add 2.6 points to the mismatch and take it over the limit.

## Transmitter

Run: `python3 bench/tx_lane.py` by hand, PRBS-7 into 150 fF of pad and a 50 Ω line terminated to VDD. The
clock-to-q of tspc_dff comes from a separate hand deck of three flops in a chain at 8 GHz (clock with 15 ps
edges behind 50 Ω, data through 200 Ω changing mid-period), read on the middle flop.

| crossing | bits, errors | pad rise / fall (20 to 80%) | forwarded clock period / duty | TX power | tspc clock to q, rise / fall | verdict |
|---|---|---|---|---|---|---|
| X1 | 104, 0 | 9.1 / 10.1 ps | 124.99 ps / 50.04% | 1.59 mW | 9.25 / 9.82 ps | works |
| X2 | 104, 0 | 8.5 / 10.6 ps | 125.00 ps / 49.89% | 1.25 mW | 7.89 / 8.51 ps | works |
| X3h | 104, 0 | 10.1 / 13.3 ps | 124.99 ps / 52.33% | 0.81 mW | 10.37 / 11.59 ps | works |
| X3c | 104, 0 | 8.5 / 10.9 ps | 125.00 ps / 52.09% | 0.67 mW | 10.21 / 10.95 ps | works |
| X4 | 104, 0 | 8.1 / 8.6 ps | 125.00 ps / 48.63% | 2.25 mW | 7.14 / 7.25 ps | works |

The flop deck gives 8.55 / 8.98 ps at tt and 10.37 / 11.59 ps at ss_hot, about 1 ps below the figures in the
note TSPC flop too slow at ss hot. The 15 ps limit is met at every crossing with about 3 ps to spare.
tspc_dff holds no scaled passive, so X3h reads exactly as ss_hot. The forwarded clock's duty cycle moves to 52.3% with slow
transistors and fast passives, close to the 52.9% of the first tx_clkfwd. No row covers the duty cycle.

The pad level at the bit centre of an isolated one sits up to 40 mV above VDD at X2, X3h and X3c, because
the edge overshoot from the line's round trip (38 ps) has not settled half a UI after the edge. The pad
settles at VDD within one more UI. No row covers it.

## Clock path

Run: `python3 bench/rx_clock.py clock delay` by hand. The cml2cmos duty-cycle error is on ck. The clk_delay
range is held to at least 62.5 ps and its largest step to at most 3 ps at every crossing.

| crossing | cml2cmos duty error (within 2 ps) | clk_delay at code 0 | range | step min / mean / max | verdict |
|---|---|---|---|---|---|
| X1 | -0.49 ps | no result | no result | no result | fails: the delay deck's operating point does not converge |
| X2 | -0.42 ps | 46.9 ps | 79.5 ps | 1.09 / 1.26 / 1.70 ps | met, range 17.0 ps and step 1.30 ps to spare |
| X3h | -0.21 ps | 62.1 ps | 106.4 ps | 1.40 / 1.69 / 2.45 ps | met, range 43.9 ps and step 0.55 ps to spare |
| X3c | -0.35 ps | 56.4 ps | 96.4 ps | 1.34 / 1.53 / 2.00 ps | met, range 33.9 ps and step 1.00 ps to spare |
| X4 | -0.67 ps | 40.0 ps | 72.8 ps | 1.00 / 1.16 / 1.40 ps | met, range 10.3 ps and step 1.60 ps to spare |

At X1 the clock deck (code 32) converges and gives the duty error, but the delay deck, which starts at code 0,
stops at its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all fail, with a
singular matrix reported at an internal node of Nntp in the odd slicer (`xsa_odd`). The transient ends
with "timestep too small" on the cml2cmos input node (`inp`). The bench exits non-zero. The narrowest range (X4, 72.8 ps) and the largest
step (X3h, 2.45 ps) stay inside the locked corners' figures (68.0 ps at ff_cold, 2.55 ps at ss_hot).

## Slicers

Run: `python3 bench/slicer.py` by hand, one nominal slicer with its DACs and latch.

| crossing | resolves ±5 mV | slicer / latch clock to q | trim step (at most 3 mV) | trim span (at least ±40 mV) | level step (2.0 to 3.0 mV) | verdict |
|---|---|---|---|---|---|---|
| X1 | yes | 13.51 ps / 32.68, 25.95 ps | no result | no result | no result | fails: operating point at trim -32 does not converge |
| X2 | yes | 13.53 ps / 32.10, 25.77 ps | 2.188 mV | -70.14 / +67.72 mV | 2.449 mV | met, trim step 0.81 mV, span 27.7 mV and level step 0.45 mV to spare |
| X3h | yes | 17.69 ps / 42.32, 34.02 ps | 2.113 mV | -67.38 / +65.75 mV | 2.414 mV | met, trim step 0.89 mV, span 25.8 mV and level step 0.41 mV to spare |
| X3c | yes | 15.43 ps / 37.61, 30.10 ps | 1.863 mV | -59.59 / +57.78 mV | no result | fails: operating point at level 127 does not converge |
| X4 | yes | 10.57 ps / 25.25, 19.97 ps | 2.083 mV | -66.53 / +64.67 mV | 2.288 mV | met, trim step 0.92 mV, span 24.7 mV and level step 0.29 mV to spare |

The latch clock to q is given for a rising and a falling output. The level step is the mean over codes 0 to
127. The first level step alone is 3.25 mV at X2, above the 3.0 mV that the mean is held to.

## Taps

Run: nominal part of `bench/tap_weight.py` by hand, all six taps over codes -31 to +31.

| crossing | non-monotonic steps | reach +/- of through (at least 0.35) | smallest step, of mean | through gain | summing-node CM | verdict |
|---|---|---|---|---|---|---|
| X1 | 0 | 0.4565 / 0.4565 | 0.999 | 2.235 | 0.296 to 0.297 V | met, reach 0.107 to spare |
| X2 | 0 | 0.4566 / 0.4566 | 0.997 | 1.269 | 0.281 to 0.284 V | met, reach 0.107 to spare |
| X3h | 0 | 0.4562 / 0.4562 | 0.999 | 0.872 | 0.264 to 0.269 V | met, reach 0.106 to spare |
| X3c | 0 | 0.4561 / 0.4561 | 1.000 | 1.286 | 0.251 to 0.255 V | met, reach 0.106 to spare |
| X4 | 0 | 0.4568 / 0.4568 | 0.999 | 2.781 | 0.301 to 0.303 V | met, reach 0.107 to spare |

The reach is a ratio of tap to through current and holds everywhere. The through gain itself, from the
dl_stage output to the summing node, spreads by a factor of 3.2 and follows the passives (2.2 to 2.8 at 1.2,
0.87 to 1.29 at 0.8). The seeded part of the bench was not run at any crossing.

## Failures

- rx_input misses rx_gain_match at X3h: 12.09% against at most 10%, where ss_hot itself gives 9.46%. The gain
  on the settled high level falls to 0.537 while the low level keeps 0.606. The likely cause is the line
  device, which is nearest to triode at the top of the tap swing at ss hot. With the passives at 0.8 the
  mismatch grows, and the cause has not been traced further. X2 (9.92%) and X3c (9.68%) pass with almost
  nothing to spare.
- rx_clock's delay deck does not reach an operating point at X1, so clk_delay has no range or step there. The
  clock deck at the same crossing converges.
- slicer.py stops at X1 in the first trim deck (trim code -32): gmin and source stepping fail with a singular
  matrix at an internal node of Nntp in slicer_sa, and the transient ends with "timestep too small".
  Resolution and clock-to-q were measured before it. The same deck converges at X4.
- slicer.py stops at X3c in the level search, in its first deck at level code 127, with the same singular
  matrix (at Nntn) and "timestep too small". Resolution, timing and the trim figures were measured before it
  and meet their rows.
- Both X1 decks converge at ss_cold, which differs from X1 only in its supply (0.665 V). We ran the delay deck
  again up to 10 ps and the failed slicer deck whole with the ss_cold header. Both find the operating point
  after dynamic gmin stepping (the slicer deck on the way reports a singular matrix at Nntn), while the delay
  deck with the X1 header fails again in the same way.
- The three failures point at the same device. Nntp and Nntn in slicer_sa are PMOS devices with drain and source
  on one net (kickback neutralisation), so their internal nodes are held only through the device itself.
  This is the likely cause and has not been confirmed by a change to the cell.
- dl_stage meets its delay everywhere, but its output common mode lies outside the plan's 0.45 to 0.50 V at
  four of five crossings (0.402 V at X2, 0.530 V at X1), and its gain falls to 0.86 at X3c.
- The through gain of the canceller falls to 0.87 at X3h (2.78 at X4). Tap reach holds as a ratio, but the
  absolute signal at the summing node follows the passives.

## Not run

- rx_clock's word and setup-and-hold parts, at every crossing.
- The seeded part of tap_weight at every crossing.
- The seeded slicer_offset, sum_offset, canceller, model and lane benches, which were not part of this set.
