# clk_delay linearity

The first cuts of clk_delay were not monotonic at ss hot, and one lost the clock altogether at the top code.

## Cause

- Binary capacitors behind a single NMOS bottom-plate switch per bit leave the idle plates floating. The off
  switch conducts whenever a floating plate is pushed below ground, so idle bits still load the node. At tt
  the output stopped toggling from code 47 upward.
- With pass gates of one lvt fin, the gate resistance at mid-rail is comparable to the edge time, so a capacitor
  only loads the node as far as the edge is slow. The delay of a bit then depends on what else sits on its
  node. At ss hot the step from code 11 to code 12 was -0.51 ps and the step from 19 to 20 was 3.6 ps.
- Eight loaded nodes of up to 3.5 fF each lost their swing at ss hot on code 63, and the pulse died by the
  eighth node.

These figures come from the schematic, in single-code transients of clk_delay alone driven through 200 ohm with
10 ps edges (hand runs in build/rx_clock, one ngspice run per code).

## Fix

- Every bit is built from identical unit cells (bit b switches 2^b of them), each a 3-fin slvt pass pair, a
  0.1 fF capacitor and a parking NMOS that holds an idle cell at vss. Identical cells give binary weights by
  construction.
- The 63 cells are dealt over twelve nodes, so no node carries more than six and every edge still reaches the
  rails at ss hot.
- Most of each cell's load is now device capacitance, which does not follow cap_scale. That brings the ratio
  of the ss hot range to the ff cold range down to about 1.6, so the ff cold range and the ss hot step can be
  met together.
