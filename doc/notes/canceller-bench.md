# Canceller bench

The canceller bench measures the crosstalk_reduction row: the peak crosstalk at the summing node with the victim
quiet, at zero codes over that at the codes that the link model's training found at the same corner.

## Deck

The deck holds the two neighbour tx_lane copies on PRBS-9 and PRBS-11 (64 bits into their sequences, as in the
lane) on a bench supply, the forwarded clock from neighbour A's buffered clocks through tx_clkfwd, the victim's
tx_sst driven from a bench source, both traces, the four rx_input, the canceller, the whole clock path at the
trained clock code, and the four slicers with their DACs and latches as the summing node's load. Neighbour B's
buffered clocks drive a tx_xor2, so both copies carry the lane's clock load. The word stage after the latches is
left out.

The victim is held low for 1.5 words of lead-in and a 2.5-word window, steps high and is held high for a second
2.5-word window after 300 ps. Four runs are made:

| run | taps | neighbours |
|---|---|---|
| zero, active | 0 | PRBS |
| zero, quiet | 0 | all zeros |
| trained, active | trained | PRBS |
| trained, quiet | trained | all zeros |

Clock code, trims and levels are the trained ones in all four. At ss_hot the deck has no DC operating point, for
the reason given in the note on the lane operating point at ss_hot (the dividers' TSPC loops leak with the clocks
held), and ngspice then starts from a supply ramp and a rest as the lane deck does. The crosstalk is the active run less the quiet
run with the same taps, so the victim's own step, the slicers' kickback and the start-up transients leave it.

## Figures

| figure | meaning |
|---|---|
| xtalk_reduction_low_db, xtalk_reduction_high_db | peak of the crosstalk over the window at zero codes over the peak at trained codes, victim low and high |
| xtalk_reduction_db | the worse of the two, judged by the row (10 dB, stretch 16 dB) |
| sampled_reduction_db | the same ratio taken only at the slicers' decision instants (falling edges of ck_even and ck_odd), the worse level |
| kickback_mv | peak-to-peak of the part of the zero-code quiet run that repeats every 2 UI, after a straight line is taken out, the worse window |
| xtalk_peak_zero_*_mv, xtalk_peak_trained_*_mv | the peaks behind each ratio |

## Results at tt

Two runs of `signoff sim signoff/plux.toml canceller --corner tt` on the schematic, each on the codes that the model
trained on the same run's characterisation. The first ran on the cells before the through gain was raised (a
through gain of 1.33 in the weight deck), the second on the cells with the raised gain and equaliser (2.80).

| figure | through gain 1.33 | through gain 2.80 |
|---|---|---|
| trained tap codes, clock code | +9, -7, -1, +9, -6, -1; 43 | +8, -6, -3, +9, -6, -3; 40 |
| xtalk_reduction_low_db | 8.4 (10.39 to 3.96 mV) | 10.5 (44.67 to 13.35 mV) |
| xtalk_reduction_high_db | 7.8 (10.00 to 4.09 mV) | 8.7 (37.08 to 13.57 mV) |
| xtalk_reduction_db | 7.8, a miss against 10 dB | 8.7, a miss against 10 dB |
| sampled_reduction_db | 4.4 | -0.4 |
| kickback_mv | 7.0 | 11.7 |
| CPU time | 18.3 min, one worker | 11.7 min, two workers |

At ss_hot, on the raised-gain cells (through gain 2.13, codes +6, -5, -2, +6, -5, -2), the same command gave
10.0 dB with the victim low (21.07 to 6.67 mV) and 6.7 dB with it high (16.86 to 7.77 mV), so xtalk_reduction_db
6.7, sampled_reduction_db 4.1 and kickback_mv 3.5, in 23.5 CPU minutes on two workers with the operating point
from the supply ramp.

The two tt runs printed kickback_mv under an earlier definition (largest departure from a 2-UI running mean, 4.7 and
6.7 mV). The values above apply the present definition to the same quiet runs.

On the present cells the study below puts the trained codes at 14.4 dB over 160 bits of PRBS crosstalk built from
the characterised responses, and the peak fit at 15.9 dB, so the codes are not what fails the row. The transistor
crosstalk departs from the superposed responses by up to 5.4 mV at zero codes and 11.3 mV at the trained codes,
with a mean offset of -2.1 and -3.8 mV. The trained residual peaks at 13.3 mV where the responses predict 9.1 mV.
The same departure shows as a superposition error of 9.6% in the characterisation, against 4.5% at the lower
gain. The crosstalk path from the neighbours to the summing node is no longer linear enough for a linear
canceller at this gain, and the victim-high window, where the summing node sits at the other end of its swing,
is the worse one.

The departure came from taps 0 and 3, which take the neighbours' rx_input outputs directly. Their pairs ran near
triode at that input's common mode, so their gain followed the 50 mV common-mode swing of each neighbour edge.
The cause, the hand decks that found it and the fix are in the note on tap gain against input common mode.

At the lower gain, two causes show when the bench's crosstalk is set beside the characterised responses
superposed on the same neighbour bits (a hand analysis of the first run):

- The trained codes pass part of each neighbour's average level into the summing node, because the codes on
  each line do not sum to zero (+1 on A, +2 on B). The superposed responses put the mean of the residual at
  +3.2 mV for these codes, and the study puts them at 6.2 dB over 160 bits of PRBS. Every fit of the study keeps
  the net code of each line near zero.
