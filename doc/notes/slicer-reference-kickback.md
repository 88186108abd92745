# Threshold memory on refp and refn

With 20 fF on refp and refn, each decision kicked the reference nodes by a differential of 0.3 to 0.5 mV through the reference pair. That kick decays with the 10 kohm divider (about 200 ps), so it was still present at the next sample. Near the threshold, the last decision shifted the next threshold by about that much.

The offset bench showed a second, separate effect. A decision read straight after the operating point starts from a metastable sr_latch and a slicer that has never been reset, so the threshold moved by up to 2.4 mV with the time step and tolerance.

- Figure: one seeded slicer (seed 1, data, code 0) gave thresholds from -0.98 to -3.36 mV when its first decision was read, and from -2.45 to -2.61 mV when its third was read. The runs used steps of 0.25 to 1 ps and reltol of 1e-3 and 1e-4, on the schematic before the fix.
- Fix: the reference caps are now 100 fF each, which cuts the kick by five. Benches never read a decision that starts from a balanced latch.

The latch carries memory of its own. With the latch set to a state at the operating point, the first decision is stable against the time step, and its threshold depends on that state.

- Figure: after a high decision the threshold is 0.50 to 0.63 mV higher than after a low one, on eight seeded slicers at tt (1220 Ω source, first decision read, latch set by .ic). The offset bench gives 0.37 to 0.63 mV over its 40 slicers at tt, 0.62 to 0.75 mV at ss_hot and 0.37 to 0.50 mV at ss_cold and ff_cold.
- Cause: the state of sr_latch, with the gate load on q, loads the slicer outputs unequally while they regenerate. Nothing else differs between the two runs.
- Not fixed. In the lane the last decision is random data, so the memory adds about ±0.25 mV of data-dependent threshold around the mean, against a trim step of about 2.1 mV and a 10 mV limit. The offset bench reads the first decision from a set latch and takes the trimmed offset as the mean of the two states.
