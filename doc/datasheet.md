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
the neighbours PRBS-9 and PRBS-11, and 127 bits are compared after a lead-in of three words (160 bits simulated). The eye window starts after two
words.
The lane bench (`bench/link.py lane`) first characterises the blocks at its corner, trains the controllers on the
link model and runs the deck on the codes they found. At ss_hot the deck starts from a supply ramp, because the
TSPC dividers have no DC operating point there with the clocks held.

Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 55f7fd1.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS-7 errors of 127 | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input | 170.93 mV | 62.29 mV | 141.02 mV | 198.39 mV | at least 50 mV |
| eye height from the model, same bits and codes | 180.69 mV | 75.67 mV | 151.81 mV | 207.91 mV | |
| model against lane | 5.71 % | 21.48 % | 7.65 % | 4.80 % | within 20 % |
| energy | 1.192 pJ/bit | 0.937 pJ/bit | 0.876 pJ/bit | 1.603 pJ/bit | at most 1.8 pJ/bit at tt (stretch 1.2) |
| neighbour edges in the window, A / B | 67 / 59 | 67 / 59 | 67 / 59 | 68 / 58 | at least 50 |
| neighbour edge offset, A / B | -0.007 / -0.003 UI | -0.011 / +0.001 UI | -0.009 / -0.001 UI | -0.005 / -0.004 UI | within 0.1 UI |

The lane's slicers are the seeded copies that the characterisation measured (seed 7), so the trims that CAL found
on the model correct real offsets in the lane (`doc/notes/lane-slicer-mismatch.md`). The model's eye is 21.5 %
above the lane's at ss_hot, against 20 % (`doc/notes/model-agreement.md`).

The eye with the taps at zero and on the trained codes at tt is plotted in `doc/img/lane_eyes.png`
(`bench/plot_eyes.py --codes` with the codes that the tt lane run trained). The plot was drawn on the cells
before the taps' lvt pairs (eye 144 mV with the taps at zero and 157 mV on the codes) and is not redrawn yet.

## Training and codes

The controllers are trained on the link model at each corner, in the order CAL, SCAN, ALIGN, ADAPT and RESCAN
(`doc/logic.md`). The slicers in the model carry the offsets of a seeded slicer run (seed 7), so CAL has real work.
Run: the lane runs of `signoff run`, schematic, `.ci/run` on a clean clone of commit 55f7fd1.

| control | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| taps A (0, 1, 2) | +8, -7, -1 | +5, -5, -1 | +5, -5, -2 | +13, -12, 0 |
| taps B (3, 4, 5) | +8, -7, -1 | +5, -5, -1 | +5, -5, -2 | +13, -12, 0 |
| clock delay (data phase) | 42 | 25 | 31 | 57 |
| trims, data even / odd, error even / odd | 6, -1, 6, 7 | 5, -2, 6, 6 | 5, -4, 4, 3 | 7, 1, 9, 8 |
| error levels, even / odd | 21 / 21 | 12 / 11 | 27 / 24 | 22 / 23 |

Each neighbour's three codes are held to a zero sum while they adapt, because the crosstalk carries no DC.
ADAPT ends on the mean of each code over its last 32 rounds, so the model trains the same codes at tt under every
seed and small change of the parameter file (`bench/training_spread.py`, `doc/notes/canceller-bench.md`). The
codes of a tap pair on each line are close to equal and opposite, as a derivative through the delay stage needs
(`doc/notes/lane-crosstalk-timing.md`). A training trace at tt is plotted in `doc/img/model_training_trace.png`.

| control | width | format |
|---|---|---|
| tap code, each of 6 | sign + 5 bits | sign on `sign`/`signb`, magnitude on code0..code4 |
| slicer trim, each of 4 | 6 bits | two's complement, a positive code raises the threshold |
| error level, even and odd | sign + 7 bits | magnitude on code0..code6, a set `sign` puts the threshold at −dLev |
| clock delay | 6 bits | unsigned, delay rises with code |
| TX segments and mid | 8 + 1 bits | all segments on, mid low in mission |

