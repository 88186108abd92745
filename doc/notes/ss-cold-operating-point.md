# Operating point at ss_cold after the tap and slicer changes

In the whole run on the taps with lvt pairs and the slicers with neutralisation capacitors (`.ci/run` on a clean
clone of commit 55f7fd1, schematic), two decks at ss_cold found no operating point:

- one seeded deck of the tap_weight bench (gmin and source stepping and the transient start failed, trouble at
  `nbias`);
- the canceller's zero-code active deck, whose supply-ramp start met a singular matrix at an internal node of a
  level_dac switch and stopped with "timestep too small".

Both are nodes that nothing holds while the clocks stand still or a device is fully off. The lane deck already
carries a 1e12 Ω shunt on every node for the same reason at ff_cold (see the note on seeded slicers in the lane),
and the tap_weight and canceller decks now carry it too. It draws under 1 pA a node.

With the shunt, `signoff sim signoff/plux.toml tap_weight --corner ss_cold` met its rows (reach ±0.4532 or more,
no non-monotonic step) and `signoff sim signoff/plux.toml canceller --corner ss_cold` ran to the end, with
8.12 dB of crosstalk reduction, a miss recorded in the note on the canceller bench.
