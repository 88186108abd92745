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
the neighbours PRBS-9 and PRBS-11, and 127 bits are compared after a lead-in of three words (160 bits simulated).
The eye window starts after two words. The lane bench (`bench/link.py lane`) first characterises the blocks at its
corner, trains the controllers on the link model and runs the deck on the codes they found. The deck holds
three receiver nodes in its DC search, because the TSPC dividers have no DC operating point at ss_hot with the
clocks held, and in this run every lane deck found its DC solution. Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 756c7da.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS-7 errors of 127 | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input | 180.83 mV | 127.82 mV | 172.94 mV | 199.03 mV | at least 50 mV |
| eye height from the model, same bits and codes | 195.21 mV | 148.02 mV | 180.89 mV | 202.21 mV |  |
| model against lane | 7.95 % | 15.80 % | 4.60 % | 1.60 % | within 20 % |
| energy | 1.190 pJ/bit | 0.986 pJ/bit | 0.864 pJ/bit | 1.576 pJ/bit | at most 1.8 pJ/bit at tt (stretch 1.2) |
| neighbour edges in the window, A / B | 67 / 59 | 67 / 59 | 67 / 59 | 67 / 59 | at least 50 |
| neighbour edge offset, A / B | -0.0071 / -0.0027 UI | -0.0112 / +0.0005 UI | -0.0092 / -0.0013 UI | -0.0048 / -0.0035 UI | within 0.1 UI |

The lane's slicers are the seeded copies that the characterisation measured (seed 7), so the trims that CAL found
on the model correct real offsets in the lane (note on seeded slicers in the lane). On the repaired bias the eye at
ss_hot is 127.8 mV against 60.7 mV on the earlier bias, and the model's eye is within 16 % of the lane's at every
corner with no factor fitted to the lane (25.3 % at ss_hot before).

The eye with the taps at zero and on the trained codes at tt is plotted in `doc/img/lane_eyes.png`, from a hand run
of `bench/plot_eyes.py` on the schematic of commit 6a84a30, before the bias repair, and has not been plotted again.

### Decision margins

Each data slicer decides at its own clock edges, so its margins are taken at those instants against its own
trimmed threshold: the lowest sent one above the threshold, and the threshold above the highest sent zero. The
threshold is the link model's, the seeded slicer's threshold at trim 0 from the characterisation plus its trained
trim code times the trim step. The characterisation drives its slicers as the summing node does. Run: the lane
runs of `signoff run`, schematic, `.ci/run` on a clean clone of commit 756c7da, 127 compared bits.

| margin | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| even slicer, ones | 93.10 mV | 62.65 mV | 92.75 mV | 109.71 mV |
| even slicer, zeros | 87.73 mV | 65.17 mV | 80.19 mV | 91.34 mV |
| odd slicer, ones | 94.94 mV | 68.30 mV | 92.69 mV | 108.03 mV |
| odd slicer, zeros | 90.83 mV | 69.42 mV | 85.78 mV | 91.01 mV |
| smallest | 87.73 mV | 62.65 mV | 80.19 mV | 91.01 mV |

The zeros' side is the smaller at every corner but ss_hot, where the even slicer's ones side leaves 62.7 mV of the
127.8 mV eye, against 26.6 mV of 60.7 mV on the earlier bias.

## Training and codes

The controllers are trained on the link model at each corner, in the order CAL, SCAN, ALIGN, ADAPT and RESCAN
(`doc/logic.md`). The slicers in the model carry the offsets of a seeded slicer run (seed 7), so CAL has real work.
Run: the model runs of `signoff run`, schematic, `.ci/run` on a clean clone of commit 756c7da; the lane runs train
alike and end on the same tap codes.

| control | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| taps A (0, 1, 2) | +6, -4, -2 | +5, -5, 0 | +5, -4, -1 | +7, -4, -3 |
| taps B (3, 4, 5) | +6, -4, -2 | +5, -5, 0 | +5, -4, -1 | +7, -4, -3 |
| clock delay (data phase) | 45 | 24 | 28 | 4 |
| trims, data even / odd, error even / odd | 4, -3, 5, -4 | 6, -1, 7, -3 | 2, -6, 3, -7 | 4, -2, 6, -4 |
| error levels, even / odd | 25 / 25 | 19 / 17 | 29 / 26 | 23 / 23 |

