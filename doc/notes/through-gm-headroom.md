# Through path headroom at ss_hot

through_gm feeds the fold nodes of sum_fold from the last dl_stage output, whose common mode is VDD − 0.15 V.
Each half has a 544-fin rvt tail (2.2 times a tap's full scale), a 136-fin lvt pair and 367.6 Ω of
degeneration between the sources. Until now the pair drains went to the fold nodes through 136-fin slvt quads
with their gates at VDD, copied from the tap slices.

The fold nodes sit at the booster's Vgs in sum_fold (0.415 V at ss_hot, 0.439 V at ss_cold). Below them there
were four drops: the tail resistor, the tail, the pair and the quad. At ss_hot the pair had 0.168 V of Vds
against 0.132 V of Vdsat, and the quad had 0.066 V against 0.152 V, so it ran in triode (gds 5.6 mS against a gm
of 3.5 mS). On main the victim's pulse peak at the summing node at ss_hot was 165.7 mV against 231.9 mV at
ss_cold (0.715), and it must reach 0.8.

## Design

The through path never changes sign, so its quads only copied the tap slices. We removed them, and the pair
drains now go straight to the fold nodes. The pair gets the quad's old share of the headroom, which gives it
0.230 V of Vds at ss_hot. The tail, degeneration, current and the taps are unchanged, and tap_cell keeps its
quads because they carry the sign.

The fold nodes now see the pair drains instead of the quad drains, which are of the same size. The node at the
pair drain is gone with the quads, so the through path's bandwidth rises slightly (14.7 to 15.0 GHz at ss_hot in
the hand deck below).

## Attempts

Hand deck on the schematic (ngspice, cells from commit 25bb773 with only through_gm changed): tap_bias,
six tap_cell at code 0 with sign high and inputs at VDD − 0.15 V, through_gm driven through 250 Ω × res_scale, and
sum_fold. Gain is the differential summing-node output over the input at 10 MHz. The pulse peak is for a
50 mV differential pulse of one UI (62.5 ps, 15 ps edges), divided by 50 mV. The quads below are the through_gm
quads.

| through_gm | corner | gain | −3 dB | pulse peak | pair Vds (Vdsat) | quad Vds (Vdsat) |
|---|---|---|---|---|---|---|
| main, quads 136 fins | ss_hot | 1.870 | 14.7 GHz | | 0.168 V (0.132 V) | 0.066 V (0.152 V) |
| main, quads 136 fins | ss_cold | 2.143 | 19.7 GHz | | 0.191 V (0.100 V) | 0.062 V (0.108 V) |
| quads 272 fins | ss_hot | 1.966 | 14.4 GHz | | 0.195 V (0.131 V) | 0.036 V (0.136 V) |
| quads 272 fins | ss_cold | 2.173 | 19.3 GHz | | 0.216 V (0.100 V) | 0.036 V (0.095 V) |
| no quads (kept) | ss_hot | 2.030 | 15.0 GHz | 2.147 | 0.230 V (0.131 V) | |
| no quads (kept) | ss_cold | 2.201 | 20.0 GHz | 2.460 | 0.251 V (0.099 V) | |
| no quads, 36 fF across the degeneration | ss_hot | 2.030 | 21.4 GHz | 2.450 | 0.230 V (0.131 V) | |
| no quads, 36 fF across the degeneration | ss_cold | 2.201 | 28.5 GHz | 3.046 | 0.251 V (0.099 V) | |

The gain ratio of ss_hot to ss_cold is 0.873 on main, 0.905 with wider quads and 0.922 without quads. Wider
quads lift the pair drain by 30 mV but push the quad deeper into triode, so removing them does better. A
capacitor across the degeneration was tried to lift the pulse peak at ss_hot, where the fold pole is lower. It
peaks the cold corner more (pulse peak ratio 0.804 against 0.873 without it), so it was not kept.

## Operating point

Same hand deck, no quads, per side.

| device | ss_hot current | ss_hot Vds (Vdsat) | ss_hot gm, gds | ss_cold current | ss_cold Vds (Vdsat) | ss_cold gm, gds |
|---|---|---|---|---|---|---|
| pair Npaira | 523 µA | 0.230 V (0.131 V) | 6.46 mS, 0.33 mS | 366 µA | 0.251 V (0.099 V) | 6.61 mS, 0.18 mS |
| tail Ntaila | 523 µA | 0.116 V (0.103 V) | 10.4 mS, 1.05 mS | 366 µA | 0.140 V (0.079 V) | 10.5 mS, 0.37 mS |

| node | ss_hot | ss_cold |
|---|---|---|
| pair sources | 0.186 V | 0.188 V |
| tail resistor drop | 69 mV | 48 mV |
| fold nodes | 0.415 V | 0.439 V |
| summing nodes (output CM) | 0.250 V | 0.258 V |

The current rises 1.43 times from ss_cold to ss_hot while the pair's gm stays within 2.5 %, as the constant-gm
reference intends. The tail at ss_hot is 13 mV above Vdsat. No bias was added, so tap_bias's start-up is as before.

## Tap weights

`signoff sim signoff/plux.toml tap_weight --corner C` on the schematic, commit 64f222f. Weights and
reach are relative to the through gain, so they fall as it rises while the taps' own gain is unchanged.

| corner | through gain, main | after | weight per code, after | spread | reach, after (nominal and seeds) | smallest step |
|---|---|---|---|---|---|---|
| ss_hot | 1.83 | 2.008 | 0.013431 to 0.013438 | 0.05 % | 0.4087 to 0.4216 | 0.749 LSB |
| ss_cold | | 2.195 | 0.014257 to 0.014265 | 0.06 % | 0.4375 to 0.4440 | 0.909 LSB |

Every step rises at both corners, nominal and on the ten seeds, and the output CM is 0.2501 to 0.2543 V at ss_hot
and 0.2578 to 0.2599 V at ss_cold.

## Victim pulse peak

`signoff sim signoff/plux.toml model --corner C` on the schematic, commit 64f222f.

| corner | victim_peak_mv, main | after | through_gain, main | after | vertical opening, after |
|---|---|---|---|---|---|
| ss_hot | 165.7 | 182.6 | 1.946 | 2.131 | 127.3 mV |
| ss_cold | 231.9 | 239.2 | 2.176 | 2.241 | 162.1 mV |

The ratio is 0.763 against 0.715 on main, short of 0.8 (191.4 mV at ss_hot would be needed). In the hand deck the
through path alone now gives a pulse peak ratio of 0.873. The rest of the loss is in sum_fold's fold pole
(14.3 GHz at ss_hot against 19.7 GHz at ss_cold) and in the stages ahead of through_gm, which this cell cannot
make up without peaking that favours the cold corner.
