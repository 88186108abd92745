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
corner, trains the controllers on the link model and runs the deck on the codes they found. At ss_hot the deck
starts from a supply ramp, because the TSPC dividers have no DC operating point there with the clocks held. In this
run the lane deck at ss_hot found its operating point from the supply ramp of its first (dc) attempt, and the decks
at tt, ss_cold and ff_cold found their DC solution. The start-up check of the clocked blocks
(`bench/power_up.py --folder` on this run's ss_hot lane folder) finds the clocks, serialiser, dividers and demux
words in their working state by 0.53 ns, before the eye window opens at 1 ns (note on the lane operating point at
ss_hot).

Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 6a84a30.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| PRBS-7 errors of 127 | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input | 170.96 mV | 60.69 mV | 138.57 mV | 199.13 mV | at least 50 mV |
| eye height from the model, same bits and codes | 180.85 mV | 76.03 mV | 149.48 mV | 204.74 mV | |
| model against lane | 5.79 % | 25.29 % | 7.88 % | 2.82 % | within 20 % |
| energy | 1.192 pJ/bit | 0.937 pJ/bit | 0.876 pJ/bit | 1.603 pJ/bit | at most 1.8 pJ/bit at tt (stretch 1.2) |
| neighbour edges in the window, A / B | 67 / 59 | 67 / 59 | 67 / 59 | 68 / 58 | at least 50 |
| neighbour edge offset, A / B | -0.0071 / -0.0027 UI | -0.0112 / +0.0005 UI | -0.0092 / -0.0013 UI | -0.0048 / -0.0035 UI | within 0.1 UI |

The lane's slicers are the seeded copies that the characterisation measured (seed 7), so the trims that CAL found
on the model correct real offsets in the lane (note on seeded slicers in the lane). The model's eye is 25.3 % above
the lane's at ss_hot, against 20 %, so the model_agreement row is missed there. On the codes +5, -5, 0 that most
trainings reach at ss_hot, a run on the same responses gave 21.5 % (note on the model against the lane on eye
height, attempt 4), which misses the row as well.

The eye with the taps at zero and on the trained codes at tt is plotted in `doc/img/lane_eyes.png`
(`bench/plot_eyes.py --codes` with the codes that the tt lane run of commit 6a84a30 trained, +8, -7, -1 on each
line, run by hand at tt on the schematic of that commit). The eye is 153.7 mV with the taps at zero and 171.0 mV on
the codes, with no error in 127 compared bits either way.

### Decision margins

Each data slicer decides at its own clock edges, so its margins are taken at those instants against its own
trimmed threshold: the lowest sent one above the threshold, and the threshold above the highest sent zero. The
threshold is the link model's, the seeded slicer's threshold at trim 0 from the characterisation plus its trained
trim code times the trim step, so it carries the characterisation's 300 Ω slicer source (`signoff/pending`,
slicer_characterisation_source). Run: the lane runs of `signoff run`, schematic, `.ci/run` on a clean clone of
commit a796966, 127 compared bits.

| margin | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| even slicer, ones | 87.50 mV | 37.36 mV | 82.21 mV | 108.26 mV |
| even slicer, zeros | 83.46 mV | 26.61 mV | 60.89 mV | 90.88 mV |
| odd slicer, ones | 89.49 mV | 34.94 mV | 77.76 mV | 111.00 mV |
| odd slicer, zeros | 88.13 mV | 28.61 mV | 66.81 mV | 92.80 mV |
| smallest | 83.46 mV | 26.61 mV | 60.89 mV | 90.88 mV |

The zeros' side is the smaller at every corner. At tt the trimmed thresholds are +8.5 and +9.0 mV and the middle
of the eye lies 10.6 mV above zero at the summing node. At ss_hot the smaller side leaves 26.6 mV of the 60.7 mV
eye.

## Training and codes

