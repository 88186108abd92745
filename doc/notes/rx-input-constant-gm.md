# rx_input on a constant-gm bias

rx_input used to take its tail current from Vgs(Nref)/Rbias. That holds current, so the pair's gm fell as 1/T
(2.65 mS at ss_hot against 3.50 mS at ss_cold, design review finding 18), and the equaliser under-peaked hot.
The cell now takes its tails from a constant-gm core at the pair's own inversion level, and holds its output
common mode at VDD - 0.15 V with replica-set bleeds, apart from the tail current (finding 30).

## Circuit

- The core is a beta multiplier of rvt devices: Ncore (12 fins) and Nwide (48 fins, ratio 4) with Rcore
  (5.2 kohm) under Nwide and a 1:1 pmos_lvt mirror. Ncore runs at the pair's current per fin, because the
  tails carry 16 times the core current through a 16-fin diode into 256-fin tails and the pair has 192 fins.
  gm then follows 1/Rcore, so its products with the load and with Rdegen do not move with temperature or with
  the passives' spread.
- Start-up is a 200 kohm leak into node kick, held low by Nhold once ngate rises. Nkick pulls pgate down
  while the core sits in its zero-current state.
- The pair, Rdegen (3.4 kohm) and Cpeak (22 fF) are as before, apart from the pair's width (192 fins instead of
  128). The wider pair runs closer to weak inversion, so the tail current swings less with temperature.
- Each 1220 ohm load carries a fixed 0.15 V drop. A 96-fin pmos_lvt bleed beside it supplies the rest of the
  tail current. The bleeds share one gate, so they carry common mode only.
- A replica of one sixteenth of a half circuit (tail, pair device on vref, 19.52 kohm load, 6-fin bleed) runs
  at the quiet level. A five-transistor amplifier compares the replica output with cmref and drives the
  bleed gate, with 20 fF on that gate as the dominant pole.
- cmref is a 60 kohm over 217 kohm divider from VDD, 0.152 V below VDD at 0.70 V.

The divider makes the reference a fixed fraction of VDD. Alone it would put the outputs 6.0 mV above
VDD - 0.15 V at 0.665 V, 1.6 mV below at 0.70 V and 9.2 mV below at 0.735 V. The amplifier's offset raises
them by 0.4 to 2.1 mV (most at ss_cold, where the bleeds carry least), and the ratio is set a little above
0.15/0.70 so that the two together stay inside 10 mV at every corner.

## Operating point

Hand operating point of rx_input with rx_vref, the tap at 0.875 VDD and a dl_stage load, schematic, commit
2b521cc. Vds and Vdsat are magnitudes.

| device | ss_hot current | ss_hot gm | ss_hot Vds / Vdsat (V) | ss_cold current | ss_cold gm | ss_cold Vds / Vdsat (V) |
|---|---|---|---|---|---|---|
| Ncore | 10.2 µA | 0.221 mS | 0.308 / 0.099 | 6.9 µA | 0.210 mS | 0.330 / 0.076 |
| Nwide | 9.6 µA | 0.260 mS | 0.357 / 0.088 | 6.7 µA | 0.250 mS | 0.342 / 0.067 |
| Ntailn, Ntailp | 162.6 µA | | 0.273 / 0.096 | 106.7 µA | | 0.252 / 0.073 |
| Nline, Nvref | 162.6 µA | 3.51 mS | 0.248 / 0.100 | 106.7 µA | 3.26 mS | 0.271 / 0.076 |
| Nbleedp, Nbleedn | 64.5 µA | | 0.144 / 0.129 | 9.7 µA | | 0.142 / 0.073 |
| Nreptail | 10.2 µA | | 0.273 / 0.096 | 6.7 µA | | 0.252 / 0.073 |
| Namptail | 5.0 µA | | 0.226 / 0.096 | 3.2 µA | | 0.201 / 0.073 |

| figure | ss_hot | ss_cold |
|---|---|---|
| output CM (V) | 0.5214 (VDD - 0.1436) | 0.5231 (VDD - 0.1419) |
| replica output, cmref (V) | 0.5214, 0.5210 | 0.5231, 0.5210 |
| pair source (V) | 0.273 | 0.252 |
| supply current (mA) | 0.375 | 0.248 |
| bleed output conductance (mS) | 0.096 | 0.011 |

The pair's gm now rises 8 % from ss_cold to ss_hot, against a fall of 24 % before. The tail current rises
1.52 times, and the bleeds take all of that rise, so the load resistors keep their drop. At the crossing (ss_hot,
passives at 0.8) the tails carry 242 µA and the bleeds 95 µA at 0.144 V against a Vdsat of 0.142 V.

