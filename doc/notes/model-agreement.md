# Model against the lane on eye height

The lane bench compares the transistor lane's eye at the slicer input with the link model's eye on the same
bits and codes. The model's eye is taken from the characterised responses by superposition, without noise, at
the decision times of the characterisation.

## Figures

`signoff run`, lane bench, schematic against model, 127 compared bits, before the change below:

| corner | lane eye | model eye | error | limit |
|---|---|---|---|---|
| tt | 156.93 mV | 177.19 mV | 12.91 % | 20 % |
| ss_hot | 67.74 mV | 84.15 mV | 24.22 % | 20 % |
| ss_cold | 136.63 mV | 147.75 mV | 8.14 % | 20 % |
| ff_cold | 186.75 mV | 200.23 mV | 7.22 % | 20 % |

## Where the two part at ss_hot

We took the ss_hot lane run above (`signoff sim signoff/plux.toml lane --corner ss_hot`, schematic) and set the
model's summing node beside the transistor summing node at every compared bit. The model was evaluated twice,
at its own decision times and at the lane's falling clock edges referred to the victim's TX pad crossings.

| figure | lane | model, own times | model, lane's times |
|---|---|---|---|
| eye height | 67.74 mV | 84.15 mV | 86.48 mV |
| mean of the ones | 63.29 mV | 71.86 mV | 72.24 mV |
| mean of the zeros | -45.45 mV | -47.01 mV | -47.05 mV |

The lane decides 113.1 ps (even) and 115.0 ps (odd) after the start of each bit, against 112.0 and 114.6 ps in
the model, so timing accounts for none of the difference. A least-squares fit of the difference (lane less
model at the lane's times) to each line's bits at cursors -3 to +5 leaves 2.9 mV rms of 6.9 mV. The victim's
main cursor is 10.0 mV smaller in the lane, its first four post-cursors 0.8 to 1.8 mV smaller, and the first
post-cursor of each neighbour 3.4 mV (A) and 2.8 mV (B) more negative. Every other neighbour cursor lies within
2.2 mV. Slicer kickback and the supply-ramp start do not enter, because the same deficit shows in the
characterisation's own PRBS check run, which has neither.

The check run gives the same picture on its own deck. Its ones sit 10.7 mV below the superposed lone-bit
responses while its zeros agree within 1.1 mV, and the fit puts the victim's main cursor 8.1 mV low. The victim
path has less gain under PRBS than on a lone bit from rest. Fitting the check run's differential at each stage
to the same stage's superposed lone-bit response gives the gain under PRBS:

| node | ss_hot | tt |
|---|---|---|
| rx_input output (vp, vn) | 0.968 | 0.976 |
| first dl_stage output (xcan.v1p, xcan.v1n) | 0.955 | 0.979 |
| summing node (sump, sumn) | 0.928 | 0.959 |

The common modes move by 7 mV or less on average between rest and PRBS, so the loss is compression at the
signal level, spread over rx_input, dl_stage and through_gm with the fold. A lone bit from rest peaks at
131 mV at the rx_input output and 118 mV at the summing node, while runs of ones in PRBS reach 148 and 138 mV,
where every stage compresses more. The model superposes lone-bit responses, so it carried the small-signal gain
of the lone bit into every eye.

## Change

The characterisation now measures the through path's gain under PRBS on the first half of its check run (PRBS-7,
-9 and -11 on the three lines at full swing, taps at +8, -6, -2) and scales the victim and FEXT responses by it.
The tap responses are left as measured, because the check run does not resolve their gain. The gain is printed
as prbs_through_gain. The lane's bits and eye play no part in it. The superposition check is then taken over the
whole check run as before, so it includes the half the gain came from.

The characterisation prints these figures before (the runs of the first table) and after the change:

| corner | prbs_through_gain | superposition_error_pct before | after |
|---|---|---|---|
| tt | 0.958 | 9.63 | 7.13 |
| ss_hot | 0.932 | 12.41 | 8.07 |
| ss_cold | 0.959 | 7.13 | 5.07 |
| ff_cold | 0.969 | 8.31 | 6.07 |