The controllers are trained on the link model at each corner, in the order CAL, SCAN, ALIGN, ADAPT and RESCAN
(`doc/logic.md`). The slicers in the model carry the offsets of a seeded slicer run (seed 7), so CAL has real work.
Run: the lane runs of `signoff run`, schematic, `.ci/run` on a clean clone of commit 6a84a30.

| control | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| taps A (0, 1, 2) | +8, -7, -1 | +5, -4, -1 | +6, -5, -1 | +11, -9, -2 |
| taps B (3, 4, 5) | +8, -7, -1 | +5, -4, -1 | +6, -5, -1 | +11, -9, -2 |
| clock delay (data phase) | 42 | 25 | 30 | 57 |
| trims, data even / odd, error even / odd | 5, -2, 6, -4 | 4, -3, 5, -4 | 4, -5, 3, -7 | 5, -1, 7, -2 |
| error levels, even / odd | 23 / 23 | 15 / 14 | 27 / 25 | 23 / 25 |

Each neighbour's three codes are held to a zero sum while they adapt, because the crosstalk carries no DC. ADAPT
ends on the mean of each code over its last 32 rounds. On the characterised parameter files, 53 of 56 trainings at
tt (eight seeds on the file and on six slightly changed copies) end on the codes above, and every training at
ss_cold and ff_cold ends on them. At ss_hot 36 end on +5, -5, 0 and 18 on the +5, -4, -1 that this run trained
(`bench/training_spread.py`, note on the canceller bench, section Codes held to a zero sum). The codes of a tap
pair on each line are close to equal and opposite, as a derivative through the delay stage needs (note on crosstalk
timing and the tap weights). A training trace at tt is plotted in `doc/img/model_training_trace.png`.

| control | width | format |
|---|---|---|
| tap code, each of 6 | sign + 5 bits | sign on `sign`/`signb`, magnitude on code0..code4 |
| slicer trim, each of 4 | 6 bits | two's complement, a positive code raises the threshold |
| error level, even and odd | sign + 7 bits | magnitude on code0..code6, a set `sign` puts the threshold at −dLev |
| clock delay | 6 bits | unsigned, delay rises with code |
| TX segments and mid | 8 + 1 bits | all segments on, mid low in mission |

## Canceller

The canceller bench holds the victim quiet, low and then high, while both neighbour `tx_lane` copies send PRBS, and
takes the crosstalk as the difference from the same deck with the neighbours quiet (note on the canceller bench).
Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit a796966, on the codes trained in the same run
(section Training and codes), which are the codes of the run of commit 6a84a30 at every corner. The decks hold
three receiver nodes in their DC search, and every deck found its DC solution, the trained quiet deck at ff_cold
in a second search that also holds the neighbours' divider flops (note on the operating point of every deck). In
the run of commit a241325 that deck started from the fine attempt, a fresh supply ramp at a 2 ps step, and gave
the same figures to 0.005 dB and 0.005 mV. In the run of commit 6a84a30 the decks at ss_hot started from the
supply ramp and the trained quiet deck at ss_cold from the fine attempt. That run gave the same figures to
0.02 dB and 0.01 mV but at ss_cold, where it gave 12.02 and 11.36 dB, 7.79 dB sampled and 7.81 mV of kickback.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| peak reduction, victim low | 15.22 dB | 10.68 dB | 12.15 dB | 14.96 dB | |
| peak reduction, victim high | 14.84 dB | 8.71 dB | 11.26 dB | 14.43 dB | |
| peak reduction, worse level | 14.84 dB | 8.71 dB | 11.26 dB | 14.43 dB | at least 10 dB (stretch 16) |
| reduction at the sampling instants, worse level | 7.75 dB | 7.43 dB | 7.66 dB | -5.17 dB | |
| slicer kickback, 2-UI periodic part, peak to peak | 4.48 mV | 3.25 mV | 7.80 mV | 8.18 mV | |

