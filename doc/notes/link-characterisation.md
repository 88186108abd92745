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
| check | the same deck, PRBS-7, -9 and -11 on the lines, taps at +8, -6, -2 | prbs_through_gain, superposition_error_pct |
| tap weight | copies of tap_cell, through_gm, sum_fold and tap_bias, one code each, inputs at the pulse run's common modes | tap_weight for codes -31 to +31 |
| timing | the victim's tx_lane and tx_clkfwd on the bench's quadrature clocks, both traces, the clock receiver, cml2cmos, clk_delay at code 0, rx_clkbuf, rx_div and slicer clock loads | even decision time against the victim's pad, odd skew |
| clock delay | clk_delay at codes 0, 1, 2, 4, 8, 16, 32 and 63, each into rx_clkbuf and two slicers | delay of every code as the sum of its bits |
| slicers | four seeded slicers with their DACs and latches, and nominal copies at trim ±24 and error level 0 and ±24 | slicer_offset_mv, trim_step_mv, level_step_mv, level_step_negative_mv |

The lone-bit runs start with every line low at the operating point, so the summing node is flat until the first
bit. The victim, neighbour A and neighbour B each send a lone one 14 UI apart, and each response is read from
50 ps before to 850 ps after its own pad crossing on a 1 ps grid. The first run has every tap at zero. The next
three set tap i of both lines to code 16. The deck is mirror-symmetric about the victim, so the victim bit's
change through that pair is split equally between `victim_tap_ai` and `victim_tap_bi`. A tap's response per unit
weight is its change divided by the weight of code 16 in the weight table.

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
