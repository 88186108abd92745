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
- The lead-in is two words and the tail one word.
- The pulse decks of the codes procedure use a 2 ps step, since their responses are smooth.

The lane itself keeps the 1 ps step. What remains is the device count, most of it static (the code inverters and
switches of the tap cells, the DACs and clk_delay), which the lane cannot remove. Four corners of the lane cost about
an hour of CPU, against 70 minutes budgeted for the model, canceller and lane together.
