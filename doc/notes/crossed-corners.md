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

wire_scale stays at 1 and every run uses seed 1. Every figure below comes from the schematic. Hand runs reach
the crossings with PLUX_CORNER set to x1, x2, x3h, x3c or x4.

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
- After the fixes below, the slicer and clock benches and rx_input were run again on the changed cells, by hand
  with PLUX_CORNER set (build/cross/hand, build/cross/rx) and by `make crossed` (build/crossed). The delay stage,
  transmitter and tap tables are from the first runs, since none of their cells changed.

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

Run: `python3 bench/rx_input.py` by hand with PLUX_CORNER set, loaded by dl_stage and tap_cell, with Rbias at
22 kΩ (below). X3h was also run as the row rx_gain_match_fast_passives (`signoff sim signoff/plux.toml rx_input
--corner ss_hot`), with the same figures.

| crossing | gain low / high | mismatch (limit 10%) | compression low / high (limit 1 dB) | bandwidth | output CM | verdict |
|---|---|---|---|---|---|---|
| X1 | 0.619 / 0.597 | 3.59% | 0.08 / 0.18 dB | 71 GHz | 0.570 V | met |
| X2 | 0.575 / 0.537 | 6.92% | 0.09 / 0.41 dB | 93 GHz | 0.521 V | met |
| X3h | 0.586 / 0.536 | 8.91% | 0.25 / 0.37 dB | 95 GHz | 0.510 V | met, 1.09 points to spare |
| X3c | 0.628 / 0.583 | 7.44% | 0.32 / 0.20 dB | 106 GHz | 0.509 V | met |
| X4 | 0.625 / 0.610 | 2.44% | 0.01 / 0.19 dB | 70 GHz | 0.576 V | met |

The first runs, with Rbias at 20 kΩ, gave a mismatch of 5.03, 9.92, 12.09, 9.68 and 3.90% at X1 to X4 in that
order, and the locked corners gave 5.50% at tt, 9.46% at ss_hot, 6.47% at ss_cold and 4.67% at ff_cold. With
22 kΩ the locked corners give 3.86, 6.78, 4.89 and 3.09%. The incremental compression at the upper crosstalk peak
(not a row) is 1.26 dB at X3h, against 1.75 dB before.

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
| X1 | -0.49 ps | 52.2 ps | 97.5 ps | 1.36 / 1.55 / 2.00 ps | met, range 35.0 ps and step 1.00 ps to spare |
| X2 | -0.42 ps | 46.9 ps | 79.5 ps | 1.09 / 1.26 / 1.70 ps | met, range 17.0 ps and step 1.30 ps to spare |
| X3h | -0.21 ps | 62.1 ps | 106.4 ps | 1.40 / 1.69 / 2.45 ps | met, range 43.9 ps and step 0.55 ps to spare |
| X3c | -0.35 ps | 56.4 ps | 96.4 ps | 1.34 / 1.53 / 1.95 ps | met, range 33.9 ps and step 1.05 ps to spare |
| X4 | -0.67 ps | 40.0 ps | 72.8 ps | 1.00 / 1.16 / 1.40 ps | met, range 10.3 ps and step 1.60 ps to spare |

X1 and X3c are from `make crossed` on the changed cells, the other rows from the first runs (the slicers are only
a clock load here). At both crossings the clock deck now starts from the supply ramp. The delay deck finds its DC
solution at X1 and starts from the ramp at X3c. The narrowest range (X4, 72.8 ps) and the largest step (X3h, 2.45
ps) stay inside the locked corners' figures (68.0 ps at ff_cold, 2.55 ps at ss_hot).

## Slicers

Run: `python3 bench/slicer.py`, one nominal slicer with its DACs and latch, with the neutralisation capacitors
(below). X1 and X3c come from `make crossed`, the other crossings from hand runs with PLUX_CORNER set.

| crossing | resolves ±5 mV | slicer / latch clock to q | trim step (at most 3 mV) | trim span (at least ±40 mV) | level step (2.0 to 3.0 mV) | verdict |
|---|---|---|---|---|---|---|
| X1 | yes | 14.09 ps / 33.25, 26.51 ps | 2.089 mV | -66.91 / +64.72 mV | 2.594 mV | met, one deck from the supply ramp |
| X2 | yes | 13.68 ps / 32.25, 25.92 ps | 2.272 mV | -73.05 / +70.11 mV | 2.877 mV | met, level step 0.12 mV to spare |
| X3h | yes | 18.00 ps / 42.63, 34.32 ps | 2.192 mV | -70.05 / +68.05 mV | 2.732 mV | met |
| X3c | yes | 15.80 ps / 37.98, 30.47 ps | 1.916 mV | -61.28 / +59.42 mV | 2.503 mV | met |

