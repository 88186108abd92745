# Link model

The link model is a bit-by-bit simulator of one slice, written in C++17 in `model/`. It takes one corner's
characterised block responses from a parameter file, computes every slicer decision from the bits that the
victim and both neighbours sent, and closes the training loops through the Verilated `rx_ctrl` and `tx_ctrl`. It
finds the codes that the transistor lane uses, estimates the vertical opening at 1e-12, and is the plant of the
logic bench.

`make model` builds it into `build/model/` (`-O2`, Verilator with two jobs), `make model-test` runs its unit
tests, and `make logic` runs the logic bench.

## Sample equation

The parameter file (described in the note on the link model parameter file) holds the pulse responses at the
summing node on one time grid, whose zero is the victim's TX edge. Sample s is taken at s·UI + τ, with
τ = sample_ps(c) for even samples and sample_ps(c) + odd_skew_ps for odd ones, at clock code c. Responses are
interpolated linearly on the grid and are zero outside it. We first reduce every response to its cursors at the
sampling instant, k = s − m for sample s and bit m:

P(k) = p(kT+τ) + Σj Σi wji·vji(kT+τ),   Xj(k) = xj(kT+τ) + Σi wji·qji(kT+τ),

and then

y[s] = zero_level + Σj Σi wji·tap_zero_ji + Σk d[s−k]·P(k) + Σj Σk aj[s−k]·Xj(k),

with d and aj the line levels (0 or 1 for data, 0.5 while a transmitter drives its mid level) and wji the weight
of tap i of neighbour j at its code, from `tap_weight`. The victim's own FEXT onto each neighbour line, passed
through that line's taps (vji), is part of P. The cursors are recomputed only when a tap code or the clock code
changes.

Each decision adds a Gaussian jitter draw through the cursors' slopes and its own Gaussian noise draw, both at
the file's `noise_mv_rms` and `jitter_ui_rms`, from a generator seeded by `--seed`. A data slicer decides
y − offset − trim_step·trim > 0, and an error slicer adds level_step·level to its threshold (a negative level,
the sign set in `level_code`, takes the file's negative step).

## Eye height and opening

The eye height is the lowest sampled one minus the highest sampled zero over the compared bits, at the summing
node and without noise, the same definition that the lane applies to its transistor waveform. The sample that
decides sent bit n is s = n + k0, with k0 the cursor where P peaks.

The vertical opening at 1e-12 is a statistical estimate under stated assumptions:

- every bit of every line is independent and equiprobable, so the ISI is the sum of two-valued cursors, built as
  a histogram on a 0.02 mV grid;
- the slicer sees Gaussian noise of `noise_mv_rms`, added exactly through Q();
- the sampling instant moves by Gaussian jitter of `jitter_ui_rms`, taken through the cursors' slopes on 129
  nodes from −8 to +8 sigma, so a pattern's jitter term follows its own slope.

For each phase (even and odd) the contour of the ones is the highest threshold below which they fall with a
probability of at most 1e-12, and the contour of the zeros is found the same way from above. The opening of a
phase is the first minus the second, and the model reports the worse phase. A negative opening means that the
eye is closed at 1e-12.

## Controllers in the loop

The harness (`model/harness.cpp`) raises `clk2g` every cycle and `clk` with every fourth rising edge, as the
slice logic note requires. On each cycle it does the following:

- reads each transmitter's byte (`tx_data`, bit 0 first, or the mid level while `mid` is set) into that lane's
  bit history;
- computes the next `rx_data` and `rx_err` from the link, at the codes on the controller's outputs, with the
  error bits taken at word bits 6 and 7;
- feeds each neighbour's byte, as its own transmitter sent it, to `nbr_a_data` and `nbr_b_data`.

Every lane has its own `tx_ctrl`, built with `PHASE` 0, 42 or 84 in turn across the lanes, and its own TX divider
start (0 to 7 bits). The receiver's decisions lag the bits by a whole number of words, chosen from the earliest
cursor at any clock code, plus its own word start (0, 2, 4 or 6 bits). Register writes go in on the next `clk`
edge and reads are combinational, as on the register port.

The model acts as the host of the slice logic note's host sequence. It writes SCAN_CFG (64 words a point, 8
settle words) and DATA_PHASE, sets `run`, and in SCAN sweeps all 64 clock codes, reading ERR_COUNT once
`point_done` is set. A code is open when its count is zero. The codes are folded onto one UI of 4·quarter codes,
with quarter = UI/4 in codes from `sample_ps`, so an open region that crosses either end of the range is joined.
The centre of the longest open run becomes the data phase, written with quarter to DATA_PHASE and committed. In
RESCAN the sweep covers one UI around the data phase. After MISSION is reached, the error levels are set to half
the distance between the mean sampled one and zero of a PRBS run.

