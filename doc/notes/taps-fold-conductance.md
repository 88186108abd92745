# Through gain lost at the fold nodes

In the first sum_fold the fold sources carried the whole NMOS tail current (about 1.1 mA a side) at Vsd = 0.2 V, where a 20 nm PMOS has gds/Id near 1.3 /V. The common-gate devices carried only 130 uA, so the source's output conductance (1.46 mS) matched the common-gate gm (1.56 mS) and about half of each signal current was lost in the source. The tap tails also switched off with their bits, so the source current and its gds followed the code.

- Figure: at tt the through gain fell from every tap at code 0 to every tap at code 31 by a factor of 1.6 (first-cut tap_weight deck with AC drive, schematic).
- Fix: each slice has a dummy tail that draws the same current from both fold nodes while its bit is low, so the fold current no longer depends on the code. The quads are nmos_lvt so the pair and the quad both saturate, and the common-gate devices have 64 fins at 225 uA. The CM loop now compares the load CM with 0.4 VDD through sense resistors instead of a load tap. The through gain is 1.007 at every code at tt (about 0.996 at ss_cold), with the output CM between 0.273 and 0.275 V. The bench first printed twice these values, because it divided a ±20 mV input step by 20 mV instead of 40 mV. The corrected figure is half the plan's through gain of about 2, and the lane's eye is sized by it (see the note on the lane eye height).
- The fold source gds still takes a share of the signal. That share sets the through gain over corners, but taps and through lose it alike, so the weights do not depend on it.

## Through gain of 2

At ss_hot the fold source gds reached 1.9 times its current (3.4 mS at 1.76 mA, Vsd 0.185 V) with 2 x current in
the taps and through_gm, so only about a third of the signal reached the common-gate devices and the through
gain was 1.07 there. Three changes bring it to about 2 at tt and ss_cold.

- through_gm and the tap slices carry twice the current at the same density (tap unit 16 fins of tail over
  both halves), which doubles the transconductance and keeps the tap-to-through ratio.
- The common-gate devices have 128 fins. At 1.8 uA/fin their Vsg is lower, which drops the fold node by about
  40 mV and gives that voltage to the fold sources. Their gm also rises.
- The 22 ohm source resistors on the fold sources raise their output resistance by about half of what their
  drop takes away, and mainly cut their offset (see the note on fold-source sizing for the summing-node offset).

The tap_weight bench as it stood before its rebuild for speed (`python3 bench/tap_weight.py`), by hand on the
schematic:

| corner | through gain | reach of every tap | code 1 to 5 weights | smallest step | output CM |
|---|---|---|---|---|---|
| tt | 2.009 | ±0.4566 | 0.01477 to 0.07371 | 0.999 LSB | 0.283 to 0.285 V |
| ss_cold | 2.061 | ±0.4564 | 0.01474 to 0.07364 | 0.999 LSB | 0.265 to 0.267 V |
| ss_hot | 1.335 | ±0.4567 | 0.01518 to 0.07410 | 0.998 LSB | 0.281 to 0.284 V |

The bench drives through_gm at VDD less 0.21 V, which at ss_hot is 40 mV above the delay stage's own output
common mode, so its through gain there reads lower than with the delay stage driving it (1.44). With the ten seeds at ss_hot no
step falls (the smallest is 0.680 LSB), and the smallest reach is 0.4533 positive and 0.4524 negative. The
seeded part was not rerun at the other corners.

The fold loss at ss_hot was later taken out with a boosted common gate and 896-fin fold sources, described in the
note on the boosted common gate in sum_fold.
