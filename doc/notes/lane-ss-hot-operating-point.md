# Lane operating point at ss_hot

The whole-lane deck found no DC operating point at ss_hot (0.665 V, 105 °C), so that corner of the lane gave no
figures. The same deck converges at tt, ss_cold and ff_cold, and every block bench converges at ss_hot on its own.
The lane deck now falls back to an operating point found from a supply ramp whenever the DC solution fails, and
the ss_hot lane runs to the end.

## What was seen

`signoff sim signoff/plux.toml lane --corner ss_hot` on the schematic: source stepping fails, the transient
operating point stops with "timestep too small", and ngspice names a tap code net (t0_code4 or t0_signb) or a
bench mid-level net (xvmid) as the trouble node. These names are where the Newton iteration blew up, not where
the fault is. The singular-matrix warnings before it name internal nodes of TSPC flops (node c of an err_capture
flop, node x of a demux flop), the fold nodes of the canceller and a slicer input device.

Solver settings do not help. These were tried on the ss_hot deck, operating point only, and each failed: default
tolerances, gmin stepping with `rshunt=1e10`, `rshunt=1e9`, `gmin=1e-10`, `itl1=500 itl6=200`, the sparse solver
in place of KLU, trapezoidal or gear, and the cml2cmos outputs held by `.ic`. Starting from every node voltage of
the converged ss_cold solution (as `.nodeset`) failed as well.

## Where it fails

The deck was split at ss_hot with everything else kept (operating point only, build/lanedeck/split):

| RX part left in | operating point |
|---|---|
| none (TX copies, channel and pads only) | converges |
| front end and canceller | converges |
| front end, canceller and clock path (cml2cmos, clk_delay, rx_clkbuf, rx_div) | converges |
| front end, canceller and all four slicers with their DACs and latches, no clock path | converges |
| clock path, data slicers and latches, no error slicers or word path | converges |
| clock path and all four slicers, no latches or word path | fails |
| clock path, slicers and latches, no word path | fails |
| everything | fails |

No single block fails. The failure comes once the clock path and enough clocked logic are present, and it
depends on temperature. The full deck converges at 60 °C and fails from about 70 °C up, with the ss models and
0.665 V. Between 0 °C and 60 °C the nodes that move most are the dynamic nodes of the TSPC flops in rx_div and
demux1to4, for example node y of the 4 GHz divider flop, which rises from 0.12 V to 0.30 V while its output falls
from 0.665 V to 0.61 V.

With the clocks held, a TSPC node that is neither precharged nor evaluated is set only by leakage. The divider
flops in rx_div feed their own inverted output back to their input, so with the clock held a loop closes through
two leakage-held nodes. In a supply-ramp transient with static clocks the RX divider output flipped by itself
between 2 ns and 4 ns at ss_hot, so with clocks held the loop has no stable DC state and runs as a slow,
leakage-driven oscillator. At high temperature the DC solver is left with the unstable mid-rail point of these
loops, with near-singular leakage conductances around it, and does not converge.

This is a property of dynamic logic with a stopped clock, not a fault of the running circuit. Every dynamic node
is refreshed each cycle at 4 to 8 GHz, far faster than the leakage (nanoseconds). A circuit fix would mean static
keepers on every TSPC storage node, which slows every flop in the TX and RX at the corner where speed is
tightest, so we did not take it. Holding the rx_div feedback nets by `.ic`, as the TX dividers are held, was not
enough on its own (the DC solution still failed at ss_hot), which fits the demux and err_capture flops keeping
leakage-held nodes of their own.

## Supply-ramp start

When source stepping fails, the deck finds its operating point with ngspice's transient operating point
(`optran`). Every source is held at its value at t = 0, the supplies ramp up in 200 ps from zero with every node
at zero, and the circuit then rests until 20 ns with 5 ps steps. The state at the end is the operating point from
which the main transient starts, as it would from a DC solution. ngspice applies `.ic` lines only in the DC
search, so the lines that start the TX dividers with clk2g low do not act during the ramp. The dividers settle in
that phase of their own (qb at 0.652 V after the rest, against the 0.665 V of the `.ic` line).