A single slice runs with `grant` held high, and its three transmitters follow the patterns that its receiver asks
for. The logic bench's two-slice case plays the link-level schedule of the slice logic note (see the note on
controller faults found on the link model for the two extra rules it needs).

## Command line

| command | does |
|---|---|
| `plux_model train --params FILE --codes-out FILE [--seed N] [--trace FILE]` | reset, CAL, SCAN, ALIGN, ADAPT and RESCAN through the RTL, then writes the codes |
| `plux_model eye --params FILE --codes FILE --bits FILE` | eye height over given bits, and the statistical opening, at given codes |

`train` writes the codes in the lane deck's `.param` format, with the names and ranges that the lane deck reads,
and a first comment line naming the parameter file, corner and seed. It prints `name = value` lines:

| figure | meaning |
|---|---|
| `vertical_opening_mv` | estimated opening at 1e-12 at the trained codes, all three lanes on PRBS, worse phase |
| `vertical_opening_even_mv`, `vertical_opening_odd_mv` | the same for each phase |
| `eye_height_mv` | eye over 1904 compared bits, PRBS-7 on the victim, PRBS-9 and PRBS-11 on the neighbours |
| `tap0` to `clock_delay` | the codes written |
| `flags`, `flag_bits` | the flags raised (names, and FLAGS as a number) |
| `data_phase`, `quarter` | DATA_PHASE after training |
| `neighbour_offset_a`, `neighbour_offset_b` | NBR_OFFSET found by ALIGN |
| `neighbour_true_offset_a`, `neighbour_true_offset_b` | the offset the model's own cursors give at the last ALIGN's clock code |
| `align_peaks_a`, `align_peaks_b` | ALIGN_A and ALIGN_B (largest, next) |
| `commits`, `adapt_restarts`, `training_words` | training counts |

`--trace` writes the codes and the state against 500 MHz words as CSV, every 256 words and at every change of
state. A training that ends with a flag raised still exits 0. A file that cannot be read or parsed, an unknown
option, or a training that does not reach MISSION within 30,000,000 words exits non-zero.

The bits file of `eye` holds the lines `v`, `a` and `b` (0/1 strings of equal length, index-aligned at the TX
pads) and `compare FIRST COUNT`. Lines sit low outside the strings.

## Logic bench

`make logic` runs `build/model/logic_bench` (the bench `logic` of `signoff/plux.toml`). It prints one line a case
with its result and reason, the names of the failed cases, and the figures `cases`, `failures`,
`calibration_fail_flagged` and `range_timeout_flagged`. A case that throws counts as a failure. Nominal cases
read `tests/cases/model_<corner>.params` when the characterisation has written it, and the synthetic stand-in
`tests/cases/model_synthetic_<corner>.params` until then, and each case line says which it read.

| case | passes when |
|---|---|
| `nominal_<corner>` (four corners) | MISSION with no flag, offsets equal to the model's own, opening at least that with the taps at zero |
| `calibration_beyond_trim` | a data odd offset of 55 mV (trim reaches −40 to +38.8 mV) raises its `cal_fail` |
| `range_timeout` | coupling twelve times nominal, which the taps at ±0.45 cannot match, raises `lms_range` and `lms_timeout` |
| `alignment_equal_phases`, `alignment_distinct_phases` | at each of the eight divider start phases, with the receiver's word start moved too, both offsets equal the model's own with no flag |
| `circular_phase_low`, `circular_phase_high` | the eye crosses an end of the clock range, and the first commit is within 2 codes (modulo one UI) of the centre of the model's own eye, with no time-out |
| `scan_writes_keep_adapt` | the rescan's clock-delay writes and an unchanged commit reach MISSION with no restart of ADAPT |
| `moved_commit_restarts_adapt` | a commit moved by 3 codes restarts ALIGN and ADAPT once, then a second rescan reaches MISSION |
| `two_slices_parity_schedule` | two adjacent slices on four lanes reach MISSION through the schedule, no granted slice sees a pattern it did not ask for over two words, every offset equals the model's own, and every tap ends within one step of a single slice's |
| `half_ui_start` | a run started half a UI from the eye centre ends within one step of every code of a run started at the centre |
| `neighbour_skew_half_ui` | with the neighbours half a UI late, training reaches MISSION; the outcome is printed |
| `narrow_fext_phases` | on a 6 ps front end, whose crosstalk is narrow and peaks at the edges, the stepped phases cut the peak crosstalk over a PRBS-7 window by at least 10 dB and adaptation at the data phase alone by less |
| `margin_windows_both_signs` | in MISSION after training at tt, with the victim's payload all zeros and then all ones and the even level starting at +dLev and the odd one at −dLev, three windows of 64 words give exactly the counts of samples and of margin events of the known answer, at a level that puts every sample inside the margin and at one that puts none there |

`make model-study` trains each corner with NBR_OFFSET forced to the offset found and to one bit either side, to
show how much ADAPT depends on ALIGN (see the note on controller faults found on the link model).

## Tests

