# Lane operating point at ss_hot

The whole-lane deck finds no operating point at ss_hot (0.665 V, 105 °C), so that corner of the lane gives no
figures. The same deck converges at tt, ss_cold and ff_cold, and every block bench converges at ss_hot on its own.

## What was seen

`signoff sim signoff/plux.toml lane --corner ss_hot` on the schematic: source stepping fails, the transient
operating point stops with "timestep too small", and ngspice names a tap code net (t0_code4 or t0_signb) or a
bench mid-level net (xvmid) as the trouble node. The warnings before it point at singular matrices in the TX
dividers, the error capture, the fold nodes of the canceller and a slicer input.

## Tried

Each on the ss_hot lane deck, operating point only:

| change | result |
|---|---|
| tolerances back to the defaults | fails |
| gmin stepping allowed again (with `rshunt=1e10`) | fails, after a slower search |
| `rshunt=1e9` | fails |
| `gmin=1e-10` | fails |
| `itl1=500 itl6=200` | fails |
| the sparse solver in place of KLU, trapezoidal or gear | fails |
| the cml2cmos outputs held by `.ic`, as the clock bench does at ss_hot | fails |

## Next

The failure is not in the solver settings. The next step is to split the deck (TX copies, front end and
canceller, slicers and word path) at ss_hot and find the block whose high-temperature leakage leaves a node
without a defined level, most likely one of the dynamic TSPC nodes or the summer's common-mode loop. The row stays
open in `signoff/pending`.