- The rest is set by the slowest node. The tap bias (nbias) settles with a time constant of about 2.3 ns at
  ss_hot (0.189 V after 2 ns, 0.289 V after 4 ns, 0.3610 V after 20 ns).
- The TX dividers end in the phase that the `.ic` lines name (clk2g at 0.2 mV and qb at 0.652 V after the rest).
- The RX divider may start in either phase. The lane's compare tries every shift, as the bit slip of rx_ctrl does.
- Where the DC solution exists (tt, ss_cold and ff_cold), the deck still uses it, so those figures do not change.
  The ramp costs about 4.6 CPU minutes at ss_hot, on top of the failed source stepping (about 25 s).

We checked that the blocks power up into their working state by comparing the state after the ramp and rest
(full deck, ss_hot, operating point only) with the DC solution of the split deck that still converges at ss_hot
(front end, canceller and clock path, without the slicers and word path):

| nodes compared | count | largest difference |
|---|---|---|
| front end (terminations, vref, rx_input) | 35 | 0.13 mV |
| summing node (sump, sumn) | 2 | 0.22 mV |
| canceller | 537 | 4.9 mV, on an internal node of the dummy tap, which carries no current |
| TX copies and channel | 686 | 13 mV, on qb of the victim's divider flop, a dynamic node |
| clock receiver (cml2cmos) | 8 | 216 mV |

The analog blocks sit at their DC levels. The cml2cmos outputs are the one real difference: with no clock, the DC
solution holds them at the unstable trip point of the weak cross-coupled pair (0.318 V on both sides), and the
ramp lets the pair fall to one side. The first clock edges set them in either case.

Without the node shunt the same ramp did not start at tt. With every node at zero at 25 °C the first step met a
singular matrix on an internal node of a BSIM-CMG device and failed at 5 ps steps. With the shunt it starts at tt
(short deck below), but at 0 °C (ss_cold and ff_cold) the first 5 ps step still meets a singular matrix, at a tap
code node, and the ramp ends with "timestep too small". A 1 ps step gets through there. So the ramp stays a
fallback for the corner whose DC solution is missing, and the deck uses its DC solution wherever one is found.

## Clocked blocks after the ramp

At ss_hot the lane deck and all four canceller decks (zero and trained codes, neighbours active and quiet, in the
whole run of commit 6a84a30) start through the common start of every deck (note on the operating point of every
deck). Their first attempt skips gmin stepping, its source stepping
fails, and the supply ramp in the same run gives the operating point, so the bench reports "found its operating
point at the dc attempt, from the supply ramp". At tt, ss_cold and ff_cold the same attempt ends with the DC
solution, except the canceller's trained quiet deck at ss_cold, which needs the fine attempt (note on the
operating point at ss_cold).

The lane deck at ss_hot thus starts with its clocks held still, so every clocked block begins from
whatever state the ramp and the leakage left it in. We checked that each of them runs in its working state
before the end of the lead-in, that is before the eye window opens at 1 ns (two words). The check is
`bench/power_up.py`, which reads the victim's pad, the TX clock buffer and divider, the RX clock buffers, rx_div
and the demux words from a lane run's waveforms:

- a clock is settled from the rising edge after which every period lies within 5 % of its nominal one (edges
  are read at half the supply, and the clock sources start at 100 ps),
- ck90 of the TX clock buffer must follow ck0 by a quarter of the 4 GHz period (three quarters would mean the
  quadrature order is swapped),
- the first 16 bits at the victim's pad must match the first sent bits,
- the words from the first rise of clk2g after 0.5 ns are read in port order and must match the sent bits at one
  shift of the whole stream, which is what the bit slip of rx_ctrl can correct.

