# Lane run time

The lane deck holds three tx_lane copies, the forwarded clock and the whole receiver, about 3100 BSIM-CMG devices
and 9400 circuit equations, plus the two package traces. The plan budgets about one CPU second a bit. The first
all-transistor runs at tt took 13.7 to 14.4 CPU minutes for 152 simulated bits (9.6 ns), so the lane misses that
budget by a factor of about five.

## Figures

From ngspice's own accounting on the lane deck at tt:

- Device evaluation takes three quarters of the time. A time point costs 50 to 70 ms, at two to three Newton
  iterations.
- With a 1 ps maximum step the run needs about 10 000 time points. A 2 ps step halves the cost (300 ps of lane:
  22 s at 1 ps, 13 s at 2 ps).
- The operating point took 91 s because dynamic and true gmin stepping both fail before source stepping succeeds.

## Fix so far

- The deck sets `gminsteps=0`, so the operating point goes straight to source stepping (11 s).
- The lead-in is two words and the tail one word. One more word lets the word compare start after the demux
  latency (see the note on the lane operating point at ss_hot).
- The pulse decks of the codes procedure use a 2 ps step, since their responses are smooth.

## Solver settings

A study on the tt deck (ngspice's `acct` statistics, one run at a time) found device evaluation at 82% of the
time, about 5 us a device evaluation, at 3.6 Newton iterations a time point. The sparse solver took 13%, and the
deck kept all 9419 equations in memory.

- `klu`, a save list of the measured nets, `abstol=1e-10` and `vntol=1e-5` cut a 2 ns run from 165 s to 126 s
  with the summing node within 0.03 mV.
- Gear at a 2 ps step moved the summing node by up to 2.9 mV, so we did not take it. Trapezoidal integration at
  2 ps stayed within 0.9 mV (0.12 mV rms) of gear at 1 ps over the whole 9.6 ns run.
- With trapezoidal at 2 ps the full run took 468 CPU s against 821 s, with the same figures: no errors, eye 30.41
  against 30.61 mV, energy 1.1025 against 1.1026 pJ/bit, the same neighbour edges and offsets.

The lane deck now uses these settings. At about 3 CPU s a bit, the lane still misses the plan's one CPU second
a bit. What remains is the device count (3167 BSIM-CMG devices, two thirds of the TX devices in the neighbours'
copies), which the bench cannot remove without giving up the neighbours as real transmitters.

## Corners

The committed deck on the committed cells, one `signoff sim signoff/plux.toml lane --corner C` at a time on a
shared machine (user CPU of the whole command):

| corner | CPU time | operating point |
|---|---|---|
| tt (hand run of the same deck, wall time) | 9.8 min | DC, source stepping |
| ss_cold | 10.0 min | DC, source stepping |
| ff_cold | 10.9 min | DC, source stepping |
| ss_hot | 14.0 min | supply ramp after source stepping fails |

At ss_hot about 25 s go to the failed source stepping and about 4.6 min to the supply ramp and its 20 ns rest
(the operating-point note at ss_hot gives the reason). The ramp runs at a 5 ps step, because its circuit is static
once the supplies are up. No further saving was tried.
