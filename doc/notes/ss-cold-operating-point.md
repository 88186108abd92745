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

The shunt does not hold every code set. A hand run of the trained active deck at ss_cold with +6, -5, -1 on each
line and attempt 6's other codes (note on the canceller bench, attempt 10) failed in the same
way, source stepping and then the supply-ramp start stopping on a singular matrix at the thermal node of the dump
switch Ndmn5 in the odd error slicer's level_dac. With rshunt at 1e10 ohm the same deck converged. The signoff
run of attempt 12 (0.12 fF neutralisation capacitors, codes +6, -5, -1 on each line, trims 4, -4, 4, 4, levels
24 and 22) then failed on its trained active deck at the thermal node of a quad switch in tap 0
(xcan.xtap0.nquadbp4). Which switch fails moves with the codes, and each is a device that carries no current at
those codes.

The canceller deck now carries a shunt of 1e10 ohm, which draws under 0.1 nA a node, against microamps in every
branch of the slice. The lane and tap_weight decks keep 1e12 ohm.

On the same codes `signoff sim signoff/plux.toml lane --corner ss_cold` failed as well. Source stepping met
singular matrices at a tap_cell quad switch, a level_dac dump switch and a TSPC device of the demux, and the
supply-ramp start stopped with "timestep too small". The same deck by hand with a 1e10 ohm shunt failed in the
same way. The lane deck has no remedy yet, so the 0.12 fF capacitors were not kept.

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

## Lane deck shunt

On the codes that the zero-sum ADAPT trained on the regenerated parameter files (taps +6, -5, -1 on each line,
trims 4, -5, 3, -7, levels 27 and 25, clock code 30), `signoff sim signoff/plux.toml lane --corner ss_cold` found
no operating point with the 1e12 ohm shunt: the DC search met singular matrices at the thermal node of a trim
DAC switch (`n.xrx.xtrimde.nswn3#t`) and stopped at the code node `t0_code0`, and the fresh 5 ps ramp failed the
same way. The same deck with a 1e10 ohm shunt and the same start found its operating point by source stepping
(hand run of the failed deck, schematic). The lane deck therefore takes the canceller's 1e10 ohm, which draws
under 0.1 nA a node. tap_weight keeps 1e12 ohm.

On those codes the canceller's trained quiet deck at ss_cold still fails its DC search and its 5 ps ramp with
1e10 ohm (and with 1e9 or 1e11 ohm, or with gmin stepping, in hand runs), and reaches its operating point only
from a ramp at a finer step. In `signoff sim signoff/plux.toml canceller --corner ss_cold` (schematic) the fine
attempt of the deck start, then at 1 ps, took 1145 s for that deck, and the bench gave 11.36 dB (codes +6, -5,
-1 on each line). By hand the same deck started from a fresh 2 ps ramp with a 5 ns rest in 140 s, and from the
2 ps ramp after the failed DC search with the full 20 ns rest in about 6 minutes, so the fine attempt now steps
at 2 ps.

The DC search of that deck met singular matrices at `n.xtxa.xdiv.np7#di` and `xtxb.ck270` before it gave up, and
any one of the receiver holds (note on the lane operating point at ss_hot, Receiver holds for the DC search) lets
source stepping converge, in 4.3 to 7.4 CPU s against 748 s for the dc, gmin, ramp and fine attempts together. With
the holds the deck starts from its DC solution. The nodes of switches that carry no current (the dummy tap's off
slices, the slicer tails) sat up to 37 mV from that solution after the 2 ps ramp, which had not settled them in
20 ns at 0 °C.
