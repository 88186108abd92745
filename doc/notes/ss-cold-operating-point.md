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

## Trained active deck with codes at a zero sum

With ADAPT holding each line's codes to a zero sum, the ss_cold canceller run trained +6, -6, 0 on each line,
and its trained active deck found no operating point again, although it carries the shunt. Source stepping
failed (first singular matrix at `n.xtxa.xdiv.nn8#di`), and the supply-ramp start stopped with "timestep too
small" after singular-matrix warnings at `n.xsado.ninn#t`, an internal node of the data-odd slicer. The zero-code
decks and the trained quiet deck of the same run started from their DC operating point.

By hand, the same deck with gmin stepping skipped and the supply-ramp start stepped at 1 ps in place of 5 ps
(`optran 1 0 1 1e-12 2e-08 2e-10`) ran to the end in 23 minutes of one core. A 1 ns supply ramp at the 5 ps step
failed as before. The bench's start sequence is not changed yet, so `signoff sim signoff/plux.toml canceller
--corner ss_cold` still fails on this deck.

On the step FEXT responses the ss_cold run trained +6, -5, -1 at clock code 30, and its zero-code active deck
failed in the same way (source stepping failed, then the supply-ramp start stopped with "timestep too small" at
`ck0_in`), although its taps are at zero. The clock code, trims and levels differ from the run above, so the
failure does not follow the tap codes alone. The trained quiet deck, built by hand from
the zero-code quiet deck with the trained codes, also failed with the bench's start (at `xaseg_en0`). All three
ran to the end with the hand start above.