- The transistor crosstalk sits 1.0 to 1.5 mV below the superposed responses over the whole window, at zero
  codes (-1.0 mV) as at any codes, and this offset follows the neighbours' activity. No linear tap can cancel
  it. With the rounded peak fit of the study (+8, -6, -2, +7, -4, -4) in place of the trained codes (a hand run
  of the trained pair on the first run's netlist, beside its zero-code pair) the bench gave 8.2 dB (low) and
  7.9 dB (high), where the superposed responses predict a residual peak of
  2.1 mV against the 4.0 mV simulated. About its own mean that residual peaks at 2.4 mV, which would be 12.3 dB.
  It is the same size and sign as the 2 mV by which the characterisation's PRBS check run departs from
  superposition while the lines switch. It was later traced to the common-mode dependence of taps 0 and 3
  described above.

The bench's windows hold 20 bits of each neighbour. On the first run's trained codes the study finds a 1.6 dB
lower reduction over 160 bits than the bench does over its windows, so a longer window would make the row
harder.

## Results on the present cells

The taps and through_gm now have lvt pairs and slvt quads (see the note on tap gain against input common mode).
One run of `signoff sim signoff/plux.toml canceller` at each corner, on the schematic, each on the codes that
the model trained on the same run's characterisation. The fold-node bleed in sum_fold (note on the operating point
of the summing side) was added after the first tt and ss_hot runs, and the table holds the runs made with it.
The tt run gave the same figures as before to within 0.01 mV. At ss_hot the training moved tap 0 from +5 to +6,
and the worse level went from 8.56 to 8.25 dB.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trained tap codes, clock code | +8, -8, 0, +9, -8, 0; 42 | +6, -5, -1, +5, -5, -1; 25 | +6, -5, -1, +6, -5, -1; 30 | +13, -12, 0, +14, -12, 0; 57 |
| through gain (characterisation) | 3.05 | 2.42 | 3.08 | 3.20 |
| superposition error (characterisation) | 7.1% | 9.3% | 6.4% | 5.9% |
| xtalk_reduction_low_db | 16.2 (43.93 to 6.83 mV) | 11.7 (21.39 to 5.55 mV) | 12.0 (39.22 to 9.82 mV) | 16.4 (56.07 to 8.45 mV) |
| xtalk_reduction_high_db | 15.0 (38.32 to 6.80 mV) | 8.3 (18.61 to 7.20 mV) | 10.9 (34.61 to 9.84 mV) | 13.8 (48.85 to 10.02 mV) |
| xtalk_reduction_db | 15.0, met | 8.3, a miss against 10 dB | 10.9, met | 13.8, met |
| sampled_reduction_db | 8.3 | 6.6 | 7.5 | -4.3 |
| kickback_mv | 5.4 | 4.0 | 5.3 | 8.0 |

At ss_hot the residue is now close to linear. In a hand deck at ss_hot (the pulse deck with 40 bits of PRBS and
the codes of the first run, +5, -5, -1, +5, -5, -1), the transistor run departs from the superposed lone-bit
responses by 2.4 mV (victim low) and 1.7 mV (victim high), against a trained residual of 5.6 and 6.8 mV. The
superposed responses alone already leave 6.4 and 7.0 mV. The lone-bit responses taken with the victim high differ
from those taken with it low by 0.7 mV at the trained codes, so the victim level costs little.

At ss_hot the codes and the bench's short windows both cost margin. The weights there are near 0.07 of
through, so one step of code is about a fifth of a weight. On the ss_hot parameter file the study puts the
trained codes at 12.1 dB over 160 bits (11.7 dB for those of the first run), the rounded peak fit
(+5, -4, -2, +6, -6, 0) at 13.2 dB, and four-phase LMS rounded to +5, -4, -2, +5, -4, -2 at 12.6 dB. The bench's
high window reaches only 8.3 dB on the trained codes, because its 20 bits hold a quieter stretch of the
neighbours (see below).

## Residue at ss_hot

The victim-high window at ss_hot misses the row because of the mean of its residual, not its shape. The trained
codes (+5, -5, -1 on each line) leave a net weight of -0.023 of through on each line, mostly from tap 2's -1 and
from the front taps' lower weight per code (0.0130 of through against 0.0147 for the taps behind a dl_stage). The
taps then pass -2.0 to -2.7 mV of the neighbours' average level to the summing node, which the crosstalk itself
does not hold. On the same transistor runs, codes with 0 in taps 2 and 5 meet the row with 3 dB to spare.

We took the ss_hot run of attempt 7 (`signoff sim signoff/plux.toml canceller --corner ss_hot`, schematic) and
set its crosstalk beside the lone-bit responses of the same run's characterisation (FEXT without the PRBS gain),
superposed on the same neighbour bits. The neighbours' first bit was placed at the pads by a fit to the zero-code
run (1.3 mV rms left over the low window).

| figure | victim low | victim high |
|---|---|---|
| zero-code peak, bench | 19.90 mV | 18.28 mV |
| trained peak, bench | 4.88 mV | 6.93 mV |
| trained peak, superposed responses | 3.85 mV | 4.38 mV |
| FEXT gain of the bench over the responses, A / B | 1.01 / 0.98 | 1.03 / 1.03 |
| tap gain of the bench over the responses, A / B | 1.06 / 1.08 | 1.04 / 1.03 |
| mean of the zero-code crosstalk, bench / superposed | 1.39 / 2.52 mV | 0.23 / 2.23 mV |
| mean of the trained residual, bench | -1.34 mV | -1.85 mV |
| trained reduction taken about the residual's own mean | 15.0 dB | 11.1 dB |

The bench's crosstalk follows the responses within 3% (FEXT) and 8% (taps) in gain, and what is left after the
gains and means are fitted (0.6 mV rms at zero codes, 1.2 to 1.4 mV rms for the taps) does not lock to the
slicers' clock edges. The paths themselves are close to linear at ss_hot:

- A DC sweep of the victim's line through rx_input, dl_stage, through_gm and sum_fold (hand deck, zero codes)
  gives a gain to the summing node of 0.757 at the low level and 0.732 at the high level. The fold's share does
  not move between the levels (0.626 of the dl_stage output at both), and the fold nodes sit at 0.430 V.
- In the pulse deck with the victim held from the start and 40 bits of PRBS on both neighbours (hand decks), the
  even-order part y(x) + y(not x) - y(ones) - y(zeros) of the summing node peaks at 1.4 mV (victim high) and
  2.9 mV (victim low) at zero codes, and at 2.4 and 4.3 mV at the trained codes.

The pulse deck reproduces the bench with the same neighbour bits at both victim levels, so the victim level does
enter, but through the mean:

| pulse deck, 40 bits | victim low | victim high |
|---|---|---|
| zero-code peak and mean | 19.79 mV, +0.97 mV | 18.68 mV, +0.23 mV |
| trained peak and mean | 4.99 mV, -1.16 mV | 6.64 mV, -1.78 mV |
| reduction, and about the residual's mean | 12.0 dB, 14.3 dB | 9.0 dB, 11.7 dB |
| even-order mean at zero codes, summing node | +1.03 mV | -0.43 mV |

