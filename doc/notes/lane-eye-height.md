# Lane eye height below the limit at tt

The first all-transistor lane carries PRBS-7 without error at tt, but its eye at the slicer input is 31 mV, against
the specification's 50 mV. The limit is missed, and it stands as the specification sets it.

## Figures

`python3 bench/lane.py` at tt on the schematic, with the codes in `bench/codes_tt.param` (127 bits compared, both
neighbours switching):

| figure | value | limit |
|---|---|---|
| prbs_errors | 0 | 0 |
| eye_height_mv | 30.6 | at least 50 |
| best eye over the clock-code scan of `bench/lane_codes.py` | 34 mV (codes 39 to 41) | |
| eye_height_mv with the taps off (`bench/plot_eyes.py`) | 26.5 | |

A hand run of the lane deck at tt on the schematic, with the neighbours quiet and the victim sending 16 zeros,
16 ones and then 1010 and 1100 patterns (2 ps step), gave the settled levels along the victim path (differential):

| node | settled low | settled high | swing | common mode |
|---|---|---|---|---|
| RX pad (single-ended) | 377 mV | 696 mV | 318 mV | |
| rx_input gate against vref | -74 mV | +85 mV | 159 mV | |
| rx_input output | -47 mV | +53 mV | 100 mV | 0.52 V |
| victim dl_stage output | -46 mV | +52 mV | 97 mV | 0.48 V |
| summing node | -48 mV | +56 mV | 105 mV | 0.27 V |

The 1010 pattern reaches 48 mV peak to peak at the summing node, 46% of the settled swing.

## Cause

- The through path (dl_stage output to summing node) has a gain of 1.07, where the plan has about 2. The summing
  node therefore swings ±52 mV settled instead of the ±100 mV that the front end's ±50 mV would give at a gain of 2.
- The 5 dB channel closes the 1010 amplitude to about half, and the slice has no equaliser, so ISI takes most of
  what is left. Crosstalk takes a few more millivolts. The fitted taps win back only 4 mV (see the note on crosstalk
  timing).

rx_input (gain 0.63) and dl_stage (gain 0.98) are as planned.

## Fix

Not fixed here. With the tap codes scaled in proportion, the eye scales with the through gain, so a gain of 2 would
put it near 60 mV at tt. The summing node is specified linear to ±150 mV, so there is room. The through gain lives
in through_gm and sum_fold.
