# Boosted common gate in sum_fold

At ss_hot the common gate of the first sum_fold (128 fins, gm 2.53 mS in weak inversion) sat beside fold sources of
3.26 mS output conductance at Vsd 0.190 V against Vdsat 0.215 V, and its own Vsd was 0.148 V against 0.156 V, so
its gds cut its input conductance further through the 1.22 kΩ load. Only 42 % of a signal current put into the
fold nodes reached the load at ss_hot, and 57 % at ss_cold.

## Design

- The fold sources have 896 fins (twice the fins at the same current) with the 22 Ω source resistors kept. The
  mirror diode has 12 fins and 1643 Ω, so the 1:75 ratio and the tracking are unchanged.
- Each common gate (320 fins, about 1 µA/fin) has its gate driven from its own fold node by a booster, an
  nmos_rvt of 48 fins with a 1600 Ω load to VDD. This multiplies the common gate's input conductance by 1 + A,
  where A is about 3.6 at ss_hot and 4.3 at ss_cold. A is gm/I times the 0.43 V drop on the load, so it needs no
  reference current. The booster's Vgs sets the fold node (0.42 V hot, 0.44 V cold), which leaves both the source
  and the common gate above Vdsat at ss_hot.
- The load is 725 Ω, so the common gate carries about 0.3 mA and the through gain stays near 2 at ss_cold with
  the larger fraction. vref is 0.38 VDD, which keeps the output CM inside 0.25 to 0.32 V at both ss corners.
- The divider tap and decoupling capacitor that set the old common-gate gate are removed. The CM loop, the mirror
  and the start-up bleeds are as before.

The booster carries about 0.3 mA a side at tt, so with the larger common-gate current the deck below draws
5.45 mA at tt against 4.56 mA before (0.6 mW more, about 0.04 pJ/bit).

## Signal-current fraction and fold-node pole

Hand deck on the schematic (ngspice, sum_fold at commit 3633c77, the other cells from commit 9e1f07b): tap_bias,
six tap_cell at code 0 with sign high, through_gm, sum_fold and four slicer input pairs (12 fins each, tails off)
on the summing nodes. Every tap and through_gm input sits at VDD − 0.15 V behind 250 Ω × res_scale. An AC current
of +0.5 into foldp and −0.5 into foldn is applied, and the common-gate drain currents are read through 0 V
sources placed in a copy of the cell. The fraction is the differential drain current over the injected current
at 10 MHz, and the pole is where that fraction falls by 3 dB.

| corner | fraction, before | fraction, after | pole, before | pole, after | fraction at 8 GHz, after | output CM, after |
|---|---|---|---|---|---|---|
| ss_hot | 0.424 | 0.898 | 9.0 GHz | 14.3 GHz | 0.912 | 0.274 V |
| ss_cold | 0.569 | 0.960 | 12.4 GHz | 19.7 GHz | 1.042 | 0.256 V |
| tt | 0.560 | 0.948 | 11.3 GHz | 19.6 GHz | 1.034 | 0.275 V |
| ff_cold | 0.596 | 0.948 | 12.9 GHz | 23.1 GHz | 1.022 | 0.286 V |

The fraction at ss_hot is 0.935 of ss_cold's. The taps and through_gm put about 77 fF and 0.36 mS on each fold node
(the same deck with each fold node held by a voltage source), so the pole is set mainly by the common gate's
input conductance. The booster's own pole on the common gate's gate gives a few percent of peaking near 8 GHz at
the cold corners.

At the crossing (ss_hot with res_scale and cap_scale at 0.8) the taps draw more current and the fold sources fall
into triode (Vsd 0.164 V against 0.197 V), and the fraction there is 0.826 against 0.322 before.

## Operating point

Same deck, per side, schematic.