The ss_hot column comes from the lane bench itself (`signoff sim signoff/plux.toml lane --corner ss_hot`,
schematic, DC attempt ending in the supply ramp, then `bench/power_up.py --folder` on its lane folder). The other
columns come from short lane decks of six words that were started straight from the ramp although their DC
solution exists (`PLUX_CORNER=C python3 bench/power_up.py`, schematic, codes trained on the corner's parameter
file), with 5 ps ramp steps at tt and 1 ps at ss_cold and ff_cold.

| figure | working state | ss_hot (lane bench) | tt (short deck) | ss_cold (short deck) | ff_cold (short deck) |
|---|---|---|---|---|---|
| TX ck0 and ck90 at 250 ps, from | before 1 ns | 121 / 184 ps | 119 / 181 ps | 120 / 183 ps | 117 / 180 ps |
| ck90 after ck0, mean (spread) | 0.25 period | 0.2504 (0.0021) | 0.2505 (0.0011) | 0.2504 (0.0013) | 0.2504 (0.0010) |
| TX divider clk2g at 500 ps, from | before 1 ns | 132 ps | 127 ps | 129 ps | 124 ps |
| first sent bit at the pad | before 1 ns | 428 ps | 414 ps | 422 ps | 405 ps |
| errors in the first 16 pad bits | 0 | 0 | 0 | 0 | 0 |
| ck_even and ck_odd at 125 ps, from | before 1 ns | 429 / 478 ps | 396 / 450 ps | 415 / 468 ps | 376 / 302 ps |
| rx_div clk4g at 250 ps and clk2g at 500 ps, from | before 1 ns | 498 / 529 ps | 450 / 722 ps | 479 / 754 ps | 423 / 690 ps |
| ck_odd after ck_even, first and final | 62.5 ps | 49.4 / 65.5 ps | 54.4 / 65.2 ps | 52.8 / 64.8 ps | 56.6 / 65.0 ps |
| ck_odd lag within 2 ps of final, from | | 1796 ps | 1265 ps | 1284 ps | 747 ps |
| words from 0.5 ns: errors, bits, shift | 0 errors | 0, 141, -11 | 0, 25, -7 | 0, 25, -7 | 0, 25, -7 |

Every block is in its working state before the eye window opens. The TX clock buffer and divider run from their
first edges, the quadrature order is right, the serialiser puts the first sent bit on the pad and the 16 bits of
the lead-in without error, the RX clocks and rx_div hold their periods well before 1 ns, and the demux words are
right in port order at one shift of the whole stream. The shift is negative because the first words still hold
bits from before the first sent bit.

The one slow item is the phase of ck_odd against ck_even. It starts 8 to 16 ps short of its final value and
comes within 2 ps of it between 0.75 and 1.8 ns. The same drift is there when the lane starts from its DC
solution. In the whole run on commit 977cb9b (schematic, DC start) it came within 2 ps at 1.27 ns at tt, 1.78 ns
at ss_cold and 0.75 ns at ff_cold, against 1.80 ns at ss_hot from the ramp. It belongs to the clock path
settling once the forwarded clock starts, not to the ramp. The eye window opens while it is still up to 4 ps
short at the slow corners, in both kinds of start.

## Lane at the slow and fast corners

`signoff sim signoff/plux.toml lane --corner C`, one corner at a time, on the committed cells with the typical
codes (codes_tt.param). Codes for each corner will come from the logic and the link model, so none were tuned
here. Schematic figures:

| figure | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|
| PRBS errors / bits | 21 / 127 | 35 / 127 | 0 / 127 | 0 of at least 127 |
| eye height | shut (-9.13 mV) | shut (-3.39 mV) | 29.33 mV | at least 50 mV |
| energy | 0.8743 pJ/bit | 0.8145 pJ/bit | 1.4735 pJ/bit | at most 1.8 (stretch 1.2) |
| neighbour edges | 59 to 67 | 58 to 67 | 58 to 68 | at least 50 |
| neighbour offset | -0.0112 to +0.0005 UI | -0.0092 to -0.0013 UI | -0.0048 to -0.0035 UI | within 0.1 UI |
| CPU time | 14.0 min | 10.0 min | 10.9 min | |

