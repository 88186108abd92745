# tap_bias on a constant-gm core

tap_bias sets the tails of every tap slice and of through_gm. It used to push a resistor-set current (Rset from
VDD) into an rvt replica of a tail half, so the tails held their current while the pairs' gm fell hot. It now
takes the current from a constant-gm core at the inversion level of the tap pairs.

## Design

- The core is a beta multiplier of lvt devices, Ncore1 (4 fins) and Ncore2 (16 fins) with Rcore (4.7 kohm), at
  4 uA/fin, the density of every tap pair and of the through_gm pair. A 1:1 slvt mirror closes the loop.
- The start-up circuit is the one of dl_stage. A 200 kohm leak holds a kick node high until the core conducts,
  and the kick node then turns on a device that pulls the mirror gate down.
- A third mirror leg pushes the core current into the same rvt replica as before (16 fins over 3.75 kohm), so
  nbias still means 1 uA/fin in an rvt tail over its 60 mV resistor. tap_cell and through_gm are unchanged, and
  every slice keeps the same current density, so the weight stays linear in code.

The tails now carry a current that rises hot. The replica current is 16.1 uA at tt, 16.6 uA at ss_hot,
11.3 uA at ss_cold and 20.2 uA at ff_cold (hand DC deck of tap_bias alone). The old cell gave 16 uA at tt by
design, 11.5 uA at ss_hot and 10.6 uA at ss_cold (from the through_gm tail drop in the tap_weight decks). At
ss_hot the fold nodes therefore carry about 35 % more current than before. gm times Rcore of Ncore1 is 1.16
at ss_hot and ss_cold, 1.22 at tt and 1.28 at ff_cold (mS times kohm), so the pairs' gm holds over
temperature and spreads by about 5 % with process.

## Figures

Schematic, `signoff sim signoff/plux.toml tap_weight --corner C` on the cells of commit 92c023f (the later
dl_stage commits touch no cell of this bench). For these runs the bench drove every input at VDD less 0.15 V, the
common mode of rx_input and dl_stage (0.21 V below VDD before). It now takes both common modes from the receiver's
own operating point, rx_input's for taps 0 and 3 and a delay stage's for the others. Before is commit 9e1f07b, which was not run at tt or
ff_cold.

| corner | reach, ten seeds (of through) | weight per code, tap 0, codes 1 to 5 | through gain | summing-node CM (V) |
|---|---|---|---|---|
| ss_hot, before | 0.454 to 0.4569 | 0.01514 to 0.07408 | 1.585 | 0.2815 to 0.2877 |
| ss_hot, after | 0.4536 to 0.4566 | 0.01512 to 0.07401 | 1.270 | 0.2532 to 0.2586 |
| ss_cold, before | 0.4532 to 0.4565 | 0.01474 to 0.07365 | 2.222 | 0.2647 to 0.2695 |
| ss_cold, after | 0.4547 to 0.4566 | 0.01474 to 0.07365 | 2.136 | 0.2658 to 0.2685 |
| tt, after | 0.4551 to 0.4568 | 0.01476 to 0.07371 | 2.065 | 0.2820 to 0.2844 |
| ff_cold, after | 0.4553 to 0.4567 | 0.01475 to 0.07368 | 2.320 | 0.2997 to 0.3017 |

No step falls at any corner, nominal or seeded, and every reach is far above 0.35. The weight per code
step is 0.0147 to 0.0151 of through at every position.

## Through gain at ss_hot

The through gain at ss_hot falls from 1.585 to 1.270, while ss_cold keeps 2.136. We took the code-0 deck of the
ss_hot run and changed one thing at a time (hand runs, schematic):

| variant | through gain | summing-node CM |
|---|---|---|
| as built | 1.270 | 0.2532 V |
| inputs at VDD less 0.21 V | 1.521 | 0.2556 V |
| the old resistor-set tap_bias | 1.416 | 0.2804 V |
| sum_fold fold sources at twice the fins, half the source resistor | 1.376 | 0.3222 V |
| through_gm quads at 272 fins (136) | 1.337 | 0.2532 V |

Two causes add up:

- At VDD less 0.15 V the pair's Vds is 0.15 V plus the pair's Vgs less the quad's, 0.170 V at ss_hot against a
  Vdsat of 0.132 V (0.200 V at ss_cold). The tail keeps 0.112 V against 0.103 V. The two share what the quad
  Vgs and the 69 mV tail resistor leave, so neither can gain without the other losing.
- The summing node sits below the sum_fold reference (0.266 V) at ss_hot, so its common-mode loop has run
  out. The fold sources cannot supply the larger constant-gm current at 0.665 V and 105 C.

The fold sources are the remedy of the second. Wider through_gm quads lift the pair's drain by 30 mV and
gain 5 %, at the cost of about a tenth more capacitance on the fold nodes. They are not taken here, because
the canceller bench would have to judge that bandwidth.

## Start-up

The supply-ramp deck of the dl_stage note (0 to VDD in 1 ns, every node from zero) gives a core current at
5 ns of 16.8, 17.2, 11.7 and 21.1 uA at tt, ss_hot, ss_cold and ff_cold, equal to the DC values. nbias
follows as the 200 fF decoupling capacitor charges. At ss_cold the replica carries 0.2 uA at 5 ns and its DC
current of 11.3 uA at 20 ns.

## Current for the energy

Rcore is now 6.2 kohm in place of 4.7 kohm, so the core and every tail run 27 % less current at tt (12 uA in the
core, 0.75 uA/fin in the rvt tails, 3 uA/fin in the lvt pairs) and the lane meets its energy stretch at tt (note on
energy at typical). The core still sits at the pairs' density.