## Bench figures

`signoff sim signoff/plux.toml rx_input --corner C`, schematic. Before is commit 9e1f07b, after is commit
2b521cc. The 4 GHz gain is read from the bench's mid-level AC table (ac1.txt, line source to outputs), and the
crossing is the run's own row at res_scale=0.8 and cap_scale=0.8.

| figure | tt | ss_hot | ss_hot, passives 0.8 | ss_cold | ff_cold |
|---|---|---|---|---|---|
| rx_gain_mismatch_pct before / after | 3.86 / 3.59 | 6.78 / 6.41 | 8.91 / 7.69 | 4.89 / 3.29 | 3.09 / 2.91 |
| rx_compression_low_db | 0.08 / 0.05 | 0.13 / 0.08 | 0.25 / 0.19 | 0.18 / 0.09 | 0.04 / 0.02 |
| rx_compression_high_db | 0.20 / 0.23 | 0.34 / 0.38 | 0.37 / 0.35 | 0.16 / 0.14 | 0.20 / 0.22 |
| rx_gain_mid | 0.601 / 0.659 | 0.570 / 0.611 | 0.565 / 0.593 | 0.609 / 0.663 | 0.615 / 0.671 |
| rx_peaking_db | 8.98 / 8.50 | 8.58 / 9.15 | 7.19 / 7.43 | 9.75 / 9.05 | 8.46 / 7.60 |
| gain at 4 GHz, mid level | 0.261 / 0.277 | 0.322 / 0.340 | 0.173 / 0.178 | 0.353 / 0.372 | 0.190 / 0.202 |
| rx_bandwidth_ghz | 86.8 / 77.8 | 62.9 / 65.6 | 99.4 / 100.9 | 70.6 / 59.3 | 116.8 / 101.5 |
| rx_current_ma | 0.314 / 0.365 | 0.249 / 0.375 | 0.392 / 0.561 | 0.258 / 0.248 | 0.410 / 0.458 |
| rx_output_cm (V) | 0.545 / 0.550 | 0.518 / 0.521 | 0.510 / 0.521 | 0.513 / 0.523 | 0.573 / 0.577 |
| rx_output_swing_mv | 78.5 / 85.7 | 71.1 / 75.8 | 71.4 / 74.5 | 76.4 / 82.3 | 83.9 / 91.4 |

Every rx_input row is met at every corner and at the crossing. The output CM lies within 0.3 mV of
VDD - 0.15 V at tt, 6.4 mV above it at ss_hot, 8.1 mV above at ss_cold and 7.6 mV below at ff_cold.

The other crossings of crossed-corners.md, in hand runs of `python3 bench/rx_input.py` with PLUX_CORNER set
(schematic, commit 317263d), give a mismatch of 2.88, 6.69, 4.50 and 2.74 % at X1, X2, X3c and X4, against
3.59, 6.92, 7.44 and 2.44 % before, with compression at most 0.47 dB (X2, high side) and the output CM at
0.578, 0.521, 0.523 and 0.577 V.

Hot against cold, after (before):

| figure | ss_hot / ss_cold |
|---|---|
| rx_gain_mid | 0.922 (0.935) |
| rx_peaking_db | 1.011 (0.879) |
| gain at 4 GHz, low level | 0.900 (0.910) |
| gain at 4 GHz, mid level | 0.913 (0.911) |
| gain at 4 GHz, high level | 0.872 (0.877) |

The peaking now holds. The gain at 4 GHz does not improve, because the degenerated stage's gain follows the load
more than gm, and the load falls hot. The bleeds' output conductance rises with their current, from 0.011 mS
at ss_cold to 0.096 mS at ss_hot, against 0.68 mS of the load resistor at ss, which takes back what the held gm
gives. The high level loses about 4 % more hot, where the line device sits nearest triode.

The supply current at tt is 0.365 mA, up from 0.314 mA and below the 0.5 mA of the plan. A larger core
current gave a higher gain than the plan's 0.5 to 0.7, a tighter crossing and a larger bleed, whose
conductance lowers the gain hot (see the trials below).

## Power-up

A hand deck ramps the supply from 0 to VDD in 1 ns with every node at zero (rx_vref, tap source at 0.875 VDD
behind 25 ohm, rx_input, dl_stage load, schematic, commit 2b521cc).

| corner | Ncore current at 5 ns | tail at 5 ns | output CM at 5 ns | output CM at 10 ns |
|---|---|---|---|---|
| tt | 9.89 µA | 157.9 µA | 0.5497 V | 0.5498 V |
| ss_hot | 10.21 µA | 162.6 µA | 0.5214 V | 0.5214 V |
| ss_cold | 6.89 µA | 106.7 µA | 0.5102 V | 0.5223 V |
| ff_cold | 12.22 µA | 198.0 µA | 0.5774 V | 0.5774 V |

