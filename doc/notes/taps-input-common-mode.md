# Tap gain against input common mode

Taps 0 and 3 take a neighbour's rx_input output directly, and the other taps and through_gm take a dl_stage
output. rx_input turns a single-ended line into a differential pair, so half of its output edge appears as common
mode. At tt the neighbour's output common mode swings by up to 50 mV at each edge, against 4.4 mV after the first
dl_stage and 0.6 mV after the second. Its DC level is also higher (0.53 V against 0.48 V at tt).

In the first tap_cell the pair drain sat at VDD less the Vgs of an lvt quad (0.365 V at tt), and the slvt pair
source followed the input. A pair fed by rx_input therefore had only 0.10 V of Vds and ran near triode. Its gain
fell as the input common mode rose. The common-mode swing at a neighbour's edges then multiplied the differential
signal. This product is an even-order term that depends on the neighbours' activity, and no setting of a linear
tap can cancel it.

## Finding the term

Every figure below comes from hand decks on the schematic, at tt unless marked. The pulse deck of the characterisation was used
with 40 bits of PRBS on both neighbours, the victim held low or high, and the taps at zero or at the codes
+8, -6, -3, +9, -6, -3. The even-order part of a node is taken as y(x) + y(not x) - y(all ones) - y(all zeros),
which is zero for a linear path.

- The even-order part of the summing node was 6.6 mV peak at zero codes and 8.6 mV at the trained codes (victim
  high). The difference between the two was a one-sided pulse at every neighbour edge of up to 12 mV. It came
  from the taps and not from the victim's path.
- With lone-bit responses taken in the same deck, the trained run departed from superposition by 9.6 mV peak
  with the victim low (mean -2.2 mV) and 5.6 mV with it high.
- One tap at code 8, driven with neighbour A's recorded rx_input outputs into its own tap_bias, through_gm and
  sum_fold, gave an even-order part of 5.1 mV at the summing node. It gave 0.97 mV with the common mode held at
  its DC level and the same differential signal, and 0.54 mV with only the common mode applied. With the time
  axis stretched 20 times the part grew to 8.6 mV, so the term is static and not a capacitive one.
- The same tap fed with the first dl_stage output at code -6 gave 1.1 mV, unchanged with the common mode held.

The DC gain of one tap at code 8 (summing node over input, at +-50 mV) against its input common mode confirms
the cause. The tap has its own tap_bias and sum_fold, and through_gm is held at its DC inputs.

| design | corner | gain at 0.48 V | gain at 0.53 V | slope at the rx_input CM (/V) | pair Vds at 0.53 V |
|---|---|---|---|---|---|
| slvt pair, lvt quads (first cut) | tt | 0.306 | 0.260 | -1.36 | 0.104 V |
| slvt pair, lvt quads (first cut) | ss_hot | 0.192 | 0.136 | -1.13 | 0.079 V |
| slvt pair, slvt quads | tt | 0.321 | 0.302 | -0.62 | 0.138 V |
| slvt pair, slvt quads at twice the fins | tt | 0.327 | 0.316 | -0.32 | 0.163 V |
| lvt pair, slvt quads (as built) | tt | 0.330 | 0.319 | -0.22 | 0.196 V |
| lvt pair, slvt quads (as built) | ss_hot | 0.238 | 0.223 | -0.31 | 0.155 V |

At ss_hot the first cut lost 29% of its gain for 50 mV of common mode, and that corner had the lowest reduction.

## Fix

- The quads of every tap slice and of through_gm are slvt. This lifts the pair drain by about 40 mV.
- The pairs are lvt. Their higher Vgs lowers the source by about 50 mV, which goes to the pair's Vds. The tails
  lose the same amount. A tap fed by rx_input keeps about 0.15 V of tail Vds at tt, but behind a dl_stage at
  ss_hot (0.416 V CM) the tail has only about 65 mV and leaves saturation. Those taps see almost no common-mode
  swing, so their product term stays small.
- The dummy-tail cascodes follow the quads, so the fold current still does not move with the code.
- Doubling the quad fins gave a similar slope, but the extra drain capacitance on the fold nodes cut the
  summing node's rms crosstalk by 14%, a loss of bandwidth. It was not kept.

In the hand deck the fix brought the departure from superposition at the same codes to 3.8 mV (victim low) and
2.4 mV (victim high), with a mean below 0.5 mV. The summing node's rms crosstalk at zero codes rose by 2%, and its
DC gain from the victim's dl_stage by 8%. The characterisation's superposition error fell from 9.6% to 7.1%, and
its through gain rose from 2.80 to 3.05. Bench figures are in the note on the canceller bench.

## Other rows

The benches that the cells reach were run once each with `signoff sim signoff/plux.toml BENCH --corner C` on
the schematic after the change, before the fold-node bleed was added to sum_fold. The lane bench at tt on the
same cells gave no errors in 127 bits, an eye height of 180.8 mV (156.9 mV before) and 1.198 pJ/bit.

| bench | corner | result |
|---|---|---|
| tap_weight | tt | no step falls, reach 0.4543 to 0.4567 of through over ten seeds, through gain 2.18 |
| tap_weight | ss_hot | no step falls, reach 0.454 to 0.4569, smallest step 0.84 LSB, through gain 1.59 |
| delay_stage | tt | 29.67 to 29.96 ps |
| rx_input | tt | gain mismatch 5.50%, output CM 0.529 V (unchanged) |

The characterisation's tap weight check, which compares the DC weight of tap a0 with its pulse area, fell from
14.0% to 5.4% at tt (4.6% at ss_hot). Its earlier error came from the same common-mode dependence, which the DC
weight deck does not apply.
