# Characterisation for the link model

`bench/link.py` serves the benches model, canceller and lane. Every run first characterises the slice's blocks at
the corner in force and writes the link model's parameter file (format in Link model parameter file, Records),
then trains the model on it with `build/model/plux_model train`. Nothing is cached between runs or benches. The
decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every corner parameter (res_scale, cap_scale, wire_scale,
supply, temperature, process) reaches them, and every block in them is the transistor cell that signoff hands
over.

## Decks

| deck | holds | gives |
|---|---|---|
| pad levels | three tx_sst, pads, trace, terminations, rx_input; DC sweep of the data input | settled low and high pad levels, whose midpoint times every edge |
| lone bits, four runs | three tx_sst driven from bench sources (100 Ω, 12 ps edges), pads, coupled trace, rx_input, canceller, four slicers held in reset | victim, FEXT, tap and victim-through-tap responses, zero level, tap DC |
| neighbour steps | the same deck, the victim low, neighbour A stepping high in slot 1 and B 14 UI later, taps at zero | FEXT responses |
| check | the same deck, PRBS-7, -9 and -11 on the lines, taps at +8, -6, -2, run to 8 bits past the 16 the gain is fitted on | prbs_through_gain, superposition_error_pct on the 8 held-out bits |
| tap weight | copies of tap_cell, through_gm, sum_fold and tap_bias, one code each, inputs at the pulse run's common modes | tap_weight for codes -31 to +31 |
| timing | the victim's tx_lane and tx_clkfwd on the bench's quadrature clocks, both traces, the clock receiver, cml2cmos, clk_delay at code 0, rx_clkbuf, rx_div and slicer clock loads | even decision time against the victim's pad, odd skew |
| clock delay | clk_delay at codes 0, 1, 2, 4, 8, 16, 32 and 63, each into rx_clkbuf and two slicers | delay of every code as the sum of its bits |
| slicers | four seeded slicers with their DACs and latches, and nominal copies at trim ±24 and error level 0 and ±24 | slicer_offset_mv, trim_step_mv, level_step_mv, level_step_negative_mv |

The lone-bit runs start with every line low at the operating point, so the summing node is flat until the first
bit. The victim, neighbour A and neighbour B each send a lone one 14 UI apart, from slot 1, and each response is
read from 50 ps before to 850 ps after its own pad crossing on a 1 ps grid. A run ends 900 ps after the slot of its
last bit, and a window that would overrun it raises. The first run has every tap at zero. The next
three set tap i of both lines to code 16. The deck is mirror-symmetric about the victim, so the victim bit's
change through that pair is split equally between `victim_tap_ai` and `victim_tap_bi`. A tap's response per unit
weight is its change divided by the weight of code 16 in the weight table.

The FEXT responses come from the neighbour-step run and not from the lone bits. Each neighbour's step s(t) is read
on the same window from its own pad crossing, less the level just before it, and the response to one bit is
s(t) - s(t - 1 UI). In the lone-bit run neighbour A's bit sits 14 UI after the victim's, on its slow tail, and a
lone bit counts the small rectification in dl_stage and through_gm once a bit, where PRBS gives it once an edge
pair. The step holds neither, and the area of its one-bit response is the path's true DC gain, which is close to
zero for far-end crosstalk.

The slicers in the pulse decks are held in reset, so their kickback never enters a response. The kickback is the
canceller bench's own figure.

The even decision time is the falling edge of ck_even at VDD/2, the instant at which the lane deck samples its
eye. The XOR of I and Q leaves consecutive 8 GHz periods about 1.2 ps apart at tt, so the phase is the mean over
the edges in the run.

The slicer offsets come from one fixed seed (7) with a delvtrand of 10 mV/√nfin on every device of each slicer and
its DACs. The steps come from nominal copies. The lane deck builds the same four seeded copies from the same
seed and places them as its data even, data odd, error even and error odd slicers, so the trims that CAL finds
on the model correct the offsets that the lane carries.

A lone bit from rest never reaches the swing that runs of ones reach in PRBS, and the front end compresses
there. The victim and FEXT responses are therefore scaled by the through path's gain under PRBS, fitted on the
first half of the check run (0.932 at ss_hot and 0.958 at tt in the runs of the note on model agreement).

## Checks

- prbs_through_gain: the factor applied to the victim and FEXT responses, refused outside 0.5 to 1.5.
- superposition_error_pct: the check run's summing node against the superposed responses (after the factor), as
  the largest difference in percent of the run's largest excursion.