The eye is shut at both slow corners and the lane makes errors there, as at ss_cold before. The cause is the
through gain of about 1 and the missing equaliser, which the eye-height note covers. ss_hot is now a corner with
figures, and its misses stand as misses.

## Errors at ss_hot with an open eye

With the through gain of 2, the equaliser and the codes that the controllers trained at the corner, the lane at
ss_hot (`signoff run`, schematic) had an eye of 67.7 mV at the summing node, taken at the slicers' own sampling
instants, yet made 55 errors in 127 bits. The other three corners were error-free on their own codes.

The decisions were never lost. We repeated the run with `signoff sim signoff/plux.toml lane --corner ss_hot`
(schematic, same trained codes, again 55 errors) and read its recorded waveforms again:

| check on that run | errors | shift in sent bits |
|---|---|---|
| summing-node sign at the slicer instants | 0 of 127 | 8 |
| words from 1 ns in port order, shifts below zero allowed | 0 of 124 sent bits | -3 |
| even and odd bits of those words, each alone | 0 of 60 each | |
| words from 1.5 ns in port order | 0 of 127 | 5 |

The word path alone at ss_hot (`PLUX_CORNER=ss_hot python3 bench/rx_clock.py clock words margin`, schematic,
latched bits from PWL sources behind 2 kohm) also took 132 even and 132 odd bits without error. The slicer clock
edge to the latch output was 31.5 ps there, and the words settled 11.9 ps after the rising edge of clk2g.

| margin at ss_hot (tt) | setup | hold |
|---|---|---|
| even demux | more than 70 ps | 28 ps (34 ps) |
| odd demux | 34 ps (28 ps) | more than 70 ps |
| err_even | more than 70 ps | 34 ps (48 ps) |
| err_odd | 38 ps (32 ps) | more than 70 ps |

### Cause

The word compare began at the first rising edge of clk2g after 1 ns, the start of the eye window, and searched
shifts from zero up. At ss_hot clk2g rises about 50 ps later than at tt (1.019 ns against 0.969 ns), so one rise
fell just inside the window instead of just before it. The first compared word therefore held three bits from
before the first sent bit, which no shift from zero up lines up, and the best wrong shift gave 55 errors.

The compare also tried each pair with the odd bit first. rx_ctrl reads d0 to d7 in time order and its bit slip
moves the whole stream, so a swap inside the word would reach the controller as errors. Trying the swapped order
could hide such a fault, and it is the order that gave 55 here (61 in port order).

### Fix

- The word compare starts one word after the eye window (1.5 ns). Its first word then begins at sent bit 5 at
  ss_hot and at sent bit 13 at the other three corners.
- The run is one word longer (20 words, 160 bits), so 127 bits remain after 1.5 ns in either phase of rx_div.
- The compare reads d0 to d7 in port order only.

The eye window, the energy window and the neighbour edges do not move. The deck still has no DC operating point
at ss_hot, so it still starts from the supply ramp (source stepping fails, then the transient operating point
succeeds).

| attempt | change | figure at ss_hot | run |
|---|---|---|---|
| 1 | through gain 2, equaliser, supply-ramp start, codes trained at the corner | 55 errors of 127, eye 67.7 mV | `signoff run`, schematic |
| 2 | word compare one word after the eye window, in port order, run one word longer | 0 errors of 127, eye 67.74 mV, model 24.22 % above, 0.9436 pJ/bit | `signoff sim signoff/plux.toml lane --corner ss_hot`, schematic |

The same bench at the other corners after the fix (`signoff sim signoff/plux.toml lane --corner C`, schematic)
gave the same figures as the whole run before the fix:

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| PRBS errors of 127 | 0 | 0 | 0 |
| eye height | 156.93 mV | 136.63 mV | 186.75 mV |
| model against lane | 12.91 % | 8.14 % | 7.22 % |
| energy | 1.1981 pJ/bit | 0.8799 pJ/bit | 1.6118 pJ/bit |

