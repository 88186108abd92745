# Delay stage on the lane's own edges

The delay_stage bench drove each first stage from an ideal 10 ps step through 1220 Ω × res_scale and 2 fF, which
the stage's own input slows to an edge far slower than rx_input's, and there every stage met 28 to 35 ps at tt
(30.9 to 31.8 ps in the whole run of commit b463907). Driven as in the lane, the stages at tt were 24.5 to
27.9 ps, below the window.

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
   the gm stage (756 shapes in four grids, tt). Near 15 ps the stage is flat (a gap of 0.17 ps), but scaled to
   29 to 31 ps the gap was 2.2 ps at best (RF 1.2 kΩ, Rs 400 Ω, C1 18 fF, C2 85 fF). It would also need PMOS
   loads matched to the gm stage's tails within a few per cent. Not built.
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
5. Near-equal poles, with the first stages' wider input pole kept, on plain capacitors. With one dominant pole
   a stage loses more at 8 GHz for the delay it gives a fast edge than with three equal ones. C1 went from 2 to
   12 fF, so the gm-stage pole rose from 5 to 13 ps, and the input capacitor fell to 2.5 fF behind a stage and
   4 fF on the first stages (4.3 fF on every stage before), with C2 at 30 fF. In the estimate this gave 31.10,
   30.96 and 31.15 ps for A1, A2 and the victim's stage with 0.618 at 8 GHz on the victim's stage (288 shapes of
   C1, C2 and both input capacitors, tt; 4 gave 0.569 at the same delay). The whole run of commit c02aa9a met
   both delay rows: 29.70 to 31.32 ps at tt, 37.72 to 41.35 ps at ss_hot, 38.04 to 40.96 ps at ss_cold and
   21.82 to 23.35 ps at ff_cold. But plain capacitors move with the resistors, so at ss_hot the taps sat
   about 0.64 UI apart, and the canceller there fell from 14.97 to 9.54 dB, a miss, with the eye from 126.6 to
   104.84 mV. The canceller at tt gave 11.08 dB (11.97 before). Two lower-delay copies at ss_hot (canceller bench
   by `signoff sim`): 28.89 to 30.45 ps at tt gave 9.10 dB, and 28.29 to 29.80 ps gave 10.44 dB. The window at
   tt leaves no room for the 1.3 times that the stage grows to ss_hot. Replaced by 6.
6. The same three poles on slvt gate capacitors in inversion. Their capacitance per fin falls at ss and rises
   at ff against the resistors (0.065 fF at tt, 0.054 fF at ss_hot, 0.056 fF at ss_cold, 0.080 fF at ff_cold,
   gate at 0.55 V, hand deck), so each RC held within 3 % over the corners: the gm-stage pole on 185 fins
   (12 fF at tt), the output pole on 462 (30 fF) and the input pole on 38 behind a stage and 62 on the first
   stages (2.5 and 4 fF), set by an instance parameter `cfin` of dl_stage. Every stage then lay between 29.22
   and 32.25 ps at every corner. By `signoff sim` the canceller gave 14.12 dB at ss_hot (14.97 dB on the cells
   of commit fc771e6 in the same bench, 9.54 dB with plain capacitors), 11.06 dB at tt and 9.73 dB at ss_cold,
   but 9.90 dB at ff_cold, a miss where it held before (11.81 dB on the cells of commit b463907). Replaced by 7.
7. Taken: the input and output poles on gate capacitors as in 6, and the gm-stage pole on its plain 12 fF
   capacitor as in 5, so the delay grows about 1.1 times at ss and shrinks about 0.9 times at ff. A copy with
   the gm-stage pole alone on a gate capacitor gave 10.42 dB at ss_hot and 11.28 dB at ff_cold; this one gave
   12.99 dB at ss_hot and 11.27 dB at ff_cold (`signoff sim ... canceller`). The gate capacitors carry no current,
   so the DC search at ff_cold found no solution and fell back to the supply ramp (437 s against 5 s for the
   operating point alone). A shunt of 1e12 ohm on every node (`rshunt`, as the lane and canceller decks
   already carry at 1e10 ohm) keeps the matrix regular, so the delay_stage, rx_input, front_cm, characterisation
   pulse and sum_offset decks now carry one. Nothing else changes: no current, signal device or common-mode
   loop.

Neither the poles nor the capacitors flatten the stage's delay. At tt the victim's stage delays by 38.6 ps at
0.5 GHz, 33.9 ps at 4 GHz and 26.7 ps at 8 GHz (31.9, 28.3 and 22.8 ps before). The first stages' rising and
falling edges still differ by up to 2.4 ps, because rx_input's rising edge is the faster one.

## Figures

Schematic, delay_stage bench in the whole run of commit 756c7da (`signoff run`, `.ci/run` on a clean clone);
`signoff sim signoff/plux.toml delay_stage --corner C` on the same cells gave the same figures.

| corner | A1, B1 rising / falling | A2, B2 rising / falling | victim rising / falling |
|---|---|---|---|
| tt | 29.75 / 31.42 ps | 30.05 / 30.91 ps | 29.77 / 31.30 ps |
| ss_hot | 31.79 / 34.09 ps | 32.88 / 34.55 ps | 32.07 / 34.18 ps |
| ss_cold | 32.50 / 34.85 ps | 33.66 / 34.67 ps | 32.62 / 34.79 ps |
| ff_cold | 28.07 / 29.30 ps | 27.25 / 28.10 ps | 27.65 / 28.79 ps |

At tt every stage lies 1.75 ps or more inside 28 to 35 ps, and at every corner 10.15 ps or more inside 14 to 45
ps. The small-signal gain of each stage is unchanged (1.009 at tt, 0.910 to 0.924 at ss_hot), and so are the
common modes. At tt a first stage's output edge takes 35.0 ps (rising) and 39.5 ps (falling) from 10 to 90 %
on the plain-capacitor cells of 5, whose tt delays match these within 0.1 ps.

A hand deck of two stages, the first with 62 fins of input capacitor behind 1220 Ω × res_scale at VDD less
0.15 V, with the supply stepped by 20 mV in 10 ps, moves the output common mode by 15.6 to 15.7 mV with no
overshoot at any of the four corners, within 2.2 mV of its end value 2 ns after the step.

In the same whole run every row holds where it held on the cells of commit b463907, and the canceller at ss_cold
stays a miss:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| canceller, worse level | 11.06 dB (11.97) | 12.99 dB (14.97) | 9.04 dB (8.97) | 11.27 dB (11.81) |
| lane eye | 180.83 mV (187.38) | 127.82 mV (126.59) | 172.94 mV (171.54) | 199.03 mV (196.94) |
| smallest decision margin | 87.73 mV (90.83) | 62.65 mV (60.94) | 80.19 mV (82.49) | 91.01 mV (91.97) |
| model against lane | 7.95 % (5.74) | 15.80 % (14.92) | 4.60 % (5.89) | 1.60 % (3.92) |
| victim pulse peak | 225.9 mV (235.9) | 176.1 mV (170.6) | 227.3 mV (221.7) | 218.7 mV (244.3) |

Figures of the run of commit b463907 in brackets. Energy at tt stays 1.190 pJ/bit, PRBS has no error at any
corner, and tap reach, slicer offset and rx_input's rows are unchanged.