The tap contribution to the mean is the same at both levels (-2.1 and -2.0 mV). The crosstalk's own mean is
set by a small rectification in dl_stage and through_gm whose sign follows the victim level (at the fold nodes
+0.38 mV with the victim low and -0.15 mV with it high). With the victim low it offsets part of the taps' mean,
and with the victim high it does not.

### Why the model rates these codes at 11.7 dB

The characterised FEXT responses hold a mean that the transistors do not. The study on them puts the superposed
zero-code crosstalk at +2.2 to +2.5 mV of mean against 0.2 to 1.4 mV on the bench, so a net negative tap weight
looks right to the model.

- The victim's lone bit leaves a slow tail (0.7 mV 500 ps after its bit, 0.2 mV after 850 ps), and neighbour A's
  lone bit follows it 14 UI later in the same run. fext_a therefore starts at +0.19 mV and carries 1.4 of its
  2.2 mV UI of area from the victim. A run with A's lone bit alone gives 0.93 mV UI (hand deck, ss_hot).
- A step of A moves the summing node by only 0.075 mV 6 ns later (hand pulse deck, zero codes, 0.09 mV in the
  DC sweep), so a linear response would have 0.05 mV UI of area. The rest of the lone bit's area is the
  rectification above. Superposition counts it once a bit, where the transistors give it once an edge pair.
- With A's response taken from a step, s(t) - s(t - 1 UI), for both neighbours (hand run, B from A mirrored),
  the study rates the trained codes at 7.5 dB against 8.4 dB on the bench, and rounds the peak fit to +5, -5, 0
  on each line (13.5 dB).

ADAPT does not follow. On that parameter file the model still trains +5, -5, -1, +5, -5, -1 on 7 of 8 seeds (0 in
tap 2 on the eighth), and on the file with only the victim's tail removed it ends on -1 in taps 2 and 5 on all 8.
One code there is about a fifth of the line's weight, so this single step decides the row.

### Codes on transistors

The trained pair of attempt 7's decks was run again by hand at other codes, and the bench's figures were taken
against attempt 7's zero-code pair (same netlist, corner and trained clock code, trims and levels, schematic).

| codes on each line | net weight a line | xtalk_reduction_low_db | xtalk_reduction_high_db | sampled_reduction_db |
|---|---|---|---|---|
| +5, -5, -1 (trained) | -0.023 | 12.21 (4.88 mV) | 8.42 (6.93 mV) | 6.98 |
| +5, -5, 0 | -0.008 | 14.27 (3.85 mV) | 13.22 (3.99 mV) | 14.22 |
| +6, -6, 0 | -0.010 | 13.12 (4.40 mV) | 14.08 (3.61 mV) | 12.28 |

The pulse deck above gives the same order over 40 bits of each neighbour's PRBS and over its complement, with the
victim held low or high from the start (hand decks, schematic):

| codes on each line | victim low, PRBS / complement | victim high, PRBS / complement |
|---|---|---|
| +5, -5, -1 | 11.97 / 11.42 dB | 8.98 / 10.33 dB |
| +5, -5, 0 | 13.55 / 13.53 dB | 13.72 / 14.23 dB |

At the two corners that miss, the net weight is three to six times that at the two that meet. The weights below
are read from the parameter files of `make params` (schematic) at the codes of line A in the results on the
present cells (tt, ff_cold, attempt 3) and in attempts 6 and 7 (ss_cold, ss_hot).

| corner | codes on line A | net weight a line | weight of one code, front / stage taps | row |
|---|---|---|---|---|
| tt | +8, -8, 0 | -0.005 | 0.0141 / 0.0147 | 15.02 dB, met |
| ff_cold | +13, -12, 0 | +0.009 | 0.0143 / 0.0148 | 13.76 dB, met |
| ss_hot | +5, -5, -1 | -0.023 | 0.0130 / 0.0147 | 8.42 dB, missed |
| ss_cold | +5, -5, -2 | -0.031 | 0.0144 / 0.0147 | 8.12 dB, missed |

The cells support the row at ss_hot. What has to change is the code that training ends on in taps 2 and 5, and
the characterised FEXT responses that tell the model a net negative weight is right. Both lie outside the cells.
The dl_stage output common mode was measured on the way (0.416 V, note on the dl_stage output common mode) and
is not the cause.

## Codes held to a zero sum

The crosstalk carries almost no DC, so ADAPT now holds each line's three codes to a zero sum while they adapt
(Slice logic, ADAPT). Taps 0 and 2 follow sign-sign LMS along s0 - s1 and s2 - s1, and tap 1 is set to
-(tap 0 + tap 2). The code sum is zero, and the net weight is then set only by the front taps' lower weight per
code.

On the lone-bit parameter files of `make params` (schematic) the logic bench trains:

| corner | codes on each line, before | with the zero sum | model opening, before / with the zero sum |
|---|---|---|---|
| tt | +8, -7, -1 | +8, -7, -1 | 153.0 / 153.0 mV |
| ss_hot | +5, -5, -1 | +5, -5, 0 | 56.1 / 57.2 mV |
| ss_cold | +5, -5, -2 | +6, -6, 0 | 114.2 / 117.0 mV |
| ff_cold | +13, -12, 0 | +12, -10, -2 | 177.1 / 172.7 mV |

`python bench/training_spread.py` on the same four files (seeds 1 to 8 and the six changed copies, 56
trainings a corner, model only):

| corner | codes on each line, trainings | largest move of a tap | clock codes |
|---|---|---|---|
| tt | +8, -7, -1 in all 56 | 0 | 42 |
| ss_hot | +5, -5, 0 in 48, one line at +5, -4, -1 in 6, both lines in 2 | 1 LSB | 25, 26 |
| ss_cold | +6, -5, -1 in 49, +6, -6, 0 in 7 | 1 LSB | 30, 31 |
| ff_cold | +12, -10, -2 in 45, line A at +11, -9, -2 in 4, line A at 0, 0, 0 in 7 | 12 LSB | 57 |