## Canceller

The canceller bench holds the victim quiet, low and then high, while both neighbour `tx_lane` copies send PRBS,
and takes the crosstalk as the difference from the same deck with the neighbours quiet
(`doc/notes/canceller-bench.md`). Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 55f7fd1, on the codes trained in the same run, except ss_cold, whose
deck found no operating point in that run. The ss_cold column comes from `signoff sim ... canceller --corner ss_cold`
with the node shunt that the deck now carries.
A second whole run with the shunt in place (`.ci/run` on a clean clone of commit 8c3e9e9) gave the same figures at
tt, ss_cold and ff_cold and 8.42 dB at ss_hot (12.21 dB with the victim low).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| peak reduction, victim low | 15.19 dB | 12.19 dB | 9.37 dB | 17.42 dB | |
| peak reduction, victim high | 14.92 dB | 8.46 dB | 8.12 dB | 17.78 dB | |
| peak reduction, worse level | 14.92 dB | 8.46 dB | 8.12 dB | 17.42 dB | at least 10 dB (stretch 16) |
| reduction at the sampling instants, worse level | 7.77 dB | 7.01 dB | 4.77 dB | -1.34 dB | |
| slicer kickback, 2-UI periodic part, peak to peak | 4.52 mV | 3.34 mV | 8.73 mV | 8.23 mV | |

The row is met at tt and ff_cold and missed at ss_hot and ss_cold. At ss_cold an earlier run on the same taps, before
the slicers' neutralisation capacitors, the seeded lane slicers and the ADAPT and characterisation changes, gave
10.93 dB on codes +5, -5, -1 on each line; the present codes end on -2 in the third tap of each line, and the
trained residual rose from 9.8 to 12.8 mV while the kickback rose from 5.3 to 8.7 mV. The activity-dependent residue of the first
canceller came from the front taps, whose pairs ran near triode at rx_input's output common mode, so their gain
followed the common-mode swing of each neighbour edge (`doc/notes/taps-input-common-mode.md`). Their pairs are now
lvt and their quads slvt. At ss_hot the superposed responses rate the trained codes at 11.7 dB, and the transistor
residue of the victim-high window costs about 3 dB more, a cause not found yet.

## Link model

The model (`doc/model.md`) takes each corner's characterised responses and runs the Verilated controllers bit by
bit. The vertical opening is an estimate at 1e-12 from the ISI distribution with 1 mV rms noise and 0.02 UI rms
jitter, not a simulated error rate. Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 55f7fd1, model on the run's own characterisation.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| vertical opening at 1e-12, trained codes | 152.99 mV | 56.10 mV | 114.15 mV | 177.11 mV | at least 25 mV |
| superposition check against a transistor PRBS run | 5.6 % | 6.9 % | 4.7 % | 4.9 % | |
| through gain under PRBS over the lone-bit gain | 0.961 | 0.937 | 0.958 | 0.975 | |

The opening against the clock code at tt is plotted in `doc/img/model_opening_scan.png`. The superposition check
is the largest difference between a transistor run of the characterisation deck on PRBS and the superposed
responses, in percent of the run's largest excursion. The victim and FEXT responses are scaled by the through
path's gain under PRBS, fitted on the same check run (`doc/model-parameters.md`).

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

Since that run the error levels carry a sign and MISSION counts margin events on zeros at −dLev as well. The
bench has a 17th case for it (`margin_windows_both_signs`), and `level_code` has two more output bits. On the
present RTL, `signoff sim signoff/plux.toml logic` passes 17 of 17 cases, the planted fault fails 8 of them on a
scratch copy, and the reset test finds no unknown output among 180 output bits (hand runs).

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
Run: `signoff run` (clean clone of commit 55f7fd1), rx_input bench, loaded by the real `dl_stage` and `tap_cell`, schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| gain, line settled low / high | 0.608 / 0.585 | 0.581 / 0.543 | 0.625 / 0.595 | 0.618 / 0.600 | |
| gain mismatch | 3.86 % | 6.78 % | 4.89 % | 3.09 % | at most 10 % |
| compression to the crosstalk peak below low / above high | 0.08 / 0.20 dB | 0.13 / 0.34 dB | 0.18 / 0.16 dB | 0.04 / 0.20 dB | at most 1 dB |
| peaking | 9.0 dB | 8.6 dB | 9.8 dB | 8.5 dB | |
| current | 0.31 mA | 0.25 mA | 0.26 mA | 0.41 mA | |
| output common mode | 0.55 V | 0.52 V | 0.51 V | 0.57 V | |

