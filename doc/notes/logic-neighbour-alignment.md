# Neighbour alignment in the logic

ALIGN finds each neighbour's bit offset by correlating the error sign with the neighbour's transitions over 32
candidate offsets, as described in the slice logic document. Three faults were found in it. The first two
showed up when the RTL was first run in Icarus against a behavioural channel (victim at mid level, crosstalk
built from the tap structure with weights -16, +12 and +4 mV per neighbour, 2 mV tap steps, slicer offsets of -7
to +11 mV). That channel and its testbench were a scratch check and are not kept in the project. The third
showed up in the logic bench around the link model, which is the check of record.

## Same sequence on both neighbours

Both neighbours' `tx_ctrl` started PRBS-7 from the same state on the same reset. Each neighbour's crosstalk then
also appeared in the other neighbour's correlation, at an offset inside the ±16-bit window, and the two peaks of
each correlation came out equal (3108 and 3093 on both). Neither offset stood out, so `nbr_align_fail` was raised
and ADAPT held every tap at zero.

Fix: `tx_ctrl` takes a `PHASE` parameter that starts its PRBS-7 that many bits into the sequence. Lanes next to
each other must sit at least 32 bits apart. With neighbours at phases 42 and 84 the offsets came out at -5 and +3
bits, the values the channel was built with.

## Peak ratio

ALIGN first required the best correlation to reach 1.5 times the next. For a derivative-like crosstalk the next
largest sits at the adjacent offset, because neighbouring transitions of a random sequence correlate at -1/2, so
the ratio is near 2 before noise. One neighbour of the run above gave 777 against 519 (1.497) and was rejected.

Fix: the ratio is now 1.25. A correlation with bits instead of transitions ties two offsets at a ratio near 1, so
the test still rejects that case. With the fix both neighbours aligned, and with eight rounds of ADAPT the codes
ended at +8, -5, -1 and +8, -7, -2 against the +8, -6, -2 that the channel needs.

## Correlation phase

The link model's logic bench (on its synthetic corner files) ran the RTL with ALIGN correlating at the data
phase. The offsets matched the largest crosstalk step in every case, yet every nominal case ended with a smaller
eye than with zero taps (73.4 mV against 106.3 mV at tt, 24.4 mV against 54.7 mV at ss_cold), and the taps sat
near +30, -14, 0. In those files the crosstalk leads the victim's edges by only about 0.15 UI, so at the data
phase the edge that starts the aligned bit dominates, ALIGN returned the bit before it, and the tap table ran
one bit early. A neighbour skewed by half a UI happened to put the table right, and that case improved the eye
from 70 to 121 mV.

Fix: ALIGN samples a quarter UI after the data phase (`align_position`, one quarter UI by default), between the
crosstalk peak and the edge that ends the aligned bit, and corrects the offset by one bit when that code wraps.
With this change the same bench passed all 15 of its cases, with eyes of 110.0 mV against 101.5 mV with zero
taps at tt and 57.0 against 54.7 mV at ss_cold, and taps near +7, -2, -4.

## Checks of the loops in the Icarus run

These runs came before the change of correlation phase and took ALIGN at the data phase.

- CAL found trims of +2, -4, +5 and -2 for offsets of +5, -7, +11 and -3 mV at 2 mV a step.
- A rescan commit four codes from the adapted phase restarted ALIGN and ADAPT once, and the second rescan went to
  MISSION.
- With the eye centre placed so that the lowest ADAPT phase wrapped past code 0, the codes ended at +8, -7, -1
  and +9, -7, -1.

A run with the default settings after the change (ALIGN a quarter UI after the data phase, 1024 words, 64 rounds
of ADAPT) found the same offsets, with peaks of 3078 against 1547 for one neighbour (a ratio of 2.0), and ended
with codes of +8, -6, -2 and +9, -6, -2.
