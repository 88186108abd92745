# Through gain lost at the fold nodes

In the first sum_fold the fold sources carried the whole NMOS tail current (about 1.1 mA a side) at Vsd = 0.2 V, where a 20 nm PMOS has gds/Id near 1.3 /V. The common-gate devices carried only 130 uA, so the source's output conductance (1.46 mS) matched the common-gate gm (1.56 mS) and about half of each signal current was lost in the source. The tap tails also switched off with their bits, so the source current and its gds followed the code.

- Figure: at tt the through gain fell from every tap at code 0 to every tap at code 31 by a factor of 1.6 (first-cut tap_weight deck with AC drive, schematic).
- Fix: each slice has a dummy tail that draws the same current from both fold nodes while its bit is low, so the fold current no longer depends on the code. The quads are nmos_lvt so the pair and the quad both saturate, and the common-gate devices have 64 fins at 225 uA. The CM loop now compares the load CM with 0.4 VDD through sense resistors instead of a load tap. The through gain is 1.007 at every code at tt (about 0.996 at ss_cold), with the output CM between 0.273 and 0.275 V. The bench first printed twice these values, because it divided a ±20 mV input step by 20 mV instead of 40 mV. The corrected figure is half the plan's through gain of about 2, and the lane's eye is sized by it (see the note on the lane eye height).
- The fold source gds still takes a share of the signal. That share sets the through gain over corners, but taps and through lose it alike, so the weights do not depend on it.
