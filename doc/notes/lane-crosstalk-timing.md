# Crosstalk leads the tap positions

The canceller places its three taps per neighbour at -0.5, 0 and +0.5 UI around the aggressor's edge as the victim
sees it through its one matching dl_stage. On the transistor lane at tt the crosstalk arrives earlier than that, so
the three-tap fit leaves much of it in place.

## Figures

From the pulse decks of `bench/lane_codes.py` at tt on the schematic (victim quiet low, a lone one on each neighbour,
times from the neighbour's pad crossing):

| response at the summing node | peak | time of peak |
|---|---|---|
| crosstalk, taps at zero | -9.6 mV | 65 ps |
| tap 0 at code +16, per code | +1.02 mV | 86 ps |
| tap 1 at code +16, per code | +0.95 mV | 118 ps |
| crosstalk after the least-squares fit (+8, -5, -2) | 4.3 mV | |

The lone-bit response of a tap peaks at the bit centre, 31 ps after the edge, so tap 1 stands for an edge at about
87 ps and tap 0 for one at about 55 ps. The negative crosstalk lobe of the rising edge peaks at 65 ps, about 0.35 UI
ahead of tap 1 and close to tap 0. The fit then puts its largest weight on tap 0 and cuts the lone-bit peak by
7 dB, short of the 10 dB that the specification asks of the canceller.

## Cause

We think the lossy trace is the cause. The far-end crosstalk follows the steepest part of the aggressor's edge, and
after skin loss that part leads the 50% point of the received edge, which is what the taps are timed to.

## Fix

Not fixed in the lane. Two changes would centre the taps on the crosstalk, and both change the canceller:

- a second matching stage in the victim path, which moves the taps to -1, -0.5 and 0 UI;
- a shorter delay in the neighbours' first stage only.

The canceller bench, with its peak-over-window figure, is the place to choose between them.
