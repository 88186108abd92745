# Plux datasheet

Plux is one 16 Gb/s single-ended data slice of a die-to-die link, in ASAP7 at 0.7 V ±5% from 0 to 105 °C. The
transmitter serialises an 8-bit word at 2 GHz onto a 50 Ω SST driver and forwards an 8 GHz clock on its own trace.
The receiver cancels the far-end crosstalk of both neighbouring lanes with an analog transversal filter ahead of
four half-rate StrongARM slicers, and returns an 8-bit word at 2 GHz.

Every figure here comes from the schematic: hand-written ngspice netlists on the kit's BSIM-CMG cards, ideal
resistors and capacitors scaled by the corner, and estimated wire loads (0.15 fF local, 2 fF on nets that cross
the canceller). No layout exists. Each table names the run that made it. Runs named `signoff sim ... --corner X`
are `signoff sim signoff/plux.toml BENCH --corner X`, and runs named by a script were made with `PLUX_CORNER` set
to the corner.

## Lane at typical

The whole lane on transistors: three `tx_lane` copies (victim and both neighbours on a bench supply), the coupled
channel with pads, and the receiver with the canceller, slicers, demuxes and clock path. The victim sends PRBS-7,
the neighbours PRBS-9 and PRBS-11, and 127 bits are compared after a lead-in of two words.

Run: `signoff sim signoff/plux.toml lane`, 152 bits simulated and 127 compared at each corner. The other corners
use the typical codes.

| figure | tt | ff_cold | ss_cold | ss_hot | limit |
|---|---|---|---|---|---|
| PRBS-7 errors of 127 | 0 | 0 | 35 | no result | 0 |
| eye height at the slicer input | 30.2 mV | 29.3 mV | shut (-3.4 mV) | | at least 50 mV |
| energy | 1.10 pJ/bit | 1.47 pJ/bit | 0.81 pJ/bit | | at most 1.8 pJ/bit at tt |
| neighbour edges in the window, A / B | 67 / 59 | 68 / 58 | 67 / 58 | | at least 50 |
| neighbour edge offset | -0.007 / -0.003 UI | -0.005 / -0.004 UI | -0.009 / -0.001 UI | | within 0.1 UI |

At ss_hot the lane deck's operating point does not converge, so the corner gives no figures. At ss_cold the
typical clock code no longer samples near the eye centre, and the eye is shut there. Both corners wait for the logic
and the link model, which choose the codes at each corner.

The eye is below the specification's 50 mV. The through path (dl_stage output to the summing node) has a gain of
about 1.0 where the plan has about 2, and the slice has no equaliser for the 5 dB of channel loss. The eye with all
taps at zero and with the fitted taps is plotted in `doc/img/lane_eyes.png`.

## Codes

The lane's codes are in `bench/codes_tt.param`, written by `make codes` (`bench/lane_codes.py`) at tt from
transistor pulse responses by a least-squares fit. The procedure is described in `doc/notes/codes-procedure.md`.
In the finished slice the logic and the link model find these codes.

| control | width | format | code used at tt |
|---|---|---|---|
| tap code, each of 6 | sign + 5 bits | sign on `sign`/`signb`, magnitude on code0..code4 | +8, -6, -2 (A) and +8, -6, -2 (B) |
| slicer trim, each of 4 | 6 bits | two's complement, code5 is the sign, a positive code raises the threshold | 0 (no mismatch in the lane) |
| error level, even and odd | 7 bits | unsigned | 13 (both) |
| clock delay | 6 bits | unsigned, delay rises with code | 42 |
| TX segments and mid | 8 + 1 bits | all segments on, mid low in mission | |

## Blocks

### Channel (bench model)

Three coupled lines of 3 mm (15 RLGC sections each, skin and dielectric branches) and an uncoupled clock line of
equal loss. The pads are not part of the figures. Run: `signoff sim ... channel --corner tt`.

| figure | value | limit |
|---|---|---|
| victim insertion loss at 8 GHz, 50 Ω ports | 4.98 dB | 4.75 to 5.25 dB |
| FEXT peak, each neighbour, over the victim's far-end step | 0.1197 | 0.115 to 0.125 |
| clock line loss at 8 GHz | 5.00 dB | 4.75 to 5.25 dB |

The pulse response (62.5 ps, 10 ps edges) agrees with the inverse FFT of the channel's S21 to 0.02% of its peak
(`tests/test_channel.py`). The trace delay is about 34 ps and its impedance 57 Ω at 8 GHz, because the skin
inductance of a 5 dB trace adds to the external one (`doc/notes/channel-delay.md`). The channel is the project's own
model, and no standard is claimed.

### Transmitter

Run: `python3 bench/tx_lane.py` (PRBS-7 into 150 fF of pad and a 50 Ω line terminated to VDD).

| figure | tt | ss_hot |
|---|---|---|
| PRBS-7 bits at the pad against those sent | 104, no error | 104, no error |
| tspc_dff clock to q (limit 15 ps at ss hot) | 9.5 ps | 12.3 ps |
| pad rise / fall, 20 to 80% | 8.1 / 9.5 ps | 10.6 / 12.5 ps |
| forwarded clock period / duty cycle | 125.00 ps / 49.9% | 124.99 ps / 50.3% |
| TX power, tx_lane and tx_clkfwd, line current excluded | 1.40 mW | 1.28 mW |

### Receiver front end

