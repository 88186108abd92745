# rx_input linearity at the top of the line swing

The first cut of rx_input missed the gain match between the settled line levels by a factor of five. The
line device left saturation when the tap rose to VDD and above, and the tail on the line side lost output
resistance when the tap fell to its low level. We changed devices and bias to fix it. The match is now met
at tt and ss_cold, and missed by a small margin at ss_hot.

## Cause

The tap swings from 0.69 VDD to 1.06 VDD once both crosstalk peaks are added, and the line device's source
follows it over about 0.18 V. Two limits close in from either side of that swing.

- At the top, the output common mode must stay inside 0.45 to 0.50 V at ss, so the gate rises 0.24 V or more
  above the drain. An slvt device (Vth near 0.22 V) is then in triode.
- At the bottom, the tail drain drops to about 0.1 V. A 20 nm tail's output conductance there is three to four
  times its value at mid level, and because only the line side's source moves, that extra current appears as
  differential gain on the low level alone.

The first cut had slvt devices throughout, a resistor-fed bias mirror and a 24-fin pair.

## Figures

Every figure below comes from the schematic, in hand runs of `python3 bench/rx_input.py` with PLUX_CORNER set.
The first two rows were run with the earlier stand-in load (two 8-fin pairs per output), and the rows marked
as built with dl_stage and tap_cell as the load.

| design | corner | gain low / high | mismatch (%) | output CM (V) |
|---|---|---|---|---|
| first cut, slvt, resistor-fed bias | tt | 0.594 / 0.333 | 56.4 | 0.479 |
| rvt pair and tails, resistor-fed bias | tt | 0.755 / 0.666 | 12.5 | 0.502 |
| as built, Vgs-referenced bias | tt | 0.640 / 0.603 | 6.0 | 0.524 |
| as built | ss_cold | 0.661 / 0.618 | 6.7 | 0.492 |
| as built | ss_hot | 0.615 / 0.555 | 10.3 | 0.497 |
| as built | ff_cold | 0.649 / 0.617 | 5.2 | 0.551 |

## Fix

- The pair moved to rvt (128 fins), so Vgd at the top of the swing stays below a Vth near 0.33 V.
- The tails moved to rvt at 256 fins each and about 0.65 uA per fin. This keeps them saturated at the low level.
- The bias current became Vgs(slvt)/R from a self-biased loop with a PMOS mirror. The load drop then follows
  Vth instead of VDD, which holds the common mode near 0.49 V at ss and lets it rise to 0.52 V at tt, where the
  top of the swing is highest above the drain.
- The total current fell to 0.35 mA at tt, below the 0.5 mA that was planned. A lower overdrive widens the
  window between the two limits. Higher current made the match worse in every sweep we ran.

## Load

With the 1130 ohm load of the first fix the mismatch at ss_hot was 10.26% against 10%. The rvt threshold is
35 mV lower there than at ss_cold, so the line device is closest to triode at the top of the swing. A 1100 ohm
load lifts the output common mode by a few millivolts and brings the high-level gain up. Figures from
`signoff sim signoff/plux.toml rx_input --corner C` on the schematic, with the equaliser capacitor in place (it
does not change these DC figures):

| load | corner | gain low / high | mismatch (%) | output CM (V) |
|---|---|---|---|---|
| 1130 ohm | ss_hot | 0.615 / 0.555 | 10.26 | 0.497 |
| 1100 ohm | tt | 0.624 / 0.590 | 5.50 | 0.529 |
| 1100 ohm | ss_hot | 0.599 / 0.545 | 9.46 | 0.501 |
| 1100 ohm | ss_cold | 0.644 / 0.603 | 6.47 | 0.497 |
| 1100 ohm | ff_cold | 0.633 / 0.604 | 4.67 | 0.556 |

A 1080 ohm load gave 8.99% at ss_hot but put the output common mode at 0.504 V there. Raising Rdegen to 3.6 kohm
made the match worse (10.37%).

## Bias for the passives' spread

The match was then missed with slow transistors at 105 °C and passives at 0.8 (12.09%, Blocks at crossed corners).
The core current is Vgs(Nref)/Rbias, so it follows 1/res_scale while the load and degeneration follow res_scale.
The load drop and the gain ratio hold, but the current at 0.8 is about half as large again as at 1.2, which raises
the overdrive of the line device and of the tails. The low-level gain then rose to 5.1% above the mid-level gain
(2.9% at ss_hot) and the high-level gain fell to 6.9% below it (6.4% at ss_hot).

We swept one value at a time at that crossing. Tails of 320 fins, a pair of 160 or 96 fins, 3.0 or 3.8
kohm of degeneration and a 1060 ohm load left the mismatch between 11.2 and 13.1%. A lower current with the load
drop held (Rbias, loads and degeneration all 10% up) gave 11.4%. Only a smaller drop helped, because the output
common mode then rises and the line device keeps more Vds at the top of the swing. Rbias went from 20 to 22 kohm,
which takes the core and tail currents down by about 9%, and nothing else changed.

Figures from `signoff sim signoff/plux.toml rx_input --corner C` (tt, ss_hot, with the crossing row) and hand
runs of `bench/rx_input.py` with PLUX_CORNER set (the others), on the schematic:

| corner | mismatch 20 / 22 kohm (%) | gain at mid level | output CM (V) | bandwidth (GHz) | load margin |
|---|---|---|---|---|---|
| tt | 5.50 / 3.86 | 0.613 / 0.601 | 0.529 / 0.545 | 85.9 / 82.4 | 3.66 / 3.42 |
| ss_hot | 9.46 / 6.78 | 0.582 / 0.570 | 0.501 / 0.518 | 62.4 / 59.8 | 3.84 / 3.60 |
| ss_cold | 6.47 / 4.89 | 0.622 / 0.609 | 0.497 / 0.513 | 70.0 / 67.5 | 3.61 / 3.40 |
| ff_cold | 4.67 / 3.09 | 0.626 / 0.615 | 0.556 / 0.573 | 115.5 / 110.7 | 3.58 / 3.34 |
| ss, 105 °C, 0.665 V, passives 0.8 | 12.09 / 8.91 | 0.577 / 0.565 | 0.494 / 0.510 | 98.2 / 95.0 | 3.89 / 3.69 |

Compression falls at every corner, to at most 0.34 dB at the locked corners (ss_hot, high side) and 0.37 dB at the
crossing. The output common mode now lies above the plan's 0.45 to 0.50 V at ss by up to 18 mV. The first dl_stage
sets its own output common mode, which moved by less than 1 mV in the same bench (0.416 V at ss_hot, 0.481 V at
tt). The tap cells on the neighbours' rx_input outputs see the higher common mode, and the lane and canceller were
not rerun with it.

## Compression

The bench prints compression as the large-signal gain out to each crosstalk peak against the small-signal
gain at mid level. By that measure the worst figure is 0.47 dB (ss_hot, high side). The incremental gain at
the peak above the high level is lower by 1.25 dB at tt, 1.81 dB at ss_hot and 1.49 dB at ff_cold. The bench
prints these figures as rx_incremental_compression_high_db. If the row is meant for the incremental gain, it is
missed at those three corners.
