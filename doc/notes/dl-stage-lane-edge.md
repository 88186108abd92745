# Delay stage on the lane's own edges

The delay_stage bench drove each first stage from an ideal 10 ps step through 1220 Ω × res_scale and 2 fF. The
stage's own input capacitance slowed that step to a 37 ps (10 to 90 %) edge at the stage input, about twice
rx_input's, and there every stage met 28 to 35 ps at tt (30.9 to 31.8 ps). Driven as in the lane, the stages at
tt were 24.5 to 27.9 ps, below the window.

## The drive the bench now uses

Each line in turn is driven at the transmitter end of the coupled package trace from a 50 Ω source with 11 ps
(10 to 90 %) edges and a `pad_esd` at the transmitter pad, through `rx_lane`'s pads, `rx_term`, `rx_vref` and
`rx_input` into the canceller on the codes that training reaches at tt (+8, −7, −1 on each line). Four
`slicer_sa` inputs and a `trim_dac` load the summing node. The pattern is eight ones and eight zeros, and the
two lines not under test lie low through 50 Ω. Every stage is timed from its own driver in the lane, from the
50 % crossing of the driver's differential signal to the stage's, with each level taken from the settled ends
of the pattern. The bench prints the delay on the line's rising and on its falling edge.

On the cells of commit fc771e6 this gives, at tt (`signoff sim signoff/plux.toml delay_stage --corner tt`,
schematic):

| stage | rising / falling edge |
|---|---|
| A1 and B1 | 24.52 / 25.89 ps |
| A2 and B2 | 27.02 / 27.88 ps |
| victim | 24.52 / 25.73 ps |

The same deck at ss_hot, run by hand (`PLUX_CORNER=ss_hot`, schematic), gives 30.59 to 36.93 ps, with A2 on the
falling edge the highest.

## Cause

The stage is a low-pass whose group delay falls with frequency. From an AC run of the same deck at tt, stage A1
delays by 32.6 ps at 0.5 GHz, 28.0 ps at 4 GHz and 21.6 ps at 8 GHz, and A2 by 29.9, 27.5 and 22.3 ps. Of A2's
delay at 0.5 GHz the input RC gives 14.1 ps, the gm stage's node 5.3 ps and the TIA's output 10.4 ps, all real
poles, and the input RC alone falls to 9.1 ps at 8 GHz. rx_input's edge at a first stage's input takes 17.5 ps
(rising) and 19.5 ps (falling) from 10 to 90 %, so a first stage sees its fast delay. A first stage's output
edge takes 31.5 and 36.0 ps, so a second stage sees a slower edge and a longer delay.

## Attempts

The first three were judged with an estimate: the stage's transfer from an AC run of the bench deck, applied to
rx_input's own AC response to the 11 ps source edge. On the cells above it gives 25.71 ps for A1 and 27.86 ps for
A2, against 25.2 and 27.45 ps as the mean of both edges in the transient, so it ranks shapes within 0.5 ps. The
figure of merit is the gap between a first and a second stage with both near 30 ps.

1. Stronger TIA feedback, for complex poles in place of real ones: RF from 16 kΩ down to 2.5 kΩ, C1 from 2 to
   24 fF to even the gm-stage and output poles, and Rs from 1500 down to 400 Ω to win back the gain (400 shapes,
   tt). Near 29 to 31 ps the smallest gap was 2.37 ps, against 2.55 ps for the present shape scaled to the same
   delay. R1 (860 Ω) loads the TIA's input, so by hand the loop gain stays near 0.3 and the poles stay nearly
   real. Not taken.
2. A classic Cherry-Hooper, with R1 replaced by an ideal current source in a study copy so that RF alone loads
   the gm stage (756 shapes in four grids, tt). Near 15 ps the stage is flat (a gap of 0.17 ps), but scaled to 29 to 31 ps the
   gap was 2.2 ps at best (RF 1.2 kΩ, Rs 400 Ω, C1 18 fF, C2 85 fF). It would also need PMOS loads matched to
   the gm stage's tails within a few per cent. Not built.
3. The floor, from ideal transfers in the same estimate: a third-order Bessel of 30 ps delays rx_input's edge by
   27.49 ps and a stage's output by 28.98 ps, a second-order Bessel by 25.39 and 28.51 ps, and three equal poles
   by 25.70 and 27.97 ps. So no stage of two or three poles near 30 ps treats rx_input's edge and a stage's
   edge alike within 1.5 ps.