The seven trainings at ff_cold with line A at zero all use seed 8. ALIGN raises `nbr_align_fail` for A there,
because its two largest correlations (3071 and 2465) differ by a ratio of 1.246 against the 1.25 required, and
A's taps are then held. The model built from the RTL before this change gives the same flag and peaks at that
seed, so the zero sum does not cause it.

The superposed responses still misjudge the codes, because the FEXT responses in these files carry the false mean
described above. They rate +5, -5, 0 at ss_hot at 10.24 dB against 11.55 dB for +5, -5, -1, and +12, -10, -2 at
ff_cold at 14.95 dB against 12.04 dB for +13, -12, 0.

On transistors (`signoff sim signoff/plux.toml canceller --corner C`, PLUX_WORKERS=2, schematic, each on the
codes that the model trained on the same run's characterisation, before the FEXT responses were taken from steps):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trained codes on each line, clock code | +8, -7, -1; 42 | +5, -5, 0; 25 | +6, -6, 0; 31 | +12, -10, -2; 57 |
| xtalk_reduction_low_db | 15.19 (42.35 to 7.37 mV) | 14.27 (19.91 to 3.85 mV) | 14.97 (37.67 to 6.72 mV) | 13.50 (54.54 to 11.53 mV) |
| xtalk_reduction_high_db | 14.92 (38.42 to 6.89 mV) | 13.22 (18.28 to 3.99 mV) | 14.73 (33.97 to 6.23 mV) | 13.01 (49.99 to 11.18 mV) |
| xtalk_reduction_db | 14.92, met | 13.22, met | 14.73, met (hand run, below) | 13.01, met |
| sampled_reduction_db | 7.77 | 14.22 | 12.41 | -5.94 |
| kickback_mv | 4.52 | 3.34 | 8.81 | 8.23 |

At ss_hot the bench repeats the hand run of attempt 8 on the same codes to 0.01 dB, and tt trains the codes of
attempt 6 and gives the same 14.92 dB.

At ss_cold the bench's trained active deck found no operating point. Source stepping failed and the supply-ramp
start stopped with "timestep too small" after singular-matrix warnings at an internal node of the data-odd
slicer (`n.xsado.ninn#t`), while the other three decks of the run started from their DC operating point. The
same deck, with gmin stepping skipped and the supply-ramp start at a 1 ps step in place of 5 ps, ran to the end
by hand (23 minutes). The figures above take that run against the bench's other three decks. With a 1 ns supply
ramp in place of 0.2 ns the deck failed in the same way.

At ff_cold the row holds, but it falls from 17.42 dB (attempt 6, +13, -12, 0) to 13.01 dB, and the stretch
figure of 16 dB is no longer reached there. The superposed lone-bit responses rate the new codes
higher (14.95 against 12.04 dB), the opposite of the transistors, as they did at ss_hot before the change. The
loss was not traced further.

### On the step FEXT responses

Once the FEXT responses came from neighbour steps (note on characterisation for the link model), the same
command at ff_cold trained +11, -9, -2 on each line at clock code 57 and gave 14.96 dB with the victim low
(54.54 to 9.75 mV) and 14.41 dB with it high (49.99 to 9.51 mV), so xtalk_reduction_db 14.41, sampled_reduction_db
-5.15 and kickback_mv 8.17. At ss_cold it trained +6, -5, -1 at clock code 30, and this time the zero-code active
deck found no operating point (note on the operating point at ss_cold). With the hand start of attempt 14 on the
zero-code active deck and on both trained decks (about 20 minutes each), against the bench's zero-code quiet deck,
it gave 12.09 dB low (37.59 to 9.34 mV) and 11.28 dB high (34.12 to 9.31 mV), so 11.28 dB, sampled_reduction_db
7.74 and kickback_mv 8.43. The row holds, but +6, -5, -1 gives 3.4 dB less than the +6, -6, 0 of attempt 14.

On the step files `python bench/training_spread.py` (56 trainings a corner, model only) ends on one code set in
all 56 trainings at ss_cold (+6, -5, -1) and ff_cold (+11, -9, -2). At tt 53 of 56 end on +8, -7, -1, and at
ss_hot 36 end on +5, -5, 0, 18 on +5, -4, -1 and 2 on a mix of the two. The seed-8 ALIGN failure at ff_cold does
not occur on the new file.

## Study of the codes

`bench/canceller_study.py` reads a characterised parameter file, builds 160 bits of each neighbour's PRBS
crosstalk from the responses, and fits the six weights in three ways: to the peak over the whole window, by
sign-sign LMS at the sampling instants of one to eight clock phases around the data phase, and with each result
rounded to codes. On the tt file of the first run (through gain 1.33), with the phases about clock code 43
(106 ps):

| fit | window reduction | rounded to codes |
|---|---|---|
| peak over the window | 17.3 dB | 15.5 dB (+8, -6, -2, +7, -4, -4) |
| LMS at the data phase only | 7.3 dB | 7.1 dB |
| LMS, 2 phases 0.125 UI apart | 11.8 dB | 9.5 dB |
| LMS, 2 phases 0.25 UI apart | 13.1 dB | 13.0 dB |
| LMS, 2 phases 0.5 UI apart | 13.1 dB | 14.8 dB |
| LMS, 4 phases 0.25 UI apart | 13.7 dB | 13.5 dB (+8, -6, -2, +7, -4, -3) |
| LMS, 8 phases 0.125 UI apart | 13.8 dB | 13.5 dB |

Adapting at the data phase alone leaves the row short, as expected. Once the phases spread over a quarter UI or
more, LMS reaches 13 to 15 dB after rounding, and four phases a quarter UI apart (13.5 dB) meet the aim of 13 dB,
so we keep the plan's choice. The spread between rounded results is as large as that between phase sets, so the
final code step matters as much as the phase count.

Where the residue lies, on the same file:

- Rounding the peak fit to codes costs 1.8 dB.
- Removing the crosstalk later than tap 2's reach (where tap 2's response has fallen below 5% of its peak) lifts
  the peak fit from 17.3 to 18.3 dB, so the tail costs about 1 dB.
- Tap a1's response peaks 2 ps after the victim's through response and differs from it in shape by 1.8% of the
  peak, so unequal tap and victim paths cost little.
