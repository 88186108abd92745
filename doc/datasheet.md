# Plux datasheet

Plux is one 16 Gb/s single-ended data slice of a die-to-die link, in ASAP7 at 0.7 V ±5% from 0 to 105 °C. The
transmitter serialises an 8-bit word at 2 GHz onto a 50 Ω SST driver and forwards an 8 GHz clock on its own trace.
The receiver cancels the far-end crosstalk of both neighbouring lanes with an analog transversal filter ahead of
four half-rate StrongARM slicers, and returns an 8-bit word at 2 GHz. Its controller calibrates the slicers, scans
the clock delay and adapts the six taps by itself.

Figures come from the schematic (hand-written ngspice netlists on the kit's BSIM-CMG cards, ideal resistors and
capacitors scaled by the corner, estimated wire loads of 0.15 fF local and 2 fF on nets that cross the canceller)
or from the link model, and each table says which. No layout exists. Runs named `signoff run` are one
`signoff run signoff/plux.toml` of the whole configuration. Runs named `signoff sim ... --corner X` are
`signoff sim signoff/plux.toml BENCH --corner X`, and runs named by a script were made with `PLUX_CORNER` set to
the corner.

## Lane

The whole lane on transistors: three `tx_lane` copies (victim and both neighbours on a bench supply), the coupled
channel with pads, and the receiver with the canceller, slicers, demuxes and clock path. The victim sends PRBS-7,
the neighbours PRBS-9 and PRBS-11, and 127 bits are compared after a lead-in of two words (152 bits simulated).
The lane bench (`bench/link.py lane`) first characterises the blocks at its corner, trains the controllers on the
link model and runs the deck on the codes they found. At ss_hot the deck starts from a supply ramp, because the
TSPC dividers have no DC operating point there with the clocks held.

Run: `signoff run`, schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS-7 errors of 127 | 0 | 55 | 0 | 0 | 0 |
| eye height at the slicer input | 156.93 mV | 67.74 mV | 136.63 mV | 186.75 mV | at least 50 mV |
| eye height from the model, same bits and codes | 177.19 mV | 84.15 mV | 147.75 mV | 200.23 mV | |
| model against lane | 12.91 % | 24.22 % | 8.14 % | 7.22 % | within 20 % |
| energy | 1.198 pJ/bit | 0.944 pJ/bit | 0.880 pJ/bit | 1.612 pJ/bit | at most 1.8 pJ/bit at tt (stretch 1.2) |
| neighbour edges in the window, A / B | 67 / 59 | 67 / 59 | 67 / 59 | 68 / 58 | at least 50 |
| neighbour edge offset, A / B | -0.007 / -0.003 UI | -0.011 / +0.001 UI | -0.009 / -0.001 UI | -0.005 / -0.004 UI | within 0.1 UI |

At ss_hot the lane makes 55 errors in 127 bits while the summing node's eye at the slicers' own sampling instants
is 67.7 mV, so the decisions are lost after the summing node (slicers, latches or word path at 105 °C). The
cause is not found yet. The model's eye is 24 % above the lane's there, against 20 %.

The eye with the taps at zero and on the trained codes at tt is plotted in `doc/img/lane_eyes.png`
(`bench/plot_eyes.py --codes` with the codes that the tt lane run trained).

## Training and codes

The controllers are trained on the link model at each corner, in the order CAL, SCAN, ALIGN, ADAPT and RESCAN
(`doc/logic.md`). The slicers in the model carry the offsets of a seeded slicer run (seed 7), so CAL has real work.
Run: the lane runs of `signoff run` for the taps, and `make logic` on the characterised files of the same cells
(`tests/cases/model_<corner>.params`) for the clock delay, offsets and flags.

| control | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| taps A (0, 1, 2) | +8, -6, -3 | +6, -5, -2 | +5, -4, -2 | +12, -6, -5 |
| taps B (3, 4, 5) | +9, -6, -3 | +6, -5, -2 | +6, -4, -2 | +13, -7, -4 |
| clock delay (data phase) | 41 | 23 | 28 | 56 |
| neighbour offsets found, A / B | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| flags | none | none | none | none |

The lane's slicers carry no mismatch while their trims come from CAL on the seeded offsets, so each threshold in
the lane sits off by up to about 19 mV. The codes of a tap pair on each line are close to equal and opposite, as
a derivative through the delay stage needs (`doc/notes/lane-crosstalk-timing.md`). A training trace at tt is
plotted in `doc/img/model_training_trace.png`.