`make model-test` runs `build/model/model_test`, which ends with `N passed, N failed` and exits non-zero on a
failure. Hand-built channels on a 1 ps grid give known answers:

- a single 100 mV pulse on a −50 mV zero level, alone and with a post-cursor of ±20 mV, checked for eye height
  and for each contour separately, so a swapped sign moves the wrong contour;
- a neighbour FEXT cursor of 12 mV against its tap at codes −12, 0 and +12 (eyes of 100, 88 and 76 mV), the
  victim's FEXT through a neighbour's tap at ±10 codes (105 and 95 mV), and a tap's own DC;
- slicer offset, trim and level signs at the code either side of a decision;
- Q(7.034) = 1.0035e-12, a single pulse with 1 and 2 mV of noise (openings 85.93 and 71.86 mV), twelve 1 mV
  post-cursors against a binomial sum, and jitter through a slope of 1.6 mV/ps at 0.02 and 0.04 UI;
- the worse of two unequal phases, with the even phase worse and then the odd one;
- the scan centre: an open run inside one UI, a run across the ends of the range, the longer of two runs in
  either order, a phase closed by one of its codes, nothing open and everything open;
- the peak crosstalk over PRBS-7 of a 10 mV pulse (10·64/127 mV), halved and raised by half by a tap at ∓5 codes;
- PRBS-7, 9 and 11 period and balance;
- parameter files from `tests/cases/`: the small valid file and every `model_bad_*` file (a missing or repeated
  record, nan, inf, a response or weight table one short, a garbled number, an unknown record, the version not
  first, no records), each of which must be refused, and a missing file;
- codes files (a written file, the lane's own file, a round trip, every range end, a missing, repeated or garbled code) and bits
  files (unequal lengths, a bad character, a window outside the bits, a missing line).

## Synthetic parameter files

Until the characterisation writes `tests/cases/model_<corner>.params`, the bench and the tests use files made by
`model/synth_params.py`, each marked as synthetic in its first line. They are shaped like the slice but come from
no simulation: a two-pole front end (11 to 18 ps a pole by corner), delay stages of two equal poles with the
stage's group delay (22 to 38 ps), far-end crosstalk as the negative derivative of the aggressor scaled to 12% of
a step, a tap weight of 0.0145 a code with a slight compression, 1.05 to 1.75 ps a clock code, slicer offsets of
3, −5, 7 and −2 mV, a trim step of 1.25 mV and a level step of 2.5 mV. The `logic_*` files change one thing each
(a 55 mV offset, twelve times the coupling, the eye moved to either end of the clock range, a 6 ps front end).
The broken `model_bad_*` files are cut from `model_small_good.params` by the same script. `python3
model/synth_params.py` writes them all again.

## Results on the synthetic files

These come from the model on the synthetic files. They show that the tool chain and the loops work, not the
slice's margins. Runs: `build/model/plux_model train --params tests/cases/model_synthetic_<corner>.params
--codes-out FILE` (seed 1), 27,575 to 28,487 words a corner and under a second each. The opening with the taps
at zero, at the same clock code, comes from the logic bench's nominal cases.

| corner | vertical opening | with taps at zero | eye height | taps 0 to 5 | clock code | flags |
|---|---|---|---|---|---|---|
| tt | 100.3 mV | 71.0 mV | 114.4 mV | 7 -3 -3 7 -3 -3 | 44 | none |
| ss_hot | 37.7 mV | 9.7 mV | 51.7 mV | 6 -2 -4 6 -2 -4 | 30 | none |
| ss_cold | 44.6 mV | 18.0 mV | 58.6 mV | 6 -2 -4 6 -2 -4 | 33 | none |
| ff_cold | 155.9 mV | 133.7 mV | 180.0 mV | 7 -3 -3 7 -4 -3 | 60 | none |

The openings are estimates with 1 mV rms noise and 0.02 UI rms jitter. The peak crosstalk of the
`narrow_fext_phases` case falls by 11.5 dB with the stepped phases and by 1.8 dB at the data phase alone.
`doc/img/model_training_trace.png` and `doc/img/model_opening_scan.png` are drawn by
`model/plot_model.py` from the tt run.

The logic bench (`make logic`) passes all 17 cases on the present RTL. Its first runs failed the four nominal
cases on a fault of the sign table in ADAPT, kept with its figures in the note on controller faults found on the
link model.

## What the model leaves out

- Every block is linear and time-invariant around its operating point. Compression, the slicers' clock kickback
  and supply noise are not modelled.
- Noise and jitter are Gaussian with the values the file assumes. A rate from the model is an estimate under
  those assumptions, and a bit-by-bit run proves no low error rate.
- The slicer has no metastability, hysteresis or memory, and the demux and divider timing is ideal.
- Clock codes take effect at once, and the forwarded clock has no wander.
- Only one slice with its two neighbours (or two adjacent slices in the bench) is modelled, not all eight lanes.