The row is met at tt, ss_cold and ff_cold and missed at ss_hot, and the stretch figure of 16 dB is reached at no
corner. At ss_hot this run trained +5, -4, -1 on each line. The same cells give 13.22 dB there with +5, -5, 0, the
codes that 36 of 56 model trainings at ss_hot end on (hand run of attempt 8 and bench run of attempt 14 in the note
on the canceller bench), so one code in the +0.5 UI tap decides the row at that corner. Holding each line's codes
to a zero sum removed the net code that let the neighbours' levels into the summing node at ss_cold, where the row
went from 8.12 dB in the whole run on commit 55f7fd1 to 11.36 dB (11.26 dB on the DC start). At ff_cold the row fell from 17.42 dB on +13,
-12, 0 to 14.43 dB on the codes now trained, a loss not traced yet. The activity-dependent residue of the first
canceller came from the front taps, whose pairs ran near triode at rx_input's output common mode, so their gain
followed the common-mode swing of each neighbour edge (note on tap gain against input common mode). Their pairs are
now lvt and their quads slvt.

## Link model

The model (`doc/model.md`) takes each corner's characterised responses and runs the Verilated controllers bit by
bit. The vertical opening is an estimate at 1e-12 from the ISI distribution with 1 mV rms noise and 0.02 UI rms
jitter, not a simulated error rate. The FEXT responses come from neighbour steps (note on characterisation for
the link model). Run: `signoff run`, schematic, `.ci/run` on a clean clone of commit 6a84a30, model on the run's
own characterisation.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| vertical opening at 1e-12, trained codes | 151.83 mV | 58.33 mV | 112.11 mV | 175.82 mV | at least 25 mV |
| superposition check against a transistor PRBS run, all 32 bits (run of commit 6a84a30) | 6.0 % | 8.0 % | 4.9 % | 5.7 % | |
| the same on 8 held-out bits (run of commit a241325) | 3.6 % | 4.1 % | 2.9 % | 3.9 % | |
| through gain under PRBS over the lone-bit gain | 0.962 | 0.941 | 0.958 | 0.976 | |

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
and zeros. Run: `signoff run`, `.ci/run` on a clean clone of commit 6a84a30.

| figure | value | limit |
|---|---|---|
| logic bench failures, of 17 cases | 0 | 0 |
| calibration failure flagged for an offset beyond the trim range | 1 case | at least 1 |
| range time-out flagged for coupling beyond ±0.35 | 1 case | at least 1 |
| unknown outputs after reset, of 180 output bits | 0 | 0 |

The planted logic fault (the LMS step taken with the error sign) fails 8 of the 17 cases. The same run
passed the 586 unit tests of the measurement code and the link model's 108 tests.

## Blocks

### Channel (bench model)

Three coupled lines of 3 mm (15 RLGC sections each, skin and dielectric branches) and an uncoupled clock line of
equal loss. The pads are not part of the figures. Run: `signoff run`, channel bench at tt, `.ci/run` on a clean
clone of commit 6a84a30.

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
its target at 11/14 VDD. sum_fold keeps its loop on the summing node. Run: `signoff sim signoff/plux.toml BENCH
--corner C` on commit 4c37484, schematic (delay_stage and tap_weight print the input common modes, from an
operating point of rx_input behind its pad and termination with the line at its mid level).

| node | tt | ss_hot | ss_cold | ff_cold | plan |
|---|---|---|---|---|---|
| rx_input outputs | 0.550 V | 0.521 V | 0.523 V | 0.577 V | 0.45 to 0.50 V at ss |
| dl_stage outputs | 0.550 V | 0.522 V | 0.523 V | 0.577 V | 0.45 to 0.50 V at ss |
| summing node over tap codes | see the tap table | 0.279 to 0.281 V | | | 0.25 to 0.32 V |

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
`dl_stage` and `tap_cell`, schematic (RX_RUN).

RX_TABLE

Compression is the large-signal gain out to each crosstalk peak against the small-signal gain at mid level. The
slope at the upper peak falls further (`rx_incremental_compression_high_db`, not a row). With the peaking in place
the bench's bandwidth figure no longer describes the stage.