- The codes that ADAPT ends on cost the most in the study: 6.2 dB against 13.5 dB for the same four phases.
- On transistors, the activity-dependent offset above holds the bench near 8 dB even on the study's codes.

On the file of the second run (through gain 2.80, clock code 40) the same study gives 15.9 dB for the peak fit,
13.9 dB rounded, 0.9 dB for LMS at the data phase alone, and 13.1 to 13.3 dB rounded for every LMS set of four
or eight phases. Four phases a quarter UI apart stay among the best choices.

## Robustness of the trained codes

A 1 fs change in one entry of the characterised clock-delay table moves the sample times of clock codes 32 to 63,
and on the tt run it moved tap 5 from -3 to -2 and the row from 8.45 to 10.62 dB. We measured how far such
changes move the codes on the link model alone. `bench/training_spread.py` trains the model on a parameter file
with seeds 1 to 8, on the file itself and on six copies changed by far less than the characterisation resolves:
the sample times of codes 32 to 63 moved by +1 fs, -1 fs, +0.1 ps and -0.1 ps, the largest sample of fext_a
scaled by 1 + 1e-4 and that of tap_b2 by 1 - 1e-4. Each of the 56 code sets is scored by the study's superposed
window reduction over 160 bits. The seed sets the model's noise and jitter draws, so it stands for the noise
that a real training sees.

Run: `python bench/training_spread.py tests/cases/model_<corner>.params`, model only, on the parameter files
made by `make params` on the schematic.

| corner | end of ADAPT | worst | median | code sets | largest move of a tap | changed copies |
|---|---|---|---|---|---|---|
| tt | mean of the last eight moves | 10.95 dB | 14.04 dB | 11 | 2 LSB | 19 |
| tt | mean of the last 32 rounds | 15.09 dB | 15.09 dB | 1 | 0 | 0 |
| ss_hot | mean of the last eight moves | 9.49 dB | 12.31 dB | 8 | 1 LSB | 10 |
| ss_hot | mean of the last 32 rounds | 12.14 dB | 12.14 dB | 2 | 1 LSB | 4 |
| ss_cold | mean of the last eight moves | 8.35 dB | 10.36 dB | 7 | 1 LSB | 16 |
| ss_cold | mean of the last 32 rounds | 8.52 dB | 9.66 dB | 6 | 1 LSB | 14 |
| ff_cold | mean of the last eight moves | 9.65 dB | 9.65 dB | 4 | 1 LSB | 5 |
| ff_cold | mean of the last 32 rounds | 10.98 dB | 11.99 dB | 7 | 1 LSB | 11 |

The last column counts the trainings on the 48 changed copies whose codes differ from those on the file itself
at the same seed.

- Before the change, the +1 fs copy at seed 1 repeated the event at tt: +8, -6, -3, +9, -6, -2 at clock code
  41 in place of +8, -6, -3, +9, -6, -3. The sample-time changes moved the codes far more often than the
  response changes, which did so in one of their 64 trainings before the change (together with the clock code)
  and in none after it.
- The earlier end took the mean of the last eight code moves, which covered 600 to 1000 words (two to four rounds)
  and weighted each code by its moves rather than its time. ADAPT now ends on the rounded mean of every update
  word of the last 32 of its 64 rounds (Slice logic, Loops). At tt every training ends on
  +8, -6, -3, +8, -6, -3.
- At the other corners the codes still differ by one LSB in some taps. A per-word trace of the same trainings
  (seed 1 to 4, a scratch build of the model that records every word) puts the centre of the dither within a
  few hundredths of a half code in those taps, for example 5.51, -4.55, -2.60, 5.58, -4.57, -2.48 at ss_cold.
  Both neighbours are then equally the loop's optimum. Averaging 96 of 128 rounds gave the same spread at
  ss_cold and ff_cold, so a longer window does not help.
- The clock code that SCAN commits differs by one between seeds (40 or 41 at tt, 28 or 29 at ss_cold), and at
  ss_cold and ff_cold the two clock codes end on different codes.

On transistors the stable code does not help the row. One run of
`signoff sim signoff/plux.toml canceller --corner tt` (PLUX_WORKERS=2, schematic, 10 minutes of wall time)
trained +8, -6, -3, +8, -6, -3 at clock code 41 on its own characterisation, which matched the tt parameter
file, and gave:

| figure | value |
|---|---|
| xtalk_reduction_low_db | 9.52 (44.18 to 14.77 mV) |
| xtalk_reduction_high_db | 7.74 (36.63 to 15.02 mV) |
| xtalk_reduction_db | 7.74, a miss against 10 dB |
| sampled_reduction_db | -0.58 |
| kickback_mv | 5.09 |

The superposed responses rank these codes first (15.1 dB), ahead of the +9 in tap 3 of attempt 1 (14.5 dB, 8.45
dB on transistors) and the -2 in tap 5 of the 1 fs run (12.1 dB, 10.62 dB on transistors). The transistor
ranking is the other way round, so the transistor residue and not the end of ADAPT decides the row, as the
results above already suggest.

## ADAPT's phase positions

ADAPT steps through -2, -1, 0 and +1 quarter UIs about the data phase, while the study's four phases are centred
(-1.5 to +1.5 quarters). The figures that first compared the two sets took a quarter UI as 12 codes at every
corner. The host writes the quarter that the delay table gives, which on the present parameter files is 12 codes
at tt, 9 at ss_hot, 10 at ss_cold and 15 at ff_cold, so those figures placed ADAPT's phases wrongly away from tt.
`bench/training_spread.py` now takes the quarter as the host does, and with `--phase-sets` it scores the study's
LMS optimum, rounded, for the phase counts and steps of ADAPT_CFG that span at most two UI, at the clock codes
that training commits.

On the parameter files of the present cells (`make params`, schematic, with the fold-node bleed), at ADAPT's
four phases and the centred four phases (clock code 42, 25, 30 and 57):

| corner | rounded LMS optimum, ADAPT's phases | rounded LMS optimum, centred |
|---|---|---|
| tt | 11.96 dB | 11.33 dB |
| ss_hot | 9.75 dB | 12.62 dB |
| ss_cold | 9.97 dB | 9.36 dB |
| ff_cold | 11.41 dB | 11.32 dB |