- tap_weight_check_pct: the weight of taps a0 to a2 at code 16 from the pulse areas (tap change over tap input,
  against the victim's through response over the through input), against the weight table.
- delay_sum_error_ps: the sum of the bit delays at code 63 less the delay measured at code 63.

## Results at tt

`signoff sim signoff/plux.toml model --corner tt` on the schematic, one worker, on the cells before the through
gain was raised:

| figure | value |
|---|---|
| superposition_error_pct | 4.5 |
| tap_weight_check_pct | 7.8 (tap a0; taps a1 and a2 within 0.7) |
| delay_sum_error_ps | -3.0 |
| through gain, weight deck | 1.33 |
| victim pulse peak | 65.0 mV at 107 ps |
| FEXT peak, A and B | -5.1 and -5.2 mV at 62 ps |
| even decision time, code 0 to 63 | 50.1 to 131.6 ps |
| odd skew | 3.2 ps |
| trim step, level step | 2.08 mV, 2.66 mV |
| slicer offsets, seed 7 | -1.9, 13.1, -4.4, -5.6 mV |

The model trained on this file printed a vertical opening of 14.3 mV (the row asks 25 mV) and ended on the tap
codes +9, -7, -1, +9, -6, -1 and clock code 43 (106.3 ps, 1 ps before the victim's peak).

## Lane on the trained codes

`bench/link.py lane` runs the same characterisation and training, then the whole transistor lane on the trained
codes, and hands the lane's sent bits and compared window to `plux_model eye`. Two hand runs at tt
(PLUX_CORNER=tt), the first on the cells before the through gain was raised, the second on the raised gain:

| figure | through gain 1.33 | through gain 2.80 |
|---|---|---|
| trained tap codes, clock code | +9, -7, -1, +9, -6, -1; 43 | +8, -6, -3, +9, -6, -3; 41 |
| prbs_errors, prbs_bits | 0, 127 | 0, 127 |
| eye_height_mv, transistors | 28.45 | 156.93 |
| eye height, model, same bits and codes | 31.47 | 177.19 |
| eye_height_error_pct | 10.6 (limit 20) | 12.9 (limit 20) |
| energy_pj_per_bit | 1.103 | 1.198 |
| CPU time | 15.9 min, one worker | 9.5 min, two workers |

In these runs the lane's slicers carried no mismatch while the trims came from CAL on the seeded offsets, so in
the lane each slicer sat off by its trim times the trim step (up to 10 mV in these runs, and 19 mV on the trims
of the second canceller run). The lane now carries the seeded copies. The eye height is taken at the summing
node and sees neither.

The script now serves the lane bench, and `bench/lane.py` by hand trains its codes on a characterised parameter
file (see the note on codes for the first lane).

## Other corners

Hand runs of `bench/link.py model` (PLUX_CORNER set, one worker) on later versions of the front-end and canceller
cells, which still changed between these runs, so the rows are comparable neither with each other nor with the
tt table above. The last of them, `signoff sim signoff/plux.toml model --corner tt`, gave 9.6% superposition error, 14.0% weight check, a through gain of 2.80, a vertical opening of 145.3 mV and
the codes +8, -6, -3, +9, -6, -3 at clock code 40.

| corner | superposition_error_pct | tap_weight_check_pct | through gain | vertical_opening_mv | tap codes | clock code |
|---|---|---|---|---|---|---|
| ss_hot | 12.6 | 15.9 | 2.13 | 63.0 | +7, -5, -2, +7, -5, -2 | 23 |
| ss_cold | 7.1 | 13.7 | 2.75 | 113.6 | +6, -5, -2, +6, -4, -2 | 28 |
| ff_cold | 8.3 | 10.6 | 2.98 | 168.9 | +12, -6, -5, +13, -8, -4 | 55 |

After the operating-point change below, `signoff sim signoff/plux.toml model --corner ss_cold` (two workers)
repeated the ss_cold row (7.1%, 13.7%, 111.7 mV) in 3.0 CPU minutes.

The decks let ngspice use gmin stepping before source stepping. Source stepping alone did not find the
operating point of the lone-bit deck at ss_cold, nor of the clock-delay and weight decks at ff_cold.

## FEXT from neighbour steps

The parameter files were regenerated as `make params` does (`bench/link.py model` at each corner, one worker,
schematic, with ADAPT holding each line's codes to a zero sum) once the FEXT responses came from the step run. Each
response keeps its shape. Its positive lobe falls by 0.7 to 2.0 mV, and its area drops to what a path with almost
no DC gain gives:

| corner | fext_a area, lone bit / step | fext_b area, lone bit / step | fext_a positive peak, lone bit / step |
|---|---|---|---|
| tt | 3.62 / -0.054 mV UI | 1.39 / -0.020 mV UI | 21.20 / 19.83 mV |
| ss_hot | 2.20 / 0.051 mV UI | 1.18 / 0.062 mV UI | 9.21 / 8.54 mV |
| ss_cold | 2.74 / -0.059 mV UI | 1.01 / -0.025 mV UI | 19.01 / 18.02 mV |
| ff_cold | 5.15 / -0.129 mV UI | 1.77 / -0.043 mV UI | 26.86 / 24.91 mV |

Model figures on the files before (lone-bit FEXT) and after (step FEXT). The openings come from the logic bench's
nominal cases, the superposition errors from the characterisation of the canceller runs (before) and of
`bench/link.py model` (after), all on the schematic.

| corner | vertical opening, previous ADAPT, lone bit | zero-sum ADAPT, lone bit | zero-sum ADAPT, step | codes on each line after | superposition_error_pct, before / after |
|---|---|---|---|---|---|
| tt | 153.0 mV | 153.0 mV | 151.8 mV | +8, -7, -1 | 5.56 / 6.04 |
| ss_hot | 56.1 mV | 57.2 mV | 57.6 mV | +5, -5, 0 | 6.86 / 7.97 |
| ss_cold | 114.2 mV | 117.0 mV | 112.1 mV | +6, -5, -1 | 4.69 / 4.91 |
| ff_cold | 177.1 mV | 172.7 mV | 175.8 mV | +11, -9, -2 | 4.93 / 5.73 |

The superposition error grows by 0.2 to 1.1 points, because the check run's PRBS does carry a little of the
rectification that the lone bits overstated. The superposed responses now rank the codes measured on transistors
(note on the canceller bench) in the bench's order at ss_hot, ss_cold and ff_cold, which the lone-bit responses
did not:

| corner | codes on each line | canceller bench | superposed, lone bit | superposed, step |
|---|---|---|---|---|
| ss_hot | +5, -5, -1 | 8.42 dB | 11.55 dB | 7.34 dB |
| ss_hot | +5, -5, 0 | 13.22 dB | 10.24 dB | 12.41 dB |
| ss_cold | +5, -5, -2 | 8.12 dB | 9.03 dB | 6.97 dB |
| ss_cold | +6, -6, 0 | 14.73 dB | 12.06 dB | 11.88 dB |
| ff_cold | +13, -12, 0 | 17.42 dB | 12.04 dB | 15.04 dB |
| ff_cold | +12, -10, -2 | 13.01 dB | 14.95 dB | 10.92 dB |

Training does not follow everywhere. At ff_cold the model now trains +11, -9, -2 (12.13 dB superposed), and
+13, -12, 0 would score 15.04 dB, and at ss_cold it trains +6, -5, -1 (12.10 dB). These codes were not run on
transistors.

## Open points

- The superposition misses by 4.5% of the peak. The PRBS run sits about 2 mV below the superposed responses
  while the lines switch and returns to them once the lines rest. A fit to the victim's level does not explain
  it. The canceller bench shows an offset of the same sign that follows the neighbours' activity (see the note on
  the canceller bench), and we have not found its cause.
- Tap a0 reads 7.8% more weight in the transient than in the weight table, while the taps behind a dl_stage
  agree within 0.7%. Tap a0 is fed straight from rx_input, whose outputs also carry a common-mode swing of up to
  50 mV on a lone bit (against 4 mV after the first dl_stage), and the weight deck drives the taps purely
  differentially. The model takes each tap's response from the transient at code 16 and scales it by the
  table's ratio of weights, so this shows only as far as the common-mode part does not scale with code.
- The characterisation costs 4.7 CPU minutes at tt under `signoff sim` (one worker), against the 3 minutes we
  aimed at: lone-bit runs 126 s, check run 35 s, slicers 42 s, timing 38 s, clock delay 24 s, weights 11 s.
- The superposition error grows with the through gain (4.5% at a gain of 1.3, 7 to 13% at 2.1 to 3.0), so the
  model's agreement with the lane must be checked again on the final cells.
