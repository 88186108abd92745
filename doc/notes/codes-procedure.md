# Codes for the first lane

The transistor lane needs six tap codes, four slicer trims, two error levels and the clock-delay code. In the
finished slice the logic and the link model find these codes (CAL, the eye scan, ADAPT and the rescan). Until that
work lands, `bench/lane_codes.py` finds them at tt from transistor runs by the steps below and writes
`bench/codes_tt.param`, which the lane deck includes. `make codes` runs it.

## Tap codes

We fit the taps to the transistor pulse responses at the summing node.

- Four lane decks are run with the victim quiet (all words zero) and a lone one on each neighbour, neighbour A in
  word 2 and neighbour B in word 6, so the two responses never overlap.
- The first run has every tap at zero and gives each neighbour's crosstalk x(t) at the summing node
  (differential, sump minus sumn).
- The next three runs set one tap of each line to code +16 (taps 0 and 3, then 1 and 4, then 2 and 5). The change
  from the first run, divided by 16, is that tap's response per code q(t).
- Over a window from 0.3 ns before to 1.5 ns after each lone bit leaves its pad, on a 1 ps grid and with the level
  just before the bit removed, we solve the least-squares problem min |x + Q c|^2 for the three codes c of that
  neighbour. The result is rounded and clipped to -31..31.

The fit minimises the residual over the whole window rather than at the data samples, because the specification
holds the peak crosstalk, which sits at the neighbours' edges.

## Clock-delay code

- A small deck runs all 64 codes of clk_delay side by side, each copy driving an rx_clkbuf, and gives the delay
  of each code relative to code 0.
- One lane deck with PRBS on all three lines, the fitted taps and clock code 0 gives the summing node and the
  slicer clock edges.
- The eye height (lowest sample of a sent one minus highest sample of a sent zero over the 127 compared bits) is
  computed for every code by moving the sampling instants by that code's relative delay.
- The chosen code is the middle of the run of codes whose eye is at least half of the best one.

## Trims and levels

- The trims are zero, since the lane has no mismatch.
- Both error levels are set to half of the distance between the mean sampled one and the mean sampled zero at
  the chosen clock code, with the level_dac step taken as its nominal 2.5 mV. The lane does not compare the error
  bits, so the levels only need to be sensible.

## Result at tt

The run of `bench/lane_codes.py` at tt on the schematic (four pulse decks with a 2 ps step, the delay deck and
one lane deck with a 1 ps step) gave:

| item | result |
|---|---|
| tap codes, neighbour A (taps 0, 1, 2) | +8, -5, -2 (fit +7.67, -5.48, -2.44) |
| tap codes, neighbour B (taps 3, 4, 5) | +8, -6, -2 (fit +7.78, -5.59, -2.35) |
| lone-bit crosstalk peak at the summing node, A and B | 9.6 and 9.5 mV with zero codes, 4.3 and 4.5 mV with the fit |
| clk_delay range, code 0 to 63 | 85.2 ps (the sum of the six bit delays is 82.6 ps) |
| best eye over the scan | 34 mV at codes 39 to 41 |
| chosen clock code | 42 (eye 33 mV), the middle of codes 31 to 53, where the eye is at least half the best |
| error levels | code 13 on both slicers |

The largest weight falls on tap 0, because the crosstalk at the summing node leads the tap positions (see the note
on crosstalk timing). The lone-bit peak falls by 7 dB only.

## Limits

- The codes hold at tt only. Other corners and the seeded mismatch runs need the logic and the link model.
- The codes belong to the cells they were fitted on. When a cell of the lane changes, `make codes` must be run
  again (about 35 CPU minutes at tt).
- The pulse decks use a 2 ps maximum step, since their responses are smooth. The scan's lane deck uses the lane's
  1 ps step.

## Superseded

The lane now takes its codes from the controllers trained on the link model at its own corner (`bench/link.py
lane`). With the sum_fold of that time, `bench/lane_codes.py` failed on its first pulse deck (victim all zeros):
source stepping failed and the supply-ramp fallback stopped with "timestep too small", although a plain operating
point of the same netlist converged. The script, its `make codes` target and the codes file it wrote
(`bench/codes_tt.param`) have been removed, and the steps above are kept as a record only.

That codes file was no longer a fair set for hand runs. It held zero trims, while the lane carries the seeded
slicers whose offsets the trims must cancel, and its taps were fitted on earlier cells. A hand run of
`bench/lane.py` now trains the controllers on a link-model parameter file and runs on the codes they find:

| option | codes |
|---|---|
| none | trained on `tests/cases/model_<corner>.params` for the corner in force (`make params` writes these files) |
| `--params FILE` | trained on the given parameter file, which must be of the corner in force |
| `--codes FILE` | taken as they are, for example `codes_trained.param` from the run folder of a link or signoff run |

Training takes about a second with the model built (`make model`). At tt it gives taps +8, -7, -1 on each line,
trims 6, -1, 6, 7, levels 21 and clock code 42. `bench/plot_eyes.py` takes the same codes.