To see whether training follows, we built the model with centred phases. The positions were counted in half
quarters, the clock code was data phase + ⌊u·`quarter`⌋, and each tap's neighbour bit and boundary test were
taken from the half-quarter position. It passed the logic bench (16 of 16, on the previous parameter files),
the reset test, lint and synthesis without latches, and the LMS sign fault was still caught. We then ran
`python bench/training_spread.py` on the four files with each model (seeds 1 to 8 and the six changed copies,
56 trainings a corner, model only):

| corner | ADAPT's phases, worst | median | centred, worst | median |
|---|---|---|---|---|
| tt | 13.93 dB | 13.93 dB | 10.79 dB | 13.93 dB |
| ss_hot | 11.46 dB | 11.73 dB | 9.82 dB | 11.72 dB |
| ss_cold | 11.48 dB | 11.48 dB | 11.60 dB | 11.60 dB |
| ff_cold | 11.67 dB | 12.78 dB | 10.44 dB | 11.94 dB |

The trained codes do not follow the study's optimum. Training ends on -1 in taps 2 and 5 at tt, ss_hot and
ss_cold, where the study's LMS puts -2 to -4, and at every corner it scores above the study's rounded optimum at
ADAPT's own phases.
Centred phases leave the median unchanged at tt and ss_hot, lower the worst by 1.2 to 3.1 dB at tt, ss_hot and
ff_cold and the median by 0.8 dB at ff_cold, and gain 0.12 dB at ss_cold. We kept ADAPT's phases as they are.

Other settings were scored by the study only and not trained. Three phases a quarter UI apart give 12.87 dB at
tt, 11.59 dB at ss_hot and 10.71 or 9.97 dB at ss_cold (clock code 30 or 31). No phase set leads at every corner,
and most differences come from one LSB in one or two taps.

## Cost

Each run holds about 2500 devices and costs about 55 CPU seconds a simulated nanosecond. The first signoff run at
tt took 18.3 CPU minutes: 4.7 for the characterisation and training and about 13.6 for the four 3.6 ns runs.
The bench now runs two decks at a time, and `signoff sim signoff/plux.toml canceller --corner tt` takes 8.5
minutes of wall time and 16.3 CPU minutes on a shared machine (note on bench run time).

## Attempts on the row