The ss_hot bench took 19.1 min of wall time on one worker, 13.6 min of it in the lane deck.

## Receiver holds for the DC search

The ramp cost 390 CPU s of the lane deck at ss_hot (a failed DC search of 69 s, then the 20 ns rest) and about
270 s of each canceller deck that needed it. A shorter rest is no way out. Against the DC solution below, the
summing node after the ramp is off by 49 mV after 3 ns of rest, 43 mV after 5 ns, 9.0 mV after 10 ns and 0.30 mV
after 20 ns (a time constant of about 2.9 ns), and `.ic` values on the slow bias nodes cannot shorten it, because
the ramp ignores them.

The DC search fails on three kinds of node in the receiver, and each deck now holds one node of each with `.ic`
during the DC search (`lane_deck.receiver_start`, in the lane deck and in the canceller deck):

| node | held at | reason |
|---|---|---|
| cml2cmos x2n | VDD | without it the weak cross-coupled pair is solved at its unstable midpoint (0.318 V); held high, ck8 is low, as after the ramp |
| rx_div, node y of the 4 GHz flop | 0 V | with ck8 low this flop is clocked high and y is held by leakage alone, which closes the loop with no DC state above about 65 °C; low is what an evaluation with the divider output low leaves |
| odd slicers, qb of do and eo | VDD | they regenerate while ck_odd is low, and would be solved at their midpoint |

The holds end at the first time step. We first held the rx_div outputs instead of y. That made the divider flip at
t = 0, and clk2g settled only at 899 ps, so a driven node is never held, only a node that leakage alone sets.

With the holds, source stepping finds a DC solution of the lane deck and of all four canceller decks at every
corner in 4 to 10 CPU s on the codes trained on the corners' parameter files, and the ramp and fine attempts stay
as fallbacks. In the whole run of commit a241325 one deck reached them, the canceller's trained quiet deck at
ff_cold (note on bench run time, Characterisation, lane and canceller). Runs on the
schematic, scratch decks of the lane and canceller built with the project's functions from the codes trained on
the corner's parameter file:

| deck | start before | start with the holds |
|---|---|---|
| lane, ss_hot | 390 CPU s (ramp) | 5.5 CPU s |
| canceller, trained quiet, ss_cold | 748 CPU s (dc 7.5, gmin 33.6, ramp 44.8, fine 662) | 4.3 CPU s |
| canceller, any deck, ss_hot | about 270 CPU s (ramp) | 4.3 to 5.7 CPU s |
| lane at tt, ss_cold and ff_cold | 7.8, 6.2 and 9.7 CPU s (DC) | 6.7, 5.4 and 9.8 CPU s |

At the start of the main transient every analog node agrees with the state after the 20 ns ramp within 0.02 mV
in the front end, 0.30 mV on the summing node, 0.28 mV in the slicers and DACs and 1.3 mV on an off-slice node of
a tap at ss_hot. At ss_cold the ramp had left nodes of switches that carry no current up to 37 mV from the DC
solution, and at tt, ss_cold and ff_cold the DC solutions with and without the holds agree within 0.34 mV on
every analog node. The clocked logic starts in another of its valid states, which the first clock edges set.

A whole lane run at ss_hot on the same codes (`python3 bench/lane.py --codes FILE`, schematic, commit 625feee
with the holds added) printed every figure as before: 0 errors of 127, neighbour edges 67 and 59, eye 60.69 mV,
0.9372 pJ/bit, neighbour offsets -0.0112 and +0.0005 UI. The power-up check on its waveforms found clk4g settled
at 498.8 ps (498.5 ps from the ramp), clk2g at 529.1 ps (528.8 ps) and the same word shift. Its CPU time fell
from 1,245 to 790 s.

