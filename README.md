# Plux

Plux is a 16 Gb/s single-ended die-to-die data slice for chiplets on an organic package, in ASAP7 FinFETs at
0.7 V ±5% from 0 to 105 °C. Far-end crosstalk from the two neighbouring lanes, 12% of a step each over 3 mm of
coupled trace, closes the eye. The receiver cancels it with a fractionally spaced analog transversal filter:
Cherry-Hooper delay stages of half a UI, Gilbert taps with binary-weighted slices, and a PMOS folded summer. The
clock is forwarded at half rate on its own trace, so the slice has no CDR.

This is a pre-layout design. Every figure below comes from the schematic (hand-written ngspice netlists on the
kit's BSIM-CMG cards, with estimated wire loads), and no layout exists yet.

## Block diagram

```
 TX (tx_lane)                            package (3 mm)              RX (rx_lane)
 word 8b @ 2G ─ tx_mux8to4 ─ tx_ser4to1 ─ tx_sst ─ pad ═ victim ═ pad ─ rx_term ─ rx_input ─ dl_stage ─ through_gm ─┐
 4G I/Q ─ tx_clkbuf ─┬─ ÷2 (clk2g)                     ║ (coupled)                                                  │
                     └─ tx_clkfwd (XOR, 8G) ─ pad ─┐   ╠═ neighbour A ═ pad ─ rx_term ─ rx_input ─┬─ dl_stage ─┬─ dl_stage  sum_fold
 PRBS-9  ─ tx_lane copy (A), bench supply ═════════╪═══╝                              tap_cell 0   tap_cell 1  tap_cell 2 ─┤ (summing
 PRBS-11 ─ tx_lane copy (B), bench supply ═════════╪═══ neighbour B ═ (as A, tap_cell 3 to 5) ───────────────────────────┤  node)
                                                   └═ clock (uncoupled, equal loss) ═ pad ─ rx_term ─ rx_input ─ cml2cmos  │
      ┌──────────────────────────────────────────────────────────────────────────────────────────────────────────────────┘
      └─ 4 × slicer_sa (even/odd data, even/odd error; trim_dac, level_dac) ─ sr_latch ─ 2 × demux1to4 ─ word 8b @ 2G
         clock: cml2cmos ─ clk_delay ─ rx_clkbuf ─ slicers, rx_div (clk4g, clk2g)
```

The neighbours are two more copies of the victim's `tx_lane` on the same quadrature clocks, so their edges line up
with the victim's, and their supply is a bench supply outside the energy figure. Each neighbour's received signal
runs through its own two-stage delay line, giving taps at -0.5, 0 and +0.5 UI around the aggressor's edge, and the
victim passes through one matching stage.

## Results

Typical corner (tt, 0.70 V, 25 °C), schematic. The lane compares 127 bits after a lead-in, with both neighbours
switching, and uses the codes in `bench/codes_tt.param`.

| figure | value | limit | run |
|---|---|---|---|
| PRBS-7 errors, both neighbours switching | 0 of 127 bits | 0 of at least 127 | lane, tt |
| eye height, differential at the slicer input | 30.2 mV (26.1 mV with taps at zero) | at least 50 mV | lane, tt |
| energy (TX, whole RX, delay lines, clock buffers) | 1.10 pJ/bit | at most 1.8 (stretch 1.2) | lane, tt |
| neighbour edges in the compared window, A / B | 67 / 59 | at least 50 | lane, tt |
| neighbour-to-victim edge offset, A / B | -0.007 / -0.003 UI | within 0.1 UI | lane, tt |
| victim trace loss at 8 GHz / clock trace loss | 4.98 / 5.00 dB | 4.75 to 5.25 dB | channel, tt |
| FEXT peak, each neighbour | 0.1197 of the step | 0.115 to 0.125 | channel, tt |
| delay stage, tt / worst over corners | 28.7 to 29.4 ps / 19.8 to 40.8 ps | 28 to 35 ps / 14 to 45 ps | delay_stage, all corners |
| tap reach, worst over corners and ten seeds | ±0.450 of through | at least ±0.35 | tap_weight, all corners |
| tap non-monotonic steps, nominal and ten seeds | 0 | 0 | tap_weight, all corners |
| slicer offset after trim, 20 seeds | at most 3.3 mV | at most 10 mV | slicer_offset, all corners |
| rx_input level-gain mismatch | 5.2 to 10.26% | at most 10% | rx_input, all corners |

Runs: `signoff sim signoff/plux.toml BENCH` at the corners named, on the schematic. The lane compares 127 bits,
which proves no low error rate. The eye with taps at zero comes from `bench/plot_eyes.py` at tt. At the other
corners the lane uses the typical codes: it is error-free at ff_cold (eye 29.3 mV), makes 35 errors at ss_cold
with the eye shut, and its operating point does not converge at ss_hot.

Open rows and parts not built yet are listed, each with its reason, in `signoff/pending`. The main gaps are the
eye height (the through path gives a gain of about 1 where the plan has 2), the other corners of the lane, the
logic, the link model and the controllers' flow.

## Getting started

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy, pytest and
Matplotlib, and the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. `signoff run signoff/plux.toml` ends with SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed
off. The slice currently ends SIGNOFF OPEN, because open rows stand in `signoff/pending`.

On a fresh machine:

```
make lane     # the whole lane at typical, on transistors (about 8 CPU minutes)
make test     # unit tests, then signoff run on every bench and corner (what .ci/run calls)
```

Other targets: `make codes` reruns the procedure that finds the lane's codes at typical, `make plots` redraws the
channel and eye plots, `make channel` runs the channel bench alone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file: leaf cells (devices only) and assemblies (instances only) |
| `bench/` | command benches (`channel.py`, `delay_stage.py`, `rx_input.py`, `tap_weight.py`, `slicer_offset.py`, `lane.py`), the channel models, bench drivers and measurement code (`bench/plux/`) |
| `bench/behavioural/` | stand-ins with the leaf cells' ports, used only to bring the lane deck up; `bench/lane.py` refuses to run with any of them |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with their cases |