### Delay stage

Cherry-Hooper stage: a degenerated gm pair into a shunt-feedback TIA, with explicit capacitors that set the delay
and a constant-gm bias that holds the gain. The TIA loads (320 Ω) hang from a shared node that a triode PMOS feeds
from VDD under a two-stage common-mode amplifier, so the output common mode is held at 11/14 VDD apart from the
tail current. The bench drives the first stages (A1, B1 and the victim's) at rx_input's output common mode through
rx_input's 1220 Ω × res_scale, as in the lane, and the second stages from the first. Run: delay_stage bench, five
stages loaded as in the canceller, schematic (DS_RUN).

DS_TABLE

The heavier source of rx_input's loads adds about 2 ps to the first stages against the earlier 800 Ω source, so
the stages at ss corners sit within 2 to 3 ps of the 45 ps limit.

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
point. Run: tap_weight bench (nominal and ten seeds of 10 mV/√fin), schematic (TW_RUN).

TW_TABLE

### Summing-node offset

The sum_offset bench seeds every device from the input stages to the slicers (ten seeds, 10 mV/√fin) and runs the
calibration search of CAL on each slicer (note on the summing-node offset and calibration reach). Run: `signoff sim
... sum_offset --corner ss_hot` on commit 4c37484, schematic. The bench carries no row, so CI does not run it, and
the other corners were run on the summer alone with the earlier tap bias (note on the boosted common gate).

| figure | ss_hot | aim |
|---|---|---|
| summing-node offset, sigma over ten seeds | 12.36 mV | at most 10 mV at ss (design review) |
| largest summing-node offset | 29.7 mV | |
| trim range, input-referred | 67.6 mV | at least ±40 mV |
| seeds that CAL brings within the trim range | 10 of 10 | every seed |

The summing-node offset misses the 10 mV sigma aimed at, and the aim stands open in `signoff/pending`. CAL
brings every seed within the trim range, so the slicer trims take the summing node's offset with the slicer's own.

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
schematic, `.ci/run` on a clean clone of commit 6a84a30.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| largest untrimmed / trimmed offset, 20 seeds | 24.4 / 2.44 mV | 24.4 / 2.12 mV | 25.6 / 1.88 mV | 23.1 / 2.06 mV | trimmed at most 10 mV |
| trim step, mean | 2.17 mV | 2.34 mV | 2.07 mV | 2.18 mV | at most 3 mV |
| trim span | -69.3 to +67.1 mV | -74.8 to +72.4 mV | -66.2 to +64.1 mV | -69.8 to +67.6 mV | at least ±40 mV |
| level step, mean over 0 to +127 | 2.66 mV | 2.83 mV | 2.63 mV | 2.63 mV | 2.0 to 3.0 mV |
| level step with the sign set, mean over 0 to −127 | 2.67 mV | 2.84 mV | 2.63 mV | 2.63 mV | 2.0 to 3.0 mV |
| level +127 with the trim at +31 | 408 mV | 423 mV | 403 mV | 405 mV | at least 190 mV |
| level −127 with the trim at −32 | −411 mV | −425 mV | −405 mV | −408 mV | at most −190 mV |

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

From the lane run at tt (`signoff run`, `.ci/run` on a clean clone of commit 6a84a30, schematic), 1.192 pJ/bit over
the compared window: the victim transmitter (`tx_lane` and `tx_clkfwd`) and the whole receiver, with the four line
terminations, both delay lines and the clock path. The neighbours' transmitters and the bench clock sources are not
counted. The through path's doubled current added about 0.1 pJ/bit to the first cut's 1.10 pJ/bit.

## Not characterised yet

Noise in transient, doubled wire loads, the controllers' OpenROAD flow, the two circuit faults and the layout
fault. Each stands in `signoff/pending` with its reason, beside the rows that are missed above. The summing-node
offset was measured at ss_hot only on the repaired bias, before the last cut in the taps' current.