The latch clock to q is given for a rising and a falling output. The level step is the mean over codes 0 to 127.
The first level step alone is 3.30 mV at X2 and 3.06 mV at X3h (2.97 mV at ss_hot), and the mean over the
lower half is 3.04 mV at X2, above the 3.0 mV that the mean is held to. Without the dummies' kick through the bench's 300 Ω source the
level step is larger than in the first runs (2.449 mV at X2 then), as at the locked corners (Slicer kickback at
the summing node). The capacitors slow the slicer by up to 0.7 ps.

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

## Operating point of the slicer and clock decks

In the first runs three decks stopped at the operating point: the slicer's first trim deck (trim -32) and
rx_clock's delay deck (code 0) at X1, and the slicer's first level deck (level 127) at X3c. Dynamic gmin, true
gmin and source stepping failed, the transient operating point ended with "timestep too small", and every node
voltage read NaN. The singular-matrix warnings before that named the internal drain node (#di) and the thermal
node (#t) of Nntp and Nntn in slicer_sa.

Nntp and Nntn were the kickback dummies, PMOS devices with drain and source on the opposite drain node. Their
Vds is zero by construction and they carry no channel current, so those internal nodes are held only by the
model's near-zero terms. We checked it on the failing decks themselves, operating point only (build/cross/exp):

| deck | dummies as drawn | dummies removed | 0.08 fF capacitors |
|---|---|---|---|
| X1 slicer deck, trim -32, input -65.5 mV | fails, singular at Nntp#di | converges | converges |
| X1 delay deck, code 0 | fails, singular at Nntp#t in xsa_odd | converges | converges in the full run |

In a loop of 401 DC solutions of the X1 slicer deck (trim -32, input -100 to +100 mV in 0.5 mV steps), ngspice
gave 218 singular-matrix warnings, every one at a dummy node. Without the dummies it gave one, at a trim DAC
switch. The dummies are now metal capacitors from each input to the opposite drain node, 0.16 fF times
cap_scale, the value with the least kickback in the quiet lane (Slicer kickback at the summing node). The table's
checks were made with 0.08 fF, the first value tried, and every figure above with 0.16 fF.

Two decks at X1 still failed after that, the slicer's level deck at code 127 (input +329.5 mV) and rx_clock's
clock deck at code 32, now with no singular-matrix warning. The failure is tied to no block and no supply.
Removing any one of the latch, its loads, the level DAC, the trim DAC or the slicer from the failing level deck
lets it converge. The clock deck's DC solution, swept over the supply from 0.665 to 0.735 V in 5 mV steps with
the X1 models, temperature and passives, fails at 0.665, 0.680 and 0.735 V and converges at the other 12 points.
Both decks hold nodes with no stable or no well-held DC state while the clock stands still:

- the SR latch in hold settles at its metastable point, q and qb both at 0.368 V with 40 µA through it at X1,
- the slicer's tail nodes sit at about 0.26 V, below both input gates, held only by leakage,
- in the clock deck, the weak cross-coupled pair of cml2cmos at its trip point and the TSPC loops of rx_div
  (Lane operating point at ss_hot).

Newton steps from such points are not limited inside the kit's BSIM-CMG, and once one evaluation returns NaN
every later one does. Solver settings help by chance only. rshunt=1e12 let the failing level deck converge but
left one of the 15 supply points of the clock deck failing.

slicer.py and rx_clock.py now fall back to a supply-ramp start when the DC solution is not found, as the lane deck
does. The deck runs again from ngspice's transient operating point with every node at zero, the supplies ramp up
in 500 ps with 1 ps steps, and the circuit rests before the clock starts. The slicer rests 15 ns, ten times the
1.44 ns of refp and refn with passives at 1.2, and the clock path 30 ns, ten times the 2.9 ns of the cml2cmos gate
bias. The failed attempt stays in the run folder as NAME_dc.sp and NAME_dc.log, and the bench says on stderr which
deck used the ramp. In the runs above the ramp was used by one slicer deck at X1 and by the clock deck at X1, and
by the clock and delay decks at X3c. The clock decks' duty errors from the ramp (-0.485 ps at X1, -0.35 ps at X3c)
match those from the DC solutions of the first runs (-0.49 and -0.35 ps), and the X3c delay figures match theirs
within 0.05 ps. The slicer bench at ss_hot and ff_cold found every DC solution, so the fallback leaves its figures
there alone. rx_clock was not run at the locked corners.

Both benches now start through the common start of every deck (note on the operating point of every deck),
in which this fresh run from the supply ramp is the last attempt, after a ramp in the first run.

The slicer and clock benches have no row in the configuration, so `make crossed` holds these two crossings. It
runs both benches at X1 and X3c, writes build/crossed/CORNER-slicer.log and CORNER-clock.log, and stops at the
first failure. It takes about 36 minutes on one core.

## Gain match with fast passives

rx_input missed rx_gain_match at X3h (12.09%). Its core current is Vgs/Rbias, so it follows 1/res_scale while
the load drop and the gain ratio do not. With passives at 0.8 the line device and the tails run at about half as
much current again as at ss_hot, and the low-level gain rises while the high-level gain falls. Rbias went from
20 to 22 kΩ, which lifts the output common mode by about 17 mV and gives the line device more Vds at the top of
the swing. The sweep behind the choice, and the costs in gain (2%), bandwidth (4%) and common mode, are in
rx_input linearity at the top of the line swing. The configuration now holds the crossing as the row
rx_gain_match_fast_passives (ss_hot with res_scale and cap_scale at 0.8), 8.91% against 10%.

## Still open

- dl_stage meets its delay everywhere, but its output common mode lies outside the plan's 0.45 to 0.50 V at
  four of five crossings (0.402 V at X2, 0.530 V at X1), and its gain falls to 0.86 at X3c.
- The through gain of the canceller falls to 0.87 at X3h (2.78 at X4). Tap reach holds as a ratio, but the
  absolute signal at the summing node follows the passives.
- rx_input's output common mode now lies 9 to 18 mV above the plan's window at ss, and the tap cells on the
  neighbours' rx_input see it. The lane and canceller were not run with the new bias.
- The first level step of the slicer is 3.30 mV at X2 and 3.06 mV at X3h, against the 3.0 mV that the mean is
  held to.

## Not run

- rx_clock's word and setup-and-hold parts, at every crossing, and its clock and delay parts at X2, X3h and X4
  on the changed cells.
- The seeded part of tap_weight at every crossing.
- The slicer bench at X4 with the final 0.16 fF capacitors.
- The seeded slicer_offset at any crossing, and sum_offset, canceller, model and lane, which were not part of
  this set.

## On the repaired bias

After the bias repair for the slow-hot corner (constant-gm rx_input and tap_bias, dl_stage's common-mode loop,
the boosted summer, the slicers' source at the summer's 725 Ω), `make crossed` was run once on commit 4c37484 and
the rx_input crossing by `signoff sim signoff/plux.toml rx_input --corner ss_hot --at res_scale=0.8 --at
cap_scale=0.8`, schematic. The clock bench's receiver stand-in now sits at rx_input's output common mode
(VDD − 0.15 V) behind 1220 Ω × res_scale.

| crossing | slicer trim step | trim span | level step | clock duty error | delay range | largest delay step | verdict |
|---|---|---|---|---|---|---|---|
| X1 | 2.138 mV | −68.45 / +66.22 mV | 2.510 mV | −0.47 ps | 97.5 ps | 2.00 ps | met |
| X3c | 1.944 mV | −62.12 / +60.36 mV | 2.353 mV | −0.34 ps | 96.4 ps | 1.95 ps | met |

The clock path moved by no more than 0.03 ps. The slicer steps moved by up to 0.15 mV, from the summing node's
lower source resistance. rx_input's gain mismatch with slow transistors hot and passives at 0.8 is 7.69 % (8.91 %
before), and hand runs of the rx_input bench gave 2.88, 6.69, 4.50 and 2.74 % at X1, X2, X3c and X4 (3.59, 6.92,
7.44 and 2.44 % before, note on rx_input on a constant-gm bias). The delay stage, transmitter and tap tables above
were not run again on the new cells.
