# Threshold memory on refp and refn

With 20 fF on refp and refn, each decision kicked the reference nodes by a differential of 0.3 to 0.5 mV through the reference pair. That kick decays with the 10 kohm divider (about 200 ps), so it was still present at the next sample. Near the threshold, the last decision shifted the next threshold by about that much.

The offset bench showed a second, separate effect. A decision read straight after the operating point starts from a metastable sr_latch and a slicer that has never been reset, so the threshold moved by up to 2.4 mV with the time step and tolerance.

- Figure: one seeded slicer (seed 1, data, code 0) gave thresholds from -0.98 to -3.36 mV when its first decision was read, and from -2.45 to -2.61 mV when its third was read. The runs used steps of 0.25 to 1 ps and reltol of 1e-3 and 1e-4, on the schematic before the fix.
- Fix: the reference caps are now 100 fF each, which cuts the kick by five. Benches read the second or a later decision, never the first.
