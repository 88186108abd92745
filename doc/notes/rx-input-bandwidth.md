# rx_input bandwidth into the delay stage

Once the bench drove the real dl_stage and tap_cell in place of the stand-in pairs, the front end's 3 dB
bandwidth (line source to rx_input outputs) fell from 25 GHz to 10.0 GHz at tt and 7.3 GHz at ss_cold.

## Cause

The delay stage's input has a series 2.5 kOhm and 4.3 fF ahead of its gate. With the gate, that branch loads
each 1.13 kOhm output with a slow RC, so the gain droops from 4 GHz on rather than holding flat to the
output pole.

## Fix

We placed 3 fF (Cpeak) across the 3.4 kOhm degeneration resistor. Its zero lifts the gain where the droop
starts, and it scales with cap_scale and res_scale just as the droop does. Hand runs of `python3
bench/rx_input.py` on the schematic then gave the figures below. The bandwidth includes the pad and the
termination.

| corner | bandwidth (GHz) | peaking (dB) |
|---|---|---|
| tt | 59 | 0.02 |
| ss_cold | 51 | 0.86 |
| ss_hot | 47 | 0.30 |
| ff_cold | 72 | 0.03 |

A 4 fF capacitor gave 2.3 dB of peaking at ss_cold in the same runs, so we stayed at 3 fF.