| device | ss_hot current | ss_hot Vds (Vdsat) | ss_hot gm, gds | ss_cold current | ss_cold Vds (Vdsat) | ss_cold gm, gds |
|---|---|---|---|---|---|---|
| fold source Nsrcp | 1.90 mA | 0.198 V (0.171 V) | 22.7 mS, 2.26 mS | 1.75 mA | 0.180 V (0.128 V) | 28.2 mS, 1.87 mS |
| common gate Ncgp | 315 µA | 0.143 V (0.139 V) | 4.95 mS, 0.53 mS | 295 µA | 0.183 V (0.103 V) | 6.47 mS, 0.26 mS |
| booster Nboostp | 223 µA | 0.237 V (0.146 V) | 2.43 mS, 0.15 mS | 236 µA | 0.212 V (0.128 V) | 2.93 mS, 0.16 mS |
| CM control Nctl | 26 µA | 0.384 V (0.102 V) | 0.48 mS | 24 µA | 0.352 V (0.083 V) | 0.57 mS |

| node | ss_hot | ss_cold |
|---|---|---|
| fold nodes | 0.417 V | 0.439 V |
| source resistor drop | 50 mV | 46 mV |
| common-gate gates | 0.237 V | 0.212 V |
| summing nodes (output CM) | 0.274 V | 0.256 V |
| vref | 0.253 V | 0.253 V |

The common gate at ss_hot is only 4 mV above Vdsat. Its gds then costs part of its input conductance, but the
booster's gain covers it, which is why its gm falls hot (4.95 against 6.47 mS) while the fraction holds.

## Compression

Same deck with DC currents of ±I into the fold nodes in 10 µA steps. The figure is the ratio of the output at
±150 mV to the small-signal transresistance times I (secant), and the slope there against the slope at zero.

| corner | secant at ±150 mV, before | after | slope at ±150 mV, before | after |
|---|---|---|---|---|
| ss_hot | 0.943 | 0.978 | 0.842 | 0.925 |
| ss_cold | 0.978 | 0.997 | 0.929 | 0.991 |

## Through gain and tap weights

`signoff sim signoff/plux.toml tap_weight --corner C` on the schematic, with the taps and through_gm of commit 9e1f07b
(commits 9e1f07b before and 3633c77 after).

| corner | through gain, before | after | reach (nominal and seeds) | code 1 to 5 weights, after | smallest step, after | output CM, after |
|---|---|---|---|---|---|---|
| ss_hot | 1.585 | 1.971 | 0.454 to 0.4564 | 0.01511 to 0.07395 | 0.879 LSB | 0.2745 to 0.2799 V |
| ss_cold | 2.222 | 2.251 | 0.4537 to 0.4559 | 0.01472 to 0.07355 | 0.871 LSB | 0.2569 to 0.2609 V |

At tt and ff_cold (after only) the through gain is 2.205 and 2.243, every step rises, the smallest reach is 0.4544
and 0.4547, and the output CM is 0.2753 to 0.2784 V and 0.2867 to 0.2890 V.

The through gain at ss_hot is 0.876 of ss_cold's against 0.713 before. The rest of the difference is through_gm's
own gm. Every step rises at both corners, nominal and on the ten seeds.

## Summing-node offset

`signoff sim signoff/plux.toml sum_offset --corner C` on the schematic, ten seeds, same commits.

| corner | sigma, before | sigma, after | largest, before | largest, after | trim range, after | CAL inside the range, after | codes over 40 slicers, after |
|---|---|---|---|---|---|---|---|
| ss_hot | 11.43 mV | 13.71 mV | 22.0 mV | 27.0 mV | 67.9 mV | 10 of 10 | -23 to +23 |
| ss_cold | 16.89 mV | 16.37 mV | 34.0 mV | 33.0 mV | 57.1 mV | 10 of 10 | -28 to +24 |
| tt | 17.93 mV | 17.30 mV | 35.4 mV | 34.2 mV | 63.2 mV | 10 of 10 | -26 to +25 |