The core reaches its operating current by 5 ns at every corner. The common-mode loop is slowest at ss_cold,
where its amplifier runs on 3.2 µA, and comes within 1 mV of its final value 9.8 ns after the ramp starts.
With Nkick removed, the core still started at tt and ss_cold, from the ramp and also from a steady supply with
pgate held at VDD and ngate at zero at the start. At currents far below the bias Rcore drops almost nothing,
so Nwide carries four times the current of Ncore and leakage grows into the operating point. The start-up
stays as a guard, because that depends on the models' leakage.

## Forwarded clock

The same cell receives the forwarded clock. A hand deck drives an 8 GHz sine of 0.28 VDD peak in line level
(the VDD/2 to VDD levels after 5 dB of loss) behind 50 ohm into pad_esd, rx_term and rx_input, with cml2cmos
and clk_delay behind it (schematic, 8 ns, the last 4 ns measured).

| corner | rx_input clock amplitude, before / after | cml2cmos ck high time (ps of 125), before / after |
|---|---|---|
| tt | 78.2 / 83.4 mV | 60.94 / 60.98 |
| ss_hot | 86.8 / 96.7 mV | 61.29 / 61.04 |
| ss_cold | 100.4 / 104.5 mV | 60.92 / 60.89 |

`python3 bench/rx_clock.py clock` with PLUX_CORNER set gives the same figures before and after, because its
deck stands a Thevenin source in for the receiver and does not read rx_input: ck_duty_error_ps -0.515, -0.405
and -0.535, clock_path_uw 266.1, 223.8 and 203.9 at tt, ss_hot and ss_cold.

## Trials

Each row is from `signoff sim signoff/plux.toml rx_input` at ss_hot and ss_cold on the schematic, in this order.

| trial | mismatch at the crossing | gain mid, hot / cold | 4 GHz gain, hot over cold | output CM at ss_cold |
|---|---|---|---|---|
| A: 128-fin pair, 8/32-fin core, 5.8 kohm core, 1350 ohm loads, 1-fin amplifier loads, divider 60k / 220k | 6.89 % | 0.636 / 0.707 | 0.895 | 0.5261 V |
| B: A with 3-fin amplifier loads and a 217k divider bottom | 8.58 % | 0.651 / 0.710 | 0.910 | 0.5227 V |
| B with Rdegen 3.8 kohm and Cpeak 20 fF | 9.61 % | 0.602 / 0.654 | 0.909 | 0.5227 V |
| B with Rcore 6.4 kohm | 7.91 % | 0.659 / 0.706 | 0.928 | 0.5240 V |
| C: B with a 192-fin pair and a 12/48-fin core | 6.67 % | 0.662 / 0.717 | 0.920 | 0.5231 V |
| C with 1100 ohm loads and Rcore 4.6 kohm | 9.28 % | 0.561 / 0.612 | 0.903 | 0.5230 V |
| C with 1220 ohm loads and Rcore 5.2 kohm (kept) | 7.69 % | 0.611 / 0.663 | 0.913 | 0.5231 V |

- A first operating point had 48-fin bleeds, which sat below Vdsat hot (0.140 V against 0.156 V), so every bench
  run used 96 fins. Trial A then put the output CM 11 to 13 mV above VDD - 0.15 V at ss. The 1-fin amplifier
  loads ran at several times the bleeds' current per fin, so the amplifier's output sat away from its balance
  point and added 5 mV of offset. 3-fin loads and a divider ratio centred on the remaining offset fixed it.
- More degeneration brought the gain down but took the crossing to 9.61 %, as with the old bias.
- The 128-fin pair left gain at 0.66 to 0.72, above the plan's window. Lower loads with a larger core current
  brought it back but tightened the crossing to 9.28 %. The kept values lie between the two.

## Not done

- The lane, the canceller and the delay_stage and tap_weight benches were not rerun with this cell. The tap
  cells on the neighbours' rx_input outputs now see VDD - 0.15 V, and the first dl_stage sees the larger
  swing (up to 91 mV at ff_cold).
- rx-input-linearity.md and rx-input-bandwidth.md still describe the Vgs/R bias.
- Mismatch and doubled wire loads were not run.
- bench/rx_clock.py was run with its clock part only after the change. Before it, the runs at tt and ss_hot
  were stopped in the word part, and ss_cold ran the clock part alone. Its word, margin and delay parts do not
  read rx_input either.