ALIGN finds both neighbours on their true offsets at every corner. On the repaired receiver the crosstalk decides
nearly every error sample, so a peak no longer reaches 1.25 times the next, and ALIGN now asks the peak to clear the
next by a quarter count a word (note on ALIGN on the repaired receiver).

Each neighbour's three codes are held to a zero sum while they adapt, because the crosstalk carries no DC. ADAPT
ends on the mean of each code over its last 32 rounds. On the parameter files of the earlier bias (commit 6a84a30),
53 of 56 trainings at tt (eight seeds on the file and on six slightly changed copies) ended on the same codes, and
every training at ss_cold and ff_cold did. At ss_hot 36 ended on +5, -5, 0 and 18 on +5, -4, -1
(`bench/training_spread.py`, note on the canceller bench, section Codes held to a zero sum). This spread has not
been run on the repaired bias. The codes of a tap
pair on each line are close to equal and opposite, as a derivative through the delay stage needs (note on crosstalk
timing and the tap weights). A training trace at tt is plotted in `doc/img/model_training_trace.png`.

| control | width | format |
|---|---|---|
| tap code, each of 6 | sign + 5 bits | `sign` high and `signb` low for a positive code, which adds the neighbour with the through path's polarity (tap_weight: the weight over through rises with the code on every tap at every corner), so bit 5 of `tap_code` drives `signb`; magnitude on code0..code4 |
| slicer trim, each of 4 | 6 bits | two's complement, a positive code raises the threshold |
| error level, even and odd | sign + 7 bits | magnitude on code0..code6, a set `sign` puts the threshold at −dLev |
| clock delay | 6 bits | unsigned, delay rises with code |
| TX segments and mid | 8 + 1 bits | all segments on, mid low in mission |

## Canceller

The canceller bench holds the victim quiet, low and then high, while both neighbour `tx_lane` copies send PRBS, and
takes the crosstalk as the difference from the same deck with the neighbours quiet (note on the canceller bench).
Its slicers, DACs and latches are the lane's seeded copies with their trained trims, so the kickback on the summing
node is the lane's. Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 756c7da, on the codes
trained in the same run (section Training and codes). Every deck found its DC solution.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| peak reduction, victim low | 15.32 dB | 12.99 dB | 12.69 dB | 11.62 dB |  |
| peak reduction, victim high | 11.06 dB | 13.13 dB | 9.04 dB | 11.27 dB |  |
| peak reduction, worse level | 11.06 dB | 12.99 dB | 9.04 dB | 11.27 dB | at least 10 dB (stretch 16) |
| peak crosstalk at zero codes, victim low / high | 48.7 / 40.5 mV | 35.3 / 29.4 mV | 47.1 / 41.7 mV | 47.4 / 38.5 mV |  |
| reduction at the sampling instants, worse level | 3.95 dB | 13.60 dB | 4.29 dB | -2.56 dB |  |
| slicer kickback, 2-UI periodic part, peak to peak | 4.28 mV | 2.97 mV | 4.49 mV | 6.29 mV |  |

The row is met at tt, ss_hot and ff_cold and missed at ss_cold, and the stretch figure of 16 dB is reached at no
corner. On the repaired bias ss_hot went from 8.71 to 14.97 dB and ss_cold fell from 11.26 to 8.97 dB. With the
delay stages timed and mended on the lane's own edges (note on the delay stage on the lane's edges) tt went from
11.97 to 11.06 dB, ss_hot to 12.99 dB, ff_cold from 11.81 to 11.27 dB and ss_cold to 9.04 dB. The victim-high
window is the worse one at every corner but ss_hot. There the crosstalk at zero codes is 0.81 to 0.89 of the low
window's while the model carries one gain for both levels, and the residue peaks just after each slicer clock
edge. Nominal slicer copies give the same figure, and the cause stands open (note on the canceller bench,
attempts 17 to 20 and section Victim high at ss_cold on the repaired bias).

## Link model