4. A wider input pole on the first stages alone, which rx_input drives: `cin` of 6.9 fF on A1, B1 and the
   victim's stage against 4.6 fF on A2 and B2, and C2 from 30 to 35 fF to centre the stages. The pole slows
   rx_input's edge about as a stage's output is slowed, so the first and second stages delayed the lane's edges
   alike: 29.68 to 31.75 ps at tt and 37.33 to 41.15 ps at ss_hot (hand runs of the bench deck). The lane at tt
   kept its eye (185.53 mV against 187.4 mV, `signoff sim ... lane --corner tt`), and the canceller at ss_cold
   gave 8.997 dB against 8.968 dB. But the first stages now had one dominant pole of about 20 ps: the victim's
   stage passed 0.573 at 8 GHz against 0.692 before, the victim's pulse peak at ss_cold fell from 221.7 to
   190 mV and the model's vertical opening there from 150.7 to 122.7 mV (canceller bench). Replaced by 5.
5. Taken: near-equal poles, with the first stages' wider input pole kept. With one dominant pole a stage loses
   more at 8 GHz for the delay it gives a fast edge than with three equal ones. C1 goes from 2 to 12 fF, so the
   gm-stage pole rises from 5 to 13 ps, and the input pole falls: `cin` is 2.5 fF behind a stage and 4 fF on
   the first stages (against 4.3 fF on every stage before). C2 stays 30 fF. In the estimate this gives 31.10,
   30.96 and 31.15 ps for A1, A2 and the victim's stage with 0.618 at 8 GHz on the victim's stage (288 shapes
   of C1, C2 and both `cin`, tt; 4 gave 0.569 at the same delay). Nothing else changes: no current, device or
   common-mode loop.

Neither pole flattens the stage's delay. At tt the victim's stage delays by 38.6 ps at 0.5 GHz, 33.9 ps at 4 GHz
and 26.7 ps at 8 GHz (31.9, 28.3 and 22.8 ps before). The first stages' rising and falling edges still differ by
up to 1.6 ps at tt and 2.9 ps at ss_cold, because rx_input's rising edge is the faster one.

## Figures

Schematic. Hand runs of the bench's own deck (`PLUX_CORNER=C`, build outside the repository) on the final cells;
the tt row is also `signoff sim signoff/plux.toml delay_stage --corner tt`, with the same figures.

| corner | A1, B1 rising / falling | A2, B2 rising / falling | victim rising / falling |
|---|---|---|---|
| tt | 29.70 / 31.32 ps | 30.11 / 30.93 ps | 29.72 / 31.19 ps |
| ss_hot | 37.72 / 40.56 ps | 39.51 / 41.35 ps | 37.80 / 40.42 ps |
| ss_cold | 38.12 / 40.96 ps | 39.95 / 40.90 ps | 38.04 / 40.68 ps |
| ff_cold | 22.41 / 23.35 ps | 21.82 / 22.51 ps | 22.30 / 23.17 ps |

At tt every stage lies 1.70 ps or more inside 28 to 35 ps, and the highest stage at any corner is 3.65 ps under
45 ps. At tt a first stage's output edge now takes 35.0 ps (rising) and 39.5 ps (falling) from 10 to 90 %.

The small-signal gain of each stage is unchanged (1.009 at tt, 0.910 to 0.924 at ss_hot), and so are the
common modes. A hand deck of two stages, the first with `cin` of 4 fF behind 1220 Ω × res_scale at VDD less
0.15 V, with the supply stepped by 20 mV in 10 ps, moves the output common mode by 15.6 to 15.7 mV with no
overshoot at any of the four corners, within 2.2 mV of its end value 2 ns after the step.

On these cells the lane at tt gives an eye of 180.83 mV (187.4 mV before), a smallest decision margin of
89.77 mV, 7.89 % between model and lane and 1.190 pJ/bit (`signoff sim signoff/plux.toml lane --corner tt`). The
canceller at ss_cold gives 8.999 dB (8.968 dB before), still under 10 dB, with a victim pulse peak of 207.6 mV
and a model vertical opening of 131.76 mV, against 221.7 and 150.7 mV before (`signoff sim ... canceller
--corner ss_cold`). The other corners are in the whole run (datasheet).