| control | width | format |
|---|---|---|
| tap code, each of 6 | sign + 5 bits | sign on `sign`/`signb`, magnitude on code0..code4 |
| slicer trim, each of 4 | 6 bits | two's complement, a positive code raises the threshold |
| error level, even and odd | 7 bits | unsigned |
| clock delay | 6 bits | unsigned, delay rises with code |
| TX segments and mid | 8 + 1 bits | all segments on, mid low in mission |

## Canceller

The canceller bench holds the victim quiet, low and then high, while both neighbour `tx_lane` copies send PRBS,
and takes the crosstalk as the difference from the same deck with the neighbours quiet
(`doc/notes/canceller-bench.md`). Run: `signoff run`, schematic, on the codes trained in the same run.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| peak reduction, victim low | 10.49 dB | 9.99 dB | 9.86 dB | 9.64 dB | |
| peak reduction, victim high | 8.45 dB | 6.73 dB | 8.59 dB | 12.33 dB | |
| peak reduction, worse level | 8.45 dB | 6.73 dB | 8.59 dB | 9.64 dB | at least 10 dB (stretch 16) |
| reduction at the sampling instants, worse level | 0.37 dB | 4.13 dB | 5.53 dB | -6.86 dB | |
| slicer kickback, 2-UI periodic part, peak to peak | 5.09 mV | 3.47 mV | 4.57 mV | 6.93 mV | |

The row is not met. The transistor residue is larger than the superposed characterised responses predict
(14.4 dB at tt), with an offset that follows the neighbours' activity. The ADAPT schedule of four phases a
quarter UI apart reaches 13.3 to 13.5 dB in the design study after rounding to codes.

## Link model

The model (`doc/model.md`) takes each corner's characterised responses and runs the Verilated controllers bit by
bit. The vertical opening is an estimate at 1e-12 from the ISI distribution with 1 mV rms noise and 0.02 UI rms
jitter, not a simulated error rate. Run: `signoff run`, model on the run's own characterisation.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| vertical opening at 1e-12, trained codes | 143.97 mV | 61.25 mV | 111.74 mV | 166.30 mV | at least 25 mV |
| vertical opening, taps at zero | 111.7 mV | 44.6 mV | 85.1 mV | 153.3 mV | |
| superposition check against a transistor PRBS run | 9.6 % | 12.4 % | 7.1 % | 8.3 % | |

The opening against the clock code at tt is plotted in `doc/img/model_opening_scan.png`. The superposition check
is the largest difference between a transistor run of the characterisation deck on PRBS and the superposed
responses, in percent of the run's largest excursion. The taps-at-zero openings come from the logic bench
(`make logic`).

## Logic

`rx_ctrl` and `tx_ctrl` pass Verilator's lint with `-Wall`, Icarus, and Yosys synthesis with no latch
(`make rtl-lint`, `make rtl-synth`). The logic bench trains them on the link model and checks 16 cases, and the
reset test checks every output after reset in Icarus. Run: `signoff run`.

| figure | value | limit |
|---|---|---|
| logic bench failures, of 16 cases | 0 | 0 |
| calibration failure flagged for an offset beyond the trim range | 1 case | at least 1 |
| range time-out flagged for coupling beyond ±0.35 | 1 case | at least 1 |
| unknown outputs after reset, of 178 output bits | 0 | 0 |

The planted logic fault (the LMS step taken with the error sign) fails 8 of the 16 cases.

## Blocks

### Channel (bench model)

Three coupled lines of 3 mm (15 RLGC sections each, skin and dielectric branches) and an uncoupled clock line of
equal loss. The pads are not part of the figures. Run: `signoff sim ... channel --corner tt`.

| figure | value | limit |
|---|---|---|
| victim insertion loss at 8 GHz, 50 Ω ports | 4.98 dB | 4.75 to 5.25 dB |
| FEXT peak, each neighbour, over the victim's far-end step | 0.1197 | 0.115 to 0.125 |
| clock line loss at 8 GHz | 5.00 dB | 4.75 to 5.25 dB |

The pulse response (62.5 ps, 10 ps edges) agrees with the inverse FFT of the channel's S21 to 0.02% of its peak
(`tests/test_channel.py`). The trace delay is about 34 ps and its impedance 57 Ω at 8 GHz, because the skin
inductance of a 5 dB trace adds to the external one (`doc/notes/channel-delay.md`). The channel is the project's own
model, and no standard is claimed.

### Transmitter