`rx_term` splits the 50 Ω termination into 25 Ω + 25 Ω and the gate of `rx_input` taps the midpoint against
`rx_vref` (0.875 VDD). `rx_input` is a degenerated rvt pair with a split tail. Run: `python3 bench/rx_input.py`,
loaded by the real `dl_stage` and `tap_cell`.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain, line settled low | 0.640 | 0.661 | 0.615 | 0.649 |
| gain, line settled high | 0.603 | 0.618 | 0.555 | 0.617 |
| gain mismatch (limit 10%) | 5.97% | 6.71% | 10.26% | 5.20% |
| compression to the crosstalk peak below low / above high (limit 1 dB) | 0.12 / 0.33 dB | 0.24 / 0.23 dB | 0.20 / 0.53 dB | 0.07 / 0.35 dB |
| bandwidth, pad to output | 59 GHz | 51 GHz | 47 GHz | 72 GHz |
| current | 0.35 mA | 0.29 mA | 0.28 mA | 0.45 mA |
| output common mode | 0.52 V | 0.49 V | 0.50 V | 0.55 V |

Compression is the large-signal gain out to each crosstalk peak against the small-signal gain at mid level. The
slope at the upper peak falls further, by 1.46 dB at tt (`rx_incremental_compression_high_db`).

### Delay stage

Cherry-Hooper stage: a degenerated gm pair into a shunt-feedback TIA, with explicit capacitors that set the delay
and a constant-gm bias that holds the gain. Run: `python3 bench/delay_stage.py`, five stages loaded as in the
canceller (taps at full scale).

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| neighbour stages A1, B1 / A2, B2 | 29.4 / 29.4 ps | 40.9 / 40.7 ps | 40.5 / 40.2 ps | 20.2 / 20.4 ps | 14 to 45 ps, 28 to 35 ps at tt |
| victim stage | 28.8 ps | 39.9 ps | 39.5 ps | 19.9 ps | |
| small-signal gain | 1.003 | 1.015 | 0.961 | 1.044 | |
| output common mode | 0.48 V | 0.42 V | 0.48 V | 0.51 V | 0.45 to 0.50 V |

The ss_cold to tt delay ratio is 1.38. A stage draws 1.03 mA at tt. The common mode at ss_hot is below the plan's
window (`doc/notes/dl-stage-common-mode.md`).

### Taps, through path and summer

Each tap is five binary-weighted Gilbert slices (8 rvt fins of tail a unit), with a dummy tail that keeps the fold
current constant as the code changes. `through_gm` is the same slice at 68 units, 2.2 times a tap's full scale. Run:
`python3 bench/tap_weight.py` at tt (nominal and ten seeds of 10 mV/√fin).

| figure | nominal | ten seeds |
|---|---|---|
| non-monotonic steps, all six taps | 0 | 0 |
| reach positive / negative, of through | 0.456 / 0.456 | 0.453 to 0.455 / 0.452 to 0.456 |
| weight of codes 1 to 5, tap 0 | 0.0147, 0.0295, 0.0442, 0.0589, 0.0736 | |
| smallest step, of the mean step | 1.00 | 0.74 |
| summing-node common mode over codes | 0.273 to 0.275 V | |
| through gain, dl_stage output to summing node | 1.007 | |

### Slicers and DACs

PMOS-input StrongARM with a second pair for trim and threshold, evaluating on the falling edge of its clock, into a
NOR SR latch. Run: `python3 bench/slicer.py` at tt, and `python3 bench/slicer_offset.py` at tt (20 seeds, a data and
an error slicer each).

| figure | tt | limit |
|---|---|---|
| ±5 mV after ±150 mV, 16 decisions | all correct | |
| clock to slicer output / to latch output | 12.7 / 30.9 ps | |
| trim step, mean | 2.08 mV | at most 3 mV |
| trim span | -66.7 to +64.2 mV | at least ±40 mV |
| level step, mean | 2.63 mV | 2.0 to 3.0 mV |
| level with trim at +31 | 388 mV | at least 190 mV |
| largest untrimmed / trimmed offset over 20 seeds | 23.1 / 2.19 mV | trimmed at most 10 mV |

### Receive clock and word

Run: `python3 bench/rx_clock.py` (an 8 GHz near-sine standing in for the clock receiver).

| figure | tt | ff_cold | ss_hot | limit |
|---|---|---|---|---|
| cml2cmos duty-cycle error | -0.52 ps | -0.52 ps | -0.41 ps | within 2 ps |
| rx_clkbuf skew, true against complement | 0.77 ps | 0.72 ps | 0.80 ps | within 1 ps |
| clk_delay range | 85.2 ps | 68.0 ps | 115.5 ps | at least 62.5 ps at ff_cold |
| clk_delay step | 1.17 to 1.75 ps | 0.94 to 1.40 ps | 1.60 to 2.55 ps | at most 3 ps at ss_hot |
| demux words, tt | 33 words, no error | | | |

## Power at typical

From the lane run at tt, averaged over the last 127 bits: the victim transmitter (tx_lane and tx_clkfwd) draws
1.41 mW and the receiver 16.0 mW, 17.5 mW in all, or 1.09 pJ/bit against the bench's own figure of 1.10 pJ/bit over
its compared window. The receiver's share holds the four line terminations, about 2.45 mW each from the plan's
arithmetic, so the active receiver takes about 6 mW. The neighbours' transmitters and the bench clock sources are
not counted.

## Not characterised yet

Mismatch beyond the tap and slicer benches, noise, doubled wire loads, the lane at corners other than tt, the
canceller bench with the victim quiet, the logic, the link model and its vertical opening. Each stands in
`signoff/pending` with its reason.