The bias resistor is 22 kΩ, so the gain match also holds with slow transistors hot and passives at 0.8 (8.91 %,
row rx_gain_match_fast_passives), where the current follows the fast passives.

Compression is the large-signal gain out to each crosstalk peak against the small-signal gain at mid level. The
slope at the upper peak falls further, by 0.49 to 1.29 dB (`rx_incremental_compression_high_db`, not a row). With
the peaking in place the bench's bandwidth figure no longer describes the stage.

### Delay stage

Cherry-Hooper stage: a degenerated gm pair into a shunt-feedback TIA, with explicit capacitors that set the delay
and a constant-gm bias that holds the gain. Run: `signoff run`, delay_stage bench, five stages loaded as in the
canceller, schematic, `signoff run` (clean clone of commit 55f7fd1).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| stages A1, A2 (B1, B2 equal) | 29.96 / 29.85 ps | 41.65 / 41.29 ps | 41.13 / 40.62 ps | 20.63 / 20.74 ps | 14 to 45 ps, 28 to 35 ps at tt |
| victim stage | 29.67 ps | 41.04 ps | 40.49 ps | 20.59 ps | |
| small-signal gain | 1.003 | 1.015 | 0.961 | 1.044 | |

The output common mode was 0.416 V at ss_hot on the earlier taps, below the plan's 0.45 to 0.50 V, because raising
it there would cost through gain (`doc/notes/dl-stage-common-mode.md`).

### Taps, through path and summer

Each tap is five binary-weighted Gilbert slices (8 rvt fins of tail a unit), with a dummy tail that keeps the fold
current constant as the code changes. The input pairs are lvt and the sign quads slvt, so a pair fed by rx_input
keeps about 0.2 V of Vds and its gain does not follow the input common mode. `through_gm` is the same slice at 68 units, 2.2 times a tap's full scale, and
both carry twice the first cut's current at the same density. `sum_fold`'s fold sources are 448 fins with 22 Ω
source resistors, its common-gate devices 128 fins, and each fold node has a 1 MΩ bleed for the operating point
at ss_cold. Run: `signoff run` (clean clone of commit 55f7fd1), tap_weight bench (nominal and ten seeds of 10 mV/√fin), schematic. One seeded deck at
ss_cold found no operating point in that run, so the ss_cold column comes from `signoff sim ... tap_weight
--corner ss_cold` with the 1e12 Ω node shunt that the bench now carries.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| non-monotonic steps, all taps, nominal and seeds | 0 | 0 | 0 | 0 | 0 |
| reach, nominal, of through | ±0.4567 | ±0.4569 | ±0.4565 | ±0.4565 | at least ±0.35 |
| weight of code 1, tap 0 | 0.01476 | 0.01514 | 0.01474 | 0.01474 | |
| smallest step over ten seeds, of the mean step | 0.89 | 0.84 | 0.83 | 0.93 | |
| through gain, dl_stage output to summing node | 2.182 | 1.585 | 2.222 | 2.370 | |
| summing-node common mode over codes | 0.283 to 0.287 V | 0.282 to 0.288 V | 0.265 to 0.270 V | 0.295 to 0.298 V | |