The model (`doc/model.md`) takes each corner's characterised responses and runs the Verilated controllers bit by
bit. The vertical opening is an estimate at 1e-12 from the ISI distribution with 1 mV rms noise and 0.02 UI rms
jitter, not a simulated error rate. The FEXT responses come from neighbour steps (note on characterisation for
the link model). Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 756c7da, model on the run's
own characterisation.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| vertical opening at 1e-12, trained codes | 163.38 mV | 118.68 mV | 150.57 mV | 168.91 mV | at least 25 mV |
| superposition check against a transistor PRBS run, 8 held-out bits | 4.0 % | 6.6 % | 4.4 % | 4.4 % |  |
| through gain under PRBS over the lone-bit gain | 0.957 | 0.937 | 0.946 | 0.965 |  |
| victim's pulse peak at the summing node | 225.9 mV | 176.1 mV | 227.3 mV | 218.7 mV | ss_hot at least 0.8 of ss_cold (plan) |

The victim's pulse at ss_hot is 0.775 of ss_cold's, against 0.57 on the earlier bias and the plan's 0.8, which stands
open in `signoff/pending`.

The opening against the clock code at tt is plotted in `doc/img/model_opening_scan.png`. The superposition check
is the largest difference between a transistor run of the characterisation deck on PRBS and the superposed
responses, in percent of the run's largest excursion. In the run of commit 6a84a30 it spanned all 32 bits of the
check run, the 16 that the through gain is fitted on included. It is now taken on 8 held-out bits after those 16
(note on bench run time, Characterisation, lane and canceller). The victim and FEXT responses are scaled by the through
path's gain under PRBS, fitted on the same check run (`doc/model-parameters.md`).

## Logic

`rx_ctrl` and `tx_ctrl` pass Verilator's lint with `-Wall`, Icarus, and Yosys synthesis with no latch
(`make rtl-lint`, `make rtl-synth`). The logic bench trains them on the link model and checks 17 cases, and the
reset test checks every output after reset in Icarus. In MISSION the error slicers alternate between +dLev and
−dLev from one margin window to the next, and the case `margin_windows_both_signs` checks the event counts on ones
and zeros. Run: `signoff run`, `.ci/run` on a clean clone of commit b463907.

| figure | value | limit |
|---|---|---|
| logic bench failures, of 17 cases | 0 | 0 |
| calibration failure flagged for an offset beyond the trim range | 1 case | at least 1 |
| range time-out flagged for coupling beyond ±0.35 | 1 case | at least 1 |
| unknown outputs after reset, of 180 output bits | 0 | 0 |

The planted logic fault (the LMS step taken with the error sign) fails 8 of the 17 cases. The same run
passed the 707 unit tests of the measurement code and the link model's 108 tests.

## Blocks

### Channel (bench model)

Three coupled lines of 3 mm (15 RLGC sections each, skin and dielectric branches) and an uncoupled clock line of
equal loss. The pads are not part of the figures. Run: `signoff run`, channel bench at tt, `.ci/run` on a clean
clone of commit b463907.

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

### Bias and common modes

Every gm device from rx_input to the summer takes its current from a constant-gm core at its own inversion level,
so gm rather than current holds over temperature: an rvt core in rx_input at the pair's density, the slvt core of
each dl_stage, and an lvt core in tap_bias at the tap pairs' density that sets every tap slice and through_gm. Each
core has a start-up circuit, and hand decks that ramp the supply from 0 to VDD in 1 ns find every core at its DC
current by 5 ns at all four corners (notes on rx_input on a constant-gm bias, the dl_stage common mode and tap_bias
on a constant-gm core). A constant-gm current rises hot, so each chain's output common mode is held apart from
it. rx_input's loads carry a fixed 0.15 V drop and PMOS bleeds beside them, set by a replica half circuit and an
amplifier, take the rest of the tail current. dl_stage's TIA loads hang from a node fed by a common-mode loop with
its target at 11/14 VDD. sum_fold keeps its loop on the summing node. Run: delay_stage and tap_weight
benches of `signoff run`, `.ci/run` on a clean clone of commit b463907, schematic. Both print the input common
modes, from an operating point of rx_input behind its pad and termination with the line at its mid level, and of
a delay stage behind it.

| node | tt | ss_hot | ss_cold | ff_cold | plan |
|---|---|---|---|---|---|
| rx_input outputs | 0.550 V | 0.522 V | 0.523 V | 0.577 V | 0.45 to 0.50 V at ss |
| dl_stage outputs | 0.550 V | 0.522 V | 0.522 V | 0.577 V | 0.45 to 0.50 V at ss |
| summing node over tap codes | 0.294 to 0.295 V | 0.279 to 0.281 V | 0.276 to 0.277 V | 0.308 to 0.310 V | 0.25 to 0.32 V |