At ss_hot the sigma rises with the through gain (1.24 times), since the delay stage and through_gm offsets pass
through it. At ss_cold and tt it falls a little. The codes before were -17 to +10, -25 to +13 and -24 to +13.
The booster adds two devices to the cell, so every device drawn after them (the rest of sum_fold and the four
slicers) takes a different draw for the same seed. The codes therefore move by more than the summing node does
(seed 97 needs +24 on one error slicer at ss_cold against +9 before, at the same +23.4 mV).

## Canceller at ss_hot

`signoff sim signoff/plux.toml canceller --corner ss_hot` on the schematic at commit 7938023 (the same circuit as
3633c77) trained the codes +5, -4, -1 on each line, as before, and gave a crosstalk reduction of 8.88 dB against
the 8.71 dB recorded on the old cell (11.58 dB on the low edge and 8.88 dB on the high edge). The characterisation
there printed a through gain of 2.129. The row still misses its 10 dB, and the other corners were not run.

## Power-up

Same deck with the supply ramped from 0 to VDD in 1 ns (transient with uic, 2 ps step). The common-gate current at
5 ns and 20 ns:

| corner | at 5 ns | at 20 ns | output CM at 20 ns |
|---|---|---|---|
| tt | 378 µA | 379 µA | 0.275 V |
| ss_hot | 310 µA | 314 µA | 0.274 V |
| ss_cold | 302 µA | 295 µA | 0.256 V |
| ff_cold | 494 µA | 494 µA | 0.286 V |

While every device is off the booster is off and its load holds the common gate off. The CM sense pair then
pulls pgate down through Nctl, the sources lift the fold nodes, and the booster turns the common gate on once the
fold node passes its threshold. The supply current at 5 ns is still below its final value, because tap_bias's
own 200 fF decoupling is still charging.

## Sizing alone (failed)

We first tried to reach the fraction by sizing alone, with no booster. The figures are from the same hand deck at
ss_hot and ss_cold.

| trial | fraction ss_hot | fraction ss_cold | pole ss_hot | cause of the loss at ss_hot |
|---|---|---|---|---|
| 896-fin sources | 0.511 | 0.682 | 7.0 GHz | common gate unchanged (2.54 mS), and the lower total conductance lowers the pole |
| and a 256-fin common gate | 0.531 | 0.774 | 6.1 GHz | fold node falls to 0.391 V, common gate at Vsd 0.100 V with 0.67 mS of gds |
| and an 820 Ω load | 0.622 | 0.789 | 8.0 GHz | more current, but common-gate Vsd 0.127 V against 0.146 V |
| 1344-fin sources, 384-fin common gate, 820 Ω, vref 0.375 VDD | 0.698 | 0.836 | 7.7 GHz | source gds floor, common gate at Vdsat |
| 896-fin sources, 384-fin common gate, 680 Ω | 0.695 | 0.813 | 9.5 GHz | still short of 0.75, and the load costs 19 % of the through gain at ss_cold |

A 20 nm PMOS keeps a gds of about 0.6 times its current per volt however deep it sits in saturation (1.11 mS at
1.85 mA and Vsd 0.305 V for 1344 fins at ss_hot, one-device deck), so the fold sources and taps keep about 1.6 mS
on each fold node. At ss_hot the supply leaves about 0.33 V for the source and the common gate together, which is
not enough for both to sit deep in saturation, and the common gate's gm in weak inversion is capped near
24 /V at 105 °C. The fraction stopped near 0.70 at ss_hot, and in four of the five trials the pole fell below
the 9.0 GHz it had before. The booster raises the input conductance without more current in the common gate.

## Open

- The slicer offset bench drives the slicers from 1220 Ω × res_scale as the old summing-node impedance. The
  summing node is now 725 Ω × res_scale beside the 30 kΩ sense resistors.
- The booster's threshold mismatch (1.4 mV sigma at 48 fins) moves its fold node, and the 1.7 mS that the source
  and taps put there turns it into about 2.4 µA sigma a side, against 4.7 µA from the fold source's own mismatch.