The tap bench drives the through input 0.21 V below VDD, so its through gain reads lower than the
characterisation's (3.04 at tt and 2.41 at ss_hot, at the delay stage's own common mode).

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
NOR SR latch. Each input has a 0.16 fF capacitor to the opposite drain node, which cancels most of the clock
kickback at the summing node (3.0 and 3.9 mV peak to peak at tt in a quiet lane with the victim low and high,
`doc/notes/slicer-kickback.md`). It replaced a 3-fin dummy device whose floating internal nodes cost the
operating point at crossed corners. Run: `signoff run` (clean clone of commit 55f7fd1), slicer_offset bench (20 seeds, a data and an error slicer each),
schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest untrimmed / trimmed offset, 20 seeds | 23.1 / 1.94 mV | 24.4 / 2.31 mV | 24.4 / 2.06 mV | 21.9 / 2.19 mV | trimmed at most 10 mV |
| trim step, mean | 2.09 mV | 2.26 mV | 1.95 mV | 2.11 mV | at most 3 mV |
| trim span | -66.7 to +64.6 mV | -71.6 to +70.7 mV | -62.6 to +60.2 mV | -67.6 to +65.5 mV | at least ±40 mV |
| level step, mean | 2.67 mV | 2.83 mV | 2.59 mV | 2.71 mV | 2.0 to 3.0 mV |
| level with the trim at its top | 395 mV | 409 mV | 386 mV | 405 mV | at least 190 mV |

The bench's 300 Ω source does not scale with res_scale and its inputs carry no 2 fF wire load, which stands open
in `signoff/pending`.

level_dac now takes a sign, which sends its currents into the opposite reference nodes, so the error slicers can
sit at −dLev (`doc/notes/level-dac-sign.md`). Run: `signoff sim ... slicer_offset --corner X` at each corner on the
cells with the sign (schematic).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| level step with the sign set, mean over 0 to −127 | 2.69 mV | 2.79 mV | 2.58 mV | 2.69 mV | 2.0 to 3.0 mV |
| level with the sign set and the trim at its bottom | −400 mV | −409 mV | −385 mV | −403 mV | at most −190 mV |
| level step, mean over 0 to +127 | 2.68 mV | 2.82 mV | 2.59 mV | 2.70 mV | 2.0 to 3.0 mV |
| level with the trim at its top | 396 mV | 408 mV | 385 mV | 404 mV | at least 190 mV |
| largest untrimmed / trimmed offset, 20 seeds | 23.1 / 2.19 mV | 24.4 / 2.69 mV | 24.4 / 2.06 mV | 21.9 / 2.19 mV | trimmed at most 10 mV |

The seeded error slicers draw differently since the sign was added, so their offsets differ from the table above.
On these cells the lane at tt (`signoff sim ... lane --corner tt`, schematic) trained the same taps, clock code and
levels and gave no error in 127 bits, an eye of 170.94 mV and 1.192 pJ/bit.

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

The shortest bench of each block was run outside CI at five crossings of process, supply, temperature and
passives that the locked corners leave out (`doc/notes/crossed-corners.md`, schematic). Three cases failed at
first and are now met. `rx_input` missed its gain match with slow transistors hot and passives at 0.8 (12.09 %),
and holds 8.91 % with its 22 kΩ bias resistor, kept as row rx_gain_match_fast_passives. The clock-delay and
slicer decks found no operating point with slow transistors cold at 0.735 V and passives at 1.2 (and the slicer's
level deck with passives at 0.8). The slicer's dummy devices are now capacitors, and the slicer and clock benches
start from a supply ramp where the DC solution is not found; `make crossed` reruns those crossings. The through
gain follows the passives and falls to 0.87 with slow transistors hot and fast passives (no row).

## Power at typical

From the lane run at tt (`signoff run` (clean clone of commit 55f7fd1)), 1.192 pJ/bit over the compared window: the victim transmitter
(`tx_lane` and `tx_clkfwd`) and the whole receiver, with the four line terminations, both delay lines and the
clock path. The neighbours' transmitters and the bench clock sources are not counted. The through path's doubled
current added about 0.1 pJ/bit to the first cut's 1.10 pJ/bit.

## Not characterised yet

Noise in transient, doubled wire loads, the controllers' OpenROAD flow, the two circuit faults and the layout
fault. Each stands in `signoff/pending` with its reason, beside the rows that are missed above.
