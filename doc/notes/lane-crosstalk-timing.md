# Crosstalk timing and the tap weights

The canceller places its three taps per neighbour at -0.5, 0 and +0.5 UI around the aggressor's edge as the victim
sees it through its one matching dl_stage. The codes procedure of the first lane fitted most weight to taps 0 and
1, and its lone-bit peak fell by only 7 dB. An earlier version of this note read that as the crosstalk leading the
tap positions and proposed moving the taps. Both the reading and the proposal were wrong.

## Weight on taps 0 and 1 is expected

The far-end crosstalk at the summing node is close to the derivative of the aggressor's received signal S, passed
through the victim's matching stage H. Taps 0 and 1 give w0·S + w1·H·S. For a single-pole stage with time constant
τ, jωH = (1 − H)/τ, so the derivative through the stage is (S − H·S)/τ exactly. Equal and opposite weights on
taps 0 and 1 therefore match the crosstalk, and tap 2 takes up the stage's higher poles. The fitted codes
(+8, -5 or -6, -2 on each line) have this form.

## Where the 7 dB came from

The crosstalk that the codes procedure fitted was one run's summing node less its level before the bit. It held
two things that no tap can cancel:

- the slicers' clock kickback at the summing node, about 3 mV at a period of 2 UI;
- for neighbour A, the tail of the run's start-up transient, which had not settled by A's lone bit.

The review of the first lane reran the four pulse decks at tt and took the kickback out. Neighbour B's lone-bit
crosstalk (6.2 mV) then fell by 15 dB with the rounded least-squares codes +8, -6, -2.

## Now

The canceller bench takes the crosstalk as the difference between a run with the neighbours on PRBS and a run
with them quiet, on the same clocks, codes and victim level, so the kickback and every start-up transient leave
the figure. The kickback is reported on its own (kickback_mv). Results and the remaining residue are in the note
on the canceller bench.