The chain sits at VDD − 0.15 V, above the plan's window, because rx_input's gain match fails at a 0.20 V drop
(18 % at ss_hot in a trial of this cell). Every tap therefore sees the same input common mode within 1 mV, so a
zero sum of codes is a zero sum of weights. The operating point of every device at ss_hot and ss_cold is in the
notes named above and in the notes on the boosted common gate and on the through path's headroom.

### Receiver front end

`rx_term` splits the 50 Ω termination into 25 Ω + 25 Ω and the gate of `rx_input` taps the midpoint against
`rx_vref` (0.875 VDD). `rx_input` is a degenerated rvt pair of 192 fins with a split tail, and 22 fF across its
3.4 kΩ degeneration places a zero near 2 GHz, about 9 dB of peaking that equalises the channel. Its tails mirror
the constant-gm core, so the pair's gm rises 8 % from ss_cold to ss_hot where it fell 24 % on the earlier
Vgs/R bias, and the peaking holds (9.15 against 9.05 dB). All three data lines and the forwarded clock use the same
cell, so each neighbour's taps see the filtering that its crosstalk saw. Run: rx_input bench, loaded by the real
`dl_stage` and `tap_cell`, schematic (`signoff run`, `.ci/run` on a clean clone of commit b463907).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| gain, line settled low / high | 0.664 / 0.640 | 0.618 / 0.580 | 0.672 / 0.650 | 0.673 / 0.654 | |
| gain mismatch | 3.59 % | 6.41 % | 3.29 % | 2.91 % | at most 10 % |
| compression to the crosstalk peak below low / above high | 0.05 / 0.23 dB | 0.08 / 0.38 dB | 0.09 / 0.14 dB | 0.02 / 0.22 dB | at most 1 dB |
| peaking | 8.5 dB | 9.2 dB | 9.0 dB | 7.6 dB | |
| current | 0.37 mA | 0.37 mA | 0.25 mA | 0.46 mA | |
| output common mode | 0.550 V | 0.521 V | 0.523 V | 0.577 V | |

The gain match also holds with slow transistors hot and passives at 0.8 (7.69 %, row rx_gain_match_fast_passives).

Compression is the large-signal gain out to each crosstalk peak against the small-signal gain at mid level. The
slope at the upper peak falls further (`rx_incremental_compression_high_db`, not a row). With the peaking in place
the bench's bandwidth figure no longer describes the stage.

### Delay stage