## Result

`signoff sim signoff/plux.toml lane --corner C` on the schematic, with the change and with the seeded slicers of
the note on seeded slicers in the lane, 127 compared bits:

| corner | prbs_through_gain | lane eye | model eye | error | limit |
|---|---|---|---|---|---|
| tt | 0.958 | 159.59 mV | 171.28 mV | 7.32 % | 20 % |
| ss_hot | 0.932 | 67.91 mV | 77.78 mV | 14.54 % | 20 % |
| ss_cold | 0.959 | 138.52 mV | 142.83 mV | 3.11 % | 20 % |
| ff_cold | 0.969 | 186.72 mV | 194.07 mV | 3.94 % | 20 % |

The ff_cold lane deck first found no operating point with the seeded slicers, and the row above comes from the
run after the fix in the note on seeded slicers in the lane.

At ss_hot the means of the ones and zeros now agree within 0.3 and 1.9 mV (63.53 and -45.20 mV in the lane,
63.75 and -47.05 mV in the model). What is left is spread, 9.5 and 10.1 mV rms about each level in the lane
against 8.3 and 8.2 mV in the model, and most of it sits in the neighbours' first post-cursors (2.4 mV on A and
2.6 mV on B more negative in the lane).

## Attempts

| attempt | change | worst figure | run |
|---|---|---|---|
| 1 | characterisation on the reduced deck, codes trained on the model | 24.22 % at ss_hot | `signoff run`, schematic |
| 2 | victim and FEXT responses scaled by the through gain under PRBS from the check run | 14.54 % at ss_hot | `signoff sim signoff/plux.toml lane`, every corner, schematic |
| 3 | attempt 2 on the taps and through slice with lvt pairs and slvt quads (through gain 2.41 at ss_hot, was about 2.1) | 21.48 % at ss_hot (lane 62.29 mV, model 75.67 mV); tt 5.71, ss_cold 7.65, ff_cold 4.80 % | `signoff run`, schematic, clean clone of the merged cells |
| 4 | FEXT responses from a step of each neighbour alone, s(t) - s(t - 1 UI), and ADAPT holding each line's codes to a zero sum (codes +5, -5, 0 on each line) | 21.54 % at ss_hot (lane 62.72 mV, model 76.23 mV) | `signoff sim signoff/plux.toml lane --corner ss_hot`, PLUX_WORKERS=2, schematic |
| 5 | none; attempt 4 in a whole run, where ADAPT trained +5, -4, -1 on each line at ss_hot | 25.29 % at ss_hot (lane 60.69 mV, model 76.03 mV); tt 5.79, ss_cold 7.88, ff_cold 2.82 % | `.ci/run` on a clean clone of commit 6a84a30, schematic |

With the higher through gain of attempt 3, the lane's eye at ss_hot fell from 67.9 to 62.3 mV while the model's
fell less, so the model is again optimistic there by more than the row allows. The PRBS gain of the check run
(0.937) corrects the victim's compression but not the larger post-cursor spread of the neighbours' crosstalk, and
the tap responses still carry their lone-bit gain. This stays open.

Attempt 4 removed the false mean of the FEXT responses (note on characterisation for the link model) and left the
figure where it was. Both eyes rose by about 0.5 mV with the new codes, and the model still sits 13.5 mV above the
lane, so the FEXT mean was not what made the model optimistic at ss_hot.

## Open points

- The lane's larger spread through the neighbours' first post-cursors was taken to be the residual crosstalk that
  the canceller bench finds above the superposed responses. The canceller's loss at ss_hot has since been traced
  to the residual's mean and to the trained code in taps 2 and 5 (note on the canceller bench), so the two are
  not tied yet.
- The FEXT responses held a mean that the transistors do not, from the victim's tail and from a lone bit's
  rectified area. They are now taken from neighbour steps, and attempt 4 shows this does not move the figure.
- The tap responses still carry the lone-bit gain of the neighbours' rx_input and of the taps.