Run: `python3 bench/tx_lane.py` (PRBS-7 into 150 fF of pad and a 50 Ω line terminated to VDD).

| figure | tt | ss_hot |
|---|---|---|
| PRBS-7 bits at the pad against those sent | 104, no error | 104, no error |
| tspc_dff clock to q (limit 15 ps at ss hot) | 9.5 ps | 12.3 ps |
| pad rise / fall, 20 to 80% | 8.1 / 9.5 ps | 10.6 / 12.5 ps |
| forwarded clock period / duty cycle | 125.00 ps / 49.9% | 124.99 ps / 50.3% |
| TX power, tx_lane and tx_clkfwd, line current excluded | 1.40 mW | 1.28 mW |

### Receiver front end

`rx_term` splits the 50 Ω termination into 25 Ω + 25 Ω and the gate of `rx_input` taps the midpoint against
`rx_vref` (0.875 VDD). `rx_input` is a degenerated rvt pair with a split tail, and 22 fF across its 3.4 kΩ
degeneration places a zero near 2 GHz, about 9 dB of peaking that equalises the channel. All three data lines
and the forwarded clock use the same cell, so each neighbour's taps see the filtering that its crosstalk saw.
Run: `signoff run`, rx_input bench, loaded by the real `dl_stage` and `tap_cell`, schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| gain, line settled low / high | 0.624 / 0.590 | 0.599 / 0.545 | 0.644 / 0.603 | 0.633 / 0.604 | |
| gain mismatch | 5.50 % | 9.46 % | 6.47 % | 4.67 % | at most 10 % |
| compression to the crosstalk peak below low / above high | 0.12 / 0.29 dB | 0.19 / 0.47 dB | 0.24 / 0.21 dB | 0.07 / 0.30 dB | at most 1 dB |
| peaking | 9.0 dB | 8.6 dB | 9.8 dB | 8.4 dB | |
| current | 0.35 mA | 0.28 mA | 0.29 mA | 0.45 mA | |
| output common mode | 0.53 V | 0.50 V | 0.50 V | 0.56 V | |

Compression is the large-signal gain out to each crosstalk peak against the small-signal gain at mid level. The
slope at the upper peak falls further, by 1.25 to 1.81 dB (`rx_incremental_compression_high_db`, not a row). With
the peaking in place the bench's bandwidth figure no longer describes the stage.

### Delay stage

Cherry-Hooper stage: a degenerated gm pair into a shunt-feedback TIA, with explicit capacitors that set the delay
and a constant-gm bias that holds the gain. Run: `signoff run`, delay_stage bench, five stages loaded as in the
canceller, schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| stages A1, A2 (B1, B2 equal) | 29.91 / 29.73 ps | 41.54 / 41.11 ps | 41.07 / 40.58 ps | 20.63 / 20.66 ps | 14 to 45 ps, 28 to 35 ps at tt |
| victim stage | 29.62 ps | 40.90 ps | 40.43 ps | 20.60 ps | |
| small-signal gain | 1.003 | 1.015 | 0.961 | 1.044 | |

The output common mode is 0.416 V at ss_hot, below the plan's 0.45 to 0.50 V, because raising it there would cost
through gain (`doc/notes/dl-stage-common-mode.md`).

### Taps, through path and summer

Each tap is five binary-weighted Gilbert slices (8 rvt fins of tail a unit), with a dummy tail that keeps the fold
current constant as the code changes. `through_gm` is the same slice at 68 units, 2.2 times a tap's full scale, and
both carry twice the first cut's current at the same density. `sum_fold`'s fold sources are 448 fins with 22 Ω
source resistors, and its common-gate devices 128 fins. Run: `signoff run`, tap_weight bench (nominal and ten
seeds of 10 mV/√fin), schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| non-monotonic steps, all taps, nominal and seeds | 0 | 0 | 0 | 0 | 0 |
| reach, nominal, of through | ±0.4566 | ±0.4567 | ±0.4564 | ±0.457 | at least ±0.35 |
| weight of code 1, tap 0 | 0.01477 | 0.01518 | 0.01474 | 0.01475 | |
| smallest step over ten seeds, of the mean step | 0.79 | 0.68 | 0.83 | 0.80 | |
| through gain, dl_stage output to summing node | 2.009 | 1.335 | 2.061 | 2.187 | |
| summing-node common mode over codes | 0.283 to 0.285 V | 0.281 to 0.284 V | 0.265 to 0.267 V | 0.295 to 0.297 V | |