Cherry-Hooper stage: a degenerated gm pair into a shunt-feedback TIA, with explicit capacitors that set the delay
and a constant-gm bias that holds the gain. The TIA loads (320 Ω) hang from a shared node that a triode PMOS feeds
from VDD under a two-stage common-mode amplifier, so the output common mode is held at 11/14 VDD apart from the
tail current. Its input, gm-stage and output poles are near equal (10, 13 and 10 ps behind a stage at tt), which
gives a fast edge more delay for the loss at 8 GHz than one dominant pole. The input and output poles take slvt
gate capacitors in inversion, whose value falls at ss and rises at ff against the resistors, so those RCs hold
within 3 % over the corners; the gm-stage pole keeps a plain 12 fF capacitor, so the delay still grows about 1.1
times at ss and shrinks about 0.9 times at ff. The stage is a low-pass whose delay falls as its input
edge gets faster, and rx_input's edge is faster than a stage's, so the first stages (A1, B1 and the victim's)
carry a wider input pole (62 fins, 4 fF at tt, against 38 fins) and every stage delays the lane's edge alike (note
on the delay stage on the lane's edges).

The bench drives each line in turn at the transmitter end of the package trace from a 50 Ω source with 11 ps
edges and a transmitter pad, through the receiver's pad, termination and rx_input into the canceller on the
codes trained at tt, with four slicers and a trim DAC on the summing node, while the other two lines lie low. The
pattern is eight ones and eight zeros, and each stage is timed from its own driver on the line's rising and
falling edges. Run: delay_stage bench, schematic (`signoff run`, `.ci/run` on a clean clone of commit 756c7da).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| stages A1 and B1, rising / falling edge | 29.75 / 31.42 ps | 31.79 / 34.09 ps | 32.50 / 34.85 ps | 28.07 / 29.30 ps | 14 to 45 ps, 28 to 35 ps at tt |
| stages A2 and B2, rising / falling edge | 30.05 / 30.91 ps | 32.88 / 34.55 ps | 33.66 / 34.67 ps | 27.25 / 28.10 ps | 14 to 45 ps, 28 to 35 ps at tt |
| victim stage, rising / falling edge | 29.77 / 31.30 ps | 32.07 / 34.18 ps | 32.62 / 34.79 ps | 27.65 / 28.79 ps | 14 to 45 ps, 28 to 35 ps at tt |
| small-signal gain, first stage | 1.009 | 0.910 | 0.931 | 1.090 |  |
| input common mode (rx_input's output) | 0.546 V | 0.517 V | 0.520 V | 0.573 V |  |
| output common mode | 0.550 V | 0.522 V | 0.522 V | 0.577 V |  |

The small-signal gain is taken at 100 MHz and the common modes at the operating point with every line low.

### Taps, through path and summer

Each tap is five binary-weighted Gilbert slices (8 rvt fins of tail a unit), with a dummy tail that keeps the fold
current constant as the code changes. The input pairs are lvt and the sign quads slvt. tap_bias is an lvt
constant-gm core at the pairs' 3 µA/fin with 6.2 kΩ, and its replica sets 0.75 µA/fin in the rvt tails at tt.
`through_gm` is the same slice at 68 units, 2.2 times a tap's full scale, with its pair's drains straight on the
fold nodes, because the path never changes sign and a quad there left the pair 0.17 V of Vds at ss_hot.
`sum_fold` has 896-fin fold sources with 22 Ω source resistors, and each 320-fin common gate has its gate driven
from its own fold node by a booster (48 rvt fins into 1600 Ω), which multiplies its input conductance by about
4.6 hot and 5.3 cold. 0.898 of the signal current reaches the 725 Ω load at ss_hot and 0.960 at ss_cold, against
0.424 and 0.569 on the first summer (hand deck, note on the boosted common gate). The bench drives taps 0 and 3 at
rx_input's output common mode and the others and through_gm at a stage's, both from the receiver's own operating
point. Run: tap_weight bench (nominal and ten seeds of 10 mV/√fin), schematic (`signoff run`, `.ci/run` on a clean clone of commit b463907).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| non-monotonic steps, all taps, nominal and seeds | 0 | 0 | 0 | 0 | 0 |
| reach, nominal, of through | ±0.4407 | ±0.4259 | ±0.4453 | ±0.4398 | at least ±0.35 |
| reach, smallest of ten seeds, of through | ±0.4358 | ±0.4194 | ±0.4417 | ±0.4344 | at least ±0.35 |
| weight per code, six taps | 0.01422 to 0.01422 | 0.01374 to 0.01374 | 0.01436 to 0.01437 | 0.01419 to 0.01420 | within 3 % (aim) |
| spread of the weight per code over the six taps | 0.02 % | 0.04 % | 0.04 % | 0.07 % | |
| input common mode, taps 0 and 3 against the others | −0.2 mV | +0.2 mV | +1.0 mV | −0.6 mV | within 20 mV (plan) |
| smallest step over ten seeds, of the mean step | 0.89 | 0.85 | 0.87 | 0.88 | |
| through gain with six taps on the fold | 2.037 | 1.878 | 2.038 | 2.066 | |
| summing-node common mode over codes | 0.294 to 0.295 V | 0.279 to 0.281 V | 0.276 to 0.277 V | 0.308 to 0.310 V | 0.25 to 0.32 V (plan) |

### Summing-node offset

The sum_offset bench seeds every device from the input stages to the slicers (ten seeds, 10 mV/√fin) and runs the
calibration search of CAL on each slicer (note on the summing-node offset and calibration reach). Run: `signoff sim
... sum_offset --corner ss_hot` and `--corner ss_cold` on commit 406c995 (the cells of the whole run of commit
b463907), schematic. The bench carries no row, so CI does not run it.

| figure | ss_hot | ss_cold | aim |
|---|---|---|---|
| summing-node offset, sigma over ten seeds | 13.18 mV | 15.73 mV | at most 10 mV at ss (design review) |
| largest summing-node offset | 30.9 mV | 36.5 mV | |
| trim range, input-referred | 68.8 mV | 58.1 mV | at least ±40 mV |
| seeds that CAL brings within the trim range | 10 of 10 | 10 of 10 | every seed |

The summing-node offset misses the 10 mV sigma aimed at. CAL brings every seed within the trim range, but four
sigma of the summing node's offset alone (62.9 mV at ss_cold) passes the 58.1 mV trim range there before the
slicer's own offset is added, so the trims do not cover both at 4 sigma, and no signed fold trim is built. Both
stand open in `signoff/pending`.

### Slicers and DACs

PMOS-input StrongARM with a second pair for trim and threshold, evaluating on the falling edge of its clock, into a
NOR SR latch. Each input has a 0.16 fF capacitor to the opposite drain node, which cancels most of the clock
kickback at the summing node (3.0 and 3.9 mV peak to peak at tt in a quiet lane with the victim low and high, note
on slicer kickback at the summing node). It replaced a 3-fin dummy device whose floating internal nodes cost the
operating point at crossed corners. level_dac takes a sign, which sends its currents into the opposite reference
nodes through a crossbar, so the error slicers can sit at −dLev (note on the error level sign). Its bias resistor
is 280 kΩ, so the level step stays under 3.0 mV at ss_hot with the summing node as the slicers' source.

The slicer_offset bench drives each slicer as from the summing node, through 725 Ω × res_scale with 2 fF ×
wire_scale of wire, and reads the first decision from a latch set to each state, because a threshold remembers the
last decision by about 0.5 mV (note on bench run time, section Slicer offset bench). The trimmed offset is the
mean of the two latch states. Run: `signoff run`, slicer_offset bench (20 seeds, a data and an error slicer each),
schematic, `.ci/run` on a clean clone of commit b463907.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest untrimmed / trimmed offset, 20 seeds | 24.4 / 2.44 mV | 24.4 / 2.00 mV | 25.6 / 1.88 mV | 23.1 / 1.94 mV | trimmed at most 10 mV |
| trim step, mean | 2.13 mV | 2.31 mV | 2.03 mV | 2.15 mV | at most 3 mV |
| trim span | -68.2 to +66.0 mV | -73.8 to +71.4 mV | -64.8 to +62.8 mV | -68.8 to +66.6 mV | at least ±40 mV |
| level step, mean over 0 to +127 | 2.57 mV | 2.75 mV | 2.52 mV | 2.54 mV | 2.0 to 3.0 mV |
| level step with the sign set, mean over 0 to −127 | 2.57 mV | 2.75 mV | 2.52 mV | 2.54 mV | 2.0 to 3.0 mV |
| level +127 with the trim at +31 | 393 mV | 409 mV | 386 mV | 390 mV | at least 190 mV |
| level −127 with the trim at −32 | −395 mV | −411 mV | −388 mV | −392 mV | at most −190 mV |

The characterisation and the hand slicer bench (`bench/slicer.py`) drive the slicers the same way, so the model's
trim and level steps come from the summing node's own source.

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
start from a supply ramp where the DC solution is not found; `make crossed` reruns those crossings. On the
repaired bias `make crossed` and the rx_input crossing were run once more on commit 4c37484: both crossings meet
their slicer and clock figures, and rx_input holds 7.69 % with slow transistors hot and passives at 0.8 (note on
blocks at crossed corners, section On the repaired bias). The delay stage and tap tables at the crossings were not
run again.

## Power at typical

From the lane run at tt (`signoff run`, `.ci/run` on a clean clone of commit b463907, schematic), 1.190 pJ/bit over
the compared window: the victim transmitter (`tx_lane` and `tx_clkfwd`) and the whole receiver, with the four line
terminations, both delay lines and the clock path. The neighbours' transmitters and the bench clock sources are not
counted. The bias repair added about 1.1 mW at tt, and an idle dummy tap and 27 % less current in the taps and
through_gm took 1.2 mW back (note on energy at typical).

## Not characterised yet

Noise in transient, doubled wire loads, the controllers' OpenROAD flow, the two circuit faults and the layout
fault. Each stands in `signoff/pending` with its reason, beside the rows that are missed above. The summing-node
offset was measured at ss_hot and ss_cold only on the repaired bias.