| attempt | change | figure (worse level) | run |
|---|---|---|---|
| 1 | bench built, codes from the model's four-phase ADAPT, through gain 2 and the equaliser in place | 8.45 dB tt, 6.73 dB ss_hot, 8.59 dB ss_cold, 9.64 dB ff_cold | `signoff run`, schematic |
| 2 | lvt pairs and slvt quads in tap_cell and through_gm, so the front taps' gain no longer follows the input common mode | 15.02 dB tt (16.17 low), 8.56 dB ss_hot (11.50 low) | `signoff sim signoff/plux.toml canceller --corner tt` and `--corner ss_hot`, schematic |
| 3 | 1 Mohm bleed on each fold node in sum_fold, for the operating point at ss_cold | 15.02 dB tt, 8.25 dB ss_hot (11.71 low), 10.93 dB ss_cold (12.02 low), 13.76 dB ff_cold (16.43 low) | `signoff sim signoff/plux.toml canceller --corner C` at each corner, schematic |
| 4 | ADAPT ends on the rounded mean of the last 32 rounds, so the model trains the same codes at tt under every seed and small parameter change | 7.74 dB tt, on the cells of attempt 1 | `signoff sim signoff/plux.toml canceller --corner tt`, schematic |
| 5 | the cells of attempts 2 and 3 with the ADAPT of attempt 4, and ADAPT's phases kept (centred phases trained worse on the model) | 8.47 dB ss_hot (11.61 low), codes +5, -5, -1, +5, -5, -1 at clock code 25 | `signoff sim signoff/plux.toml canceller --corner ss_hot`, PLUX_WORKERS=2, schematic |
| 6 | attempt 5 with the slicers' 0.16 fF neutralisation capacitors, rx_input's 22 kohm bias, the seeded lane slicers, the PRBS-gain characterisation and a 1e12 ohm node shunt in the deck | 14.92 dB tt, 8.46 dB ss_hot, 8.12 dB ss_cold (codes +5, -5, -2 on each line, kickback 8.7 mV), 17.42 dB ff_cold | `signoff run` on a clean clone of commit 55f7fd1 (tt, ss_hot, ff_cold; its ss_cold deck found no operating point) and `signoff sim signoff/plux.toml canceller --corner ss_cold` with the shunt, schematic |
| 7 | none, attempt 6's cells and flow run again to get the decks for the analysis in the section on the residue at ss_hot | 8.42 dB ss_hot (12.21 low, 18.28 to 6.93 mV high), codes +5, -5, -1, +5, -5, -1 at clock code 25 | `signoff sim signoff/plux.toml canceller --corner ss_hot`, PLUX_WORKERS=2, schematic |
| 8 | attempt 7's trained decks at codes not from training, against its zero-code pair | 13.22 dB ss_hot with +5, -5, 0 on each line, 13.12 dB with +6, -6, 0 | hand runs of attempt 7's decks, schematic |
| 9 | none, the tree of attempt 3 (commit d9faaf4) run again at ss_cold | 10.93 dB ss_cold (12.02 low), +6, -5, -1 on each line at clock code 30, kickback 5.28 mV, as in attempt 3 | `PLUX_CORNER=ss_cold PLUX_WORKERS=2 python3 bench/link.py canceller` in an export of that commit, schematic |
| 10 | the cells of attempt 6 with attempt 6's trims, levels and clock code, and attempt 3's taps (+6, -5, -1 on each line) | 11.04 dB ss_cold (12.08 low) | hand run of the two trained decks beside attempt 6's zero-code decks, schematic |
| 11 | as 10 with +6, -5, -2 on A and +6, -5, -1 on B | 10.04 dB ss_cold (10.39 high) | hand run, schematic |
| 12 | neutralisation capacitors of 0.12 fF in place of 0.16 fF, and a 1e10 ohm node shunt in the deck (the trained active deck at ss_cold found no operating point with 1e12 ohm); the capacitors were not kept, because the lane deck at ss_cold found no operating point on the new codes | 11.38 dB ss_cold (12.11 low), codes +6, -5, -1 on each line at clock code 30, kickback 5.02 mV; 14.99 dB tt (15.29 low), codes +8, -7, -1 on each line at clock code 42 as in attempt 6, kickback 5.62 mV; 17.41 dB ff_cold, codes +13, -12, 0 on each line as in attempt 6, kickback 9.23 mV; 8.33 dB ss_hot (12.19 low), codes +5, -5, -1 on each line at clock code 25 as in attempt 6, kickback 3.72 mV | `signoff sim signoff/plux.toml canceller --corner C` at each corner, schematic |
| 13 | the cells of attempt 6 (0.16 fF) with the 1e10 ohm shunt of attempt 12 in the deck | 8.12 dB ss_cold (9.37 low), codes +5, -5, -2 on each line at clock code 31, kickback 8.73 mV, as in attempt 6 | `signoff sim signoff/plux.toml canceller --corner ss_cold`, PLUX_WORKERS=2, schematic |
| 14 | ADAPT holds each line's three codes to a zero sum (section on codes held to a zero sum) | 13.22 dB ss_hot (+5, -5, 0), 14.73 dB ss_cold (+6, -6, 0, trained active deck by hand after the bench's found no operating point), 13.01 dB ff_cold (+12, -10, -2), 14.92 dB tt (+8, -7, -1) | `signoff sim signoff/plux.toml canceller --corner C`, PLUX_WORKERS=2, schematic, ss_hot and ss_cold at once; the ss_cold trained active deck run again by hand |
| 15 | FEXT responses from neighbour steps, with the ADAPT of attempt 14 | 14.41 dB ff_cold (+11, -9, -2); 11.28 dB ss_cold (+6, -5, -1, three of the four decks by hand after the bench's found no operating point) | `signoff sim signoff/plux.toml canceller --corner ff_cold` and `--corner ss_cold`, PLUX_WORKERS=2, schematic |
| 16 | none; attempt 15 with the lane deck's 1e10 ohm shunt, the fine start at 2 ps, level_dac's 280k bias and the parameter files regenerated, in a whole run | 14.84 dB tt (+8, -7, -1), 8.71 dB ss_hot (+5, -4, -1, a miss), 11.36 dB ss_cold (+6, -5, -1, trained quiet deck from the fine start), 14.43 dB ff_cold (+11, -9, -2) | `.ci/run` on a clean clone of commit 6a84a30, schematic |
| 17 | the repaired bias: constant-gm rx_input and tap_bias, dl_stage's common-mode loop, sum_fold's boosted common gate and 725 ohm load, taps at matched input common modes, seeded slicers in the deck | 13.81 dB ss_hot (+5, -5, 0, 14.78 high), 8.73 dB ss_cold (+5, -4, -1, 12.03 low) | `signoff sim signoff/plux.toml canceller --corner C` on commit 4c37484, schematic |
| 18 | attempt 17 with through_gm's pair drains straight on the fold nodes, ALIGN's new stand-out test and an idle dummy tap | 9.49 dB ss_cold (+6, -5, -1, 12.71 low), 12.60 dB tt (+8, -7, -1, 16.73 low) | same command on commit d31eada, schematic |
| 19 | attempt 18 with nominal slicer copies in place of the seeded ones | 9.49 dB ss_cold (12.71 low), kickback 3.91 against 4.14 mV | same command in a copy of commit d31eada, schematic |
| 20 | attempt 18 with the taps and through_gm at 27 % less current (tap_bias's Rcore 6.2 kohm) for the energy at tt, in a whole run | 11.97 dB tt (+8, -7, -1, 16.53 low), 14.97 dB ss_hot (+6, -6, 0, 15.24 high), 8.97 dB ss_cold (+6, -5, -1, 12.25 low), 11.81 dB ff_cold (+11, -8, -3 on A, +11, -9, -2 on B, 13.29 low) | `.ci/run` on a clean clone of commit b463907, schematic |

The activity-dependent offset came from the front taps' gain against their input common mode, and attempt 2
removed most of it. At ss_hot the superposed responses rate the trained codes above the row, and attempt 5 showed
that the victim-high window on transistors loses about 3 dB against them. Attempts 7 and 8 trace that loss to the
mean of the residual and to the code in taps 2 and 5, which the superposed responses misjudge (section on the
residue at ss_hot).

Attempt 5 trained the same codes as attempt 2 at ss_hot, on a characterisation identical to the ss_hot parameter
file, and the figure moved by 0.09 dB. The victim-high window went from 18.60 to 18.61 mV at zero codes and from
6.94 to 7.02 mV at the trained codes. The superposed responses put these codes at 11.73 dB, above the row, and we
first read this as a transistor loss that better codes would not recover. Attempt 8 shows the opposite, because
the responses overstate the FEXT's mean. The run took 13 minutes of wall time (1.9 for the characterisation and training, 10.8 for the four decks).

The victim-high window is the worse one at every corner. In attempts 2 and 3 its zero-code peak is 12 to 13%
below the low window's while the trained residuals of the two windows are within 1.7 mV, so the difference lies
mostly in the stretch of neighbour bits each window holds. In the hand deck, where both victim levels see the
same bits, the zero-code peaks differ by 3% at tt and 7% at ss_hot.

## Regression at ss_cold

Attempt 6 gave 8.12 dB at ss_cold where attempt 3 gave 10.93 dB. We split the loss with hand runs of the
bench's decks at ss_cold (schematic), each changing one thing against attempt 6. Attempts 9 to 11
hold the figures of the row, and the kickback figures below come from the zero-code quiet deck alone.

| run | cells | codes | worse level | kickback (low / high) |
|---|---|---|---|---|
| attempt 3, run again (attempt 9) | attempt 3 | +6, -5, -1 each line, clock 30, trims 5, 2, 2, 0 | 10.93 dB | 4.91 / 5.28 mV |
| attempt 6 | present | +5, -5, -2 each line, clock 31, trims 5, -4, 4, 3 | 8.12 dB | 8.73 / 5.34 mV |
| attempt 3's taps (attempt 10) | present | attempt 6's with +6, -5, -1 each line | 11.04 dB | 8.73 / 5.34 mV |
| attempt 3's codes, quiet deck | present | attempt 3's taps, trims, levels and clock code | | 8.91 / 5.46 mV |
| 3-fin dummies in slicer_sa, quiet deck | attempt 6, dummies back | attempt 6 | | 4.60 / 5.64 mV |
| rx_input Rbias at 20 kohm, quiet deck | attempt 6, old bias | attempt 6 | | 8.63 / 5.25 mV |

The whole loss lies in the tap codes. With attempt 3's taps the present cells give 11.04 dB, slightly more than
attempt 3, with the larger kickback in place. The kickback leaves the row because the row takes the active run
less the quiet run at the same codes. The trained active deck of attempt 10 found no operating point with the
1e12 ohm shunt (a singular matrix at an internal node of a level_dac dump switch), and that deck was run with a
1e10 ohm shunt.

Attempt 6's codes sum to -2 on each line (+5 - 5 - 2), where attempt 3's sum to zero. A tap passes its
neighbour's level as well as its edges, so a net code lets each neighbour's bits into the summing node. The tap
responses carry about 200 mV a bit per unit weight and one code is 0.0144 of through, so each LSB of net code
adds 2.9 mV while its neighbour is high. The trained residual of attempt 6 has a mean of -5.5 and -5.7 mV (victim
low and high) against +0.7 and +0.8 mV in attempt 3, while about its own mean it peaks at 7.4 and 7.7 mV against
9.6 and 9.5 mV. The switching part is cancelled better than in attempt 3, and the neighbours' levels cost the row.

The model rates the codes as the bench does. On the parameter file of attempt 6 the superposed responses give
9.03 dB for attempt 6's codes and 11.84 dB for attempt 3's. Training on that file with seeds 1 to 8 ends on
attempt 6's codes or a near copy (9.03 to 9.77 dB) at seeds 1, 2, 6 and 8, and on sets of 11.84 to 11.95 dB at
the others, so ADAPT at ss_cold sat on a half-LSB boundary and the bench's seed fell on the poor side. On the
parameter file of attempt 3 the present ADAPT ends on +6, -5, -1 at seven seeds of eight (the eighth gives
13.11 dB), so the codes moved with the characterisation and not with ADAPT's end.

Characterisations at ss_cold with one change undone at a time (`PLUX_CORNER=ss_cold python3 bench/link.py model`
on a netlist with the old cell, schematic), trained with seeds 1 to 8 and each training scored
by the superposed responses of its own file:

| characterisation | seed 1 codes | seeds below 10 dB | worst | best |
|---|---|---|---|---|
| present cells (attempt 6) | +5, -5, -2, +5, -5, -2 | 4 | 9.03 dB | 11.95 dB |
| attempt 6's file, FEXT responses divided by its PRBS gain (0.958) | +6, -6, -1, +6, -6, -1 | 0 | 11.26 dB | 13.07 dB |
| rx_input Rbias at 20 kohm | +6, -5, -1, +6, -5, -1 | 0 | 10.76 dB | 12.52 dB |
| 3-fin dummies in slicer_sa | +6, -5, -1, +6, -5, -1 | 0 | 11.83 dB | 11.83 dB |
| 0.12 fF neutralisation capacitors | +6, -5, -1, +6, -5, -1 | 0 | 11.84 dB | 11.90 dB |

The changes of attempt 6 lowered the ratio of the FEXT responses to the tap responses by 7.5% in all (peaks of
fext_a and tap_a0). The PRBS gain accounts for 4.2%, rx_input's bias for about 3% and the capacitors for 0.5%, and
together they tipped ADAPT over the boundary. With 0.12 fF the ratio is within 0.2% of attempt 6's, yet the
training moves back, so the boundary is closer than any one of these changes. Leaving the FEXT responses unscaled
is not a fix, because on the ff_cold parameter file, unscaled the same way, training at seed 1 ends with line A at
zero codes and a flag raised.

Of the cell changes, only the neutralisation capacitors also raised an impairment of their own, the kickback at
ss_cold (note on slicer kickback at the summing node), and with 0.12 fF every seed trains above 11.8 dB on the
model. Attempt 10 tried that value. Its signoff run at ss_cold trained +6, -5, -1 on each line, as in attempt 3,
and met the row with 11.38 dB. The trained residual has a mean of +0.6 and +0.8 mV and peaks at 9.4 and 9.2 mV,
and the kickback fell to 5.02 mV.

At the other corners attempt 12 trained the codes of attempt 6. tt and ff_cold moved by less than 0.1 dB, and
ss_hot went from 8.46 dB (attempt 6) and 8.42 dB (the same cells with the 1e12 ohm shunt) to 8.33 dB in its
victim-high window (7.00 mV trained against 18.27 mV at zero codes).

On the codes of attempt 12, `signoff sim signoff/plux.toml lane --corner ss_cold` found no operating point (note on
the operating point at ss_cold after the tap and slicer changes), so the cells keep 0.16 fF and the row at ss_cold
stays at attempt 6's 8.12 dB until the lane and canceller decks hold their operating point on any codes. The
canceller deck keeps the 1e10 ohm shunt, and with it and 0.16 fF the bench at ss_cold repeats attempt 6 to
0.01 dB (attempt 13).

The row at ss_cold rests on where ADAPT ends. The superposed responses rate the best code sets of the
present file at about 12 dB. One LSB in the same tap of both lines costs 0.9 to 1.5 dB on the model at this
corner, where the weights are only five or six codes, and attempt 6's two such steps cost 2.8 dB.

## Victim high at ss_cold on the repaired bias

On the repaired bias the victim-high window is the one that misses at ss_cold. Its zero-code peak is 44.0 mV
against 49.2 mV low (0.90), while the model, which carries one gain for both levels, puts the trained codes of
attempt 18 at 12.7 dB. The trained residue, folded on the even clock, peaks within 5 ps after each slicer clock
edge at both levels, with 8.0 mV rms there when the victim is high against 5.3 mV when it is low. Nominal slicers
give the same figure (attempt 19), so the slicers' seeded offsets are not the cause. Two causes remain open: the
slope of rx_input at the top of the swing (0.46 dB of incremental compression above the high level at ss_cold) and
the kickback of the error slicers, which sit at +dLev and so decide near balance only while the victim is high.