The tap bench drives the through input 0.21 V below VDD, so its ss_hot through gain (1.335) reads lower than the
1.44 of the summing-side deck at the delay stage's own common mode (`doc/notes/lane-eye-height.md`).

### Summing-node offset

The sum_offset bench seeds every device from the input stages to the slicers (ten seeds, 10 mV/√fin) and runs the
calibration search of CAL on each slicer (`doc/notes/sum-offset-bench.md`). Run: `signoff run`, schematic.

| figure | tt | ss_cold | aim |
|---|---|---|---|
| summing-node offset, sigma over ten seeds | 16.2 mV | 14.8 mV | at most 10 mV at ss (design review) |
| largest summing-node offset | 33.8 mV | 32.0 mV | |
| trim range, input-referred | 63.2 mV | 57.1 mV | at least ±40 mV |
| seeds that CAL brings within the trim range | 10 of 10 | 10 of 10 | every seed |

Run: `signoff sim ... sum_offset --corner tt` and `--corner ss_cold`. The bench carries no row, so `signoff run`
does not run it. The summing-node offset misses the 10 mV sigma aimed at, and the aim stands open in
`signoff/pending`.

### Slicers and DACs

PMOS-input StrongARM with a second pair for trim and threshold, evaluating on the falling edge of its clock, into a
NOR SR latch. Each input carries a 3-fin dummy on the opposite drain node, which cancels most of the clock
kickback at the summing node (7.7 to 2.3 mV peak to peak at tt in a quiet lane, `doc/notes/slicer-kickback.md`).
Run: `signoff run`, slicer_offset bench (20 seeds, a data and an error slicer each), schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest untrimmed / trimmed offset, 20 seeds | 26.9 / 2.31 mV | 29.4 / 2.06 mV | 25.6 / 2.19 mV | 26.9 / 3.06 mV | trimmed at most 10 mV |
| trim step, mean | 2.02 mV | 2.17 mV | 1.89 mV | 2.05 mV | at most 3 mV |
| trim span | -64.7 to +62.7 mV | -68.8 to +68.1 mV | -60.6 to +58.8 mV | -65.5 to +63.4 mV | at least ±40 mV |
| level step, mean | 2.31 mV | 2.48 mV | 2.30 mV | 2.28 mV | 2.0 to 3.0 mV |
| level with the trim at its top | 328 mV | 345 mV | 332 mV | 319 mV | at least 190 mV |

The bench's 300 Ω source does not scale with res_scale and its inputs carry no 2 fF wire load, which stands open
in `signoff/pending`.

### Receive clock and word

Run: `python3 bench/rx_clock.py` (an 8 GHz near-sine standing in for the clock receiver).

| figure | tt | ff_cold | ss_hot | limit |
|---|---|---|---|---|
| cml2cmos duty-cycle error | -0.52 ps | -0.52 ps | -0.41 ps | within 2 ps |
| rx_clkbuf skew, true against complement | 0.77 ps | 0.72 ps | 0.80 ps | within 1 ps |
| clk_delay range | 85.2 ps | 68.0 ps | 115.5 ps | at least 62.5 ps at ff_cold |
| clk_delay step | 1.17 to 1.75 ps | 0.94 to 1.40 ps | 1.60 to 2.55 ps | at most 3 ps at ss_hot |
| demux words, tt | 33 words, no error | | | |

## Crossed corners

The shortest bench of each block was run once outside CI at five crossings of process, supply, temperature and
passives that the locked corners leave out (`doc/notes/crossed-corners.md`, schematic). Three cases fail:
`rx_input` misses its gain match with slow transistors hot and passives at 0.8 (12.09 % against 10 %), and the
clock-delay and slicer decks find no operating point with slow transistors cold at 0.735 V and passives at 1.2
(and the slicer's level deck with passives at 0.8). The through gain follows the passives and falls to 0.87 with
slow transistors hot and fast passives. These stand open in `signoff/pending`.

## Power at typical

From the lane run at tt (`signoff run`), 1.198 pJ/bit over the compared window: the victim transmitter
(`tx_lane` and `tx_clkfwd`) and the whole receiver, with the four line terminations, both delay lines and the
clock path. The neighbours' transmitters and the bench clock sources are not counted. The through path's doubled
current added about 0.1 pJ/bit to the first cut's 1.10 pJ/bit.

## Not characterised yet

Noise in transient, doubled wire loads, the controllers' OpenROAD flow, the two circuit faults and the layout
fault. Each stands in `signoff/pending` with its reason, beside the rows that are missed above.
