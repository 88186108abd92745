# Plux

Plux is a 16 Gb/s single-ended die-to-die data slice for chiplets on an organic package, in ASAP7 FinFETs at
0.7 V ±5% from 0 to 105 °C. Far-end crosstalk from the two neighbouring lanes, 12% of a step each over 3 mm of
coupled trace, closes the eye. The receiver cancels it with a fractionally spaced analog transversal filter:
Cherry-Hooper delay stages of half a UI, Gilbert taps with binary-weighted slices, and a PMOS folded summer. The
clock is forwarded at half rate on its own trace, so the slice has no CDR.

This is a pre-layout design. Every figure below comes from the schematic (hand-written ngspice netlists on the
kit's BSIM-CMG cards, with estimated wire loads) or, where marked, from the bit-by-bit link model built on the
schematic's responses. No layout exists yet. The slice's logic (`rtl/`) trains the receiver itself: offset
calibration, an eye scan of the clock delay, and sign-sign LMS of the six taps with each neighbour's three codes
held to a zero sum.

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

Every figure in the table comes from one whole `signoff run signoff/plux.toml` on the schematic (`.ci/run` on a
clean clone of commit 756c7da), which ran each bench once at each corner. The lane, canceller and model runs each
characterise the blocks at their corner, train the real controllers (`rx_ctrl`, `tx_ctrl`, Verilated) on the link
model built from those responses, and then use the codes that training found. The lane compares 127 bits after a
lead-in, with both neighbours switching, which proves no low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| PRBS-7 errors, 127 bits compared | 0 | 0 | 0 | 0 | 0 | lane, schematic |
| eye height at the slicer input | 180.8 mV | 127.8 mV | 172.9 mV | 199.0 mV | at least 50 mV | lane, schematic |
| smallest decision margin of a data slicer | 87.7 mV | 62.6 mV | 80.2 mV | 91.0 mV | | lane, schematic |
| model eye against the lane's | 8.0 % | 15.8 % | 4.6 % | 1.6 % | within 20 % | lane, model and schematic |
| energy (TX, whole RX, delay lines, clock buffers) | 1.190 pJ/bit | | | | at most 1.8 (stretch 1.2) at tt | lane, schematic |
| neighbour edges in the window, A / B | 67 / 59 | 67 / 59 | 67 / 59 | 67 / 59 | at least 50 | lane, schematic |
| peak crosstalk reduction, worse victim level | 11.1 dB | 13.0 dB | 9.0 dB | 11.3 dB | at least 10 dB (stretch 16) | canceller, schematic |
| vertical opening at 1e-12 | 163.4 mV | 118.7 mV | 150.6 mV | 168.9 mV | at least 25 mV | model (estimate, 1 mV rms noise, 0.02 UI rms jitter) |
| victim's pulse peak at the summing node | 225.9 mV | 176.1 mV | 227.3 mV | 218.7 mV | ss_hot at least 0.8 of ss_cold (plan) | characterisation, schematic |
| delay stage, on the lane's own edges | 29.8 to 31.4 ps | 31.8 to 34.5 ps | 32.5 to 34.9 ps | 27.2 to 29.3 ps | 14 to 45 ps, 28 to 35 ps at tt | delay_stage, schematic |
| tap reach, nominal and ten seeds | ±0.436 | ±0.419 | ±0.442 | ±0.434 | at least ±0.35 | tap_weight, schematic |
| trimmed slicer offset, 20 seeds | 2.44 mV | 2.00 mV | 1.88 mV | 1.94 mV | at most 10 mV | slicer_offset, schematic |
| error level step, up / with the sign set | 2.57 / 2.57 mV | 2.75 / 2.75 mV | 2.52 / 2.52 mV | 2.54 / 2.54 mV | 2.0 to 3.0 mV | slicer_offset, schematic |
| rx_input level-gain mismatch | 3.59 % | 6.41 % | 3.29 % | 2.91 % | at most 10 % | rx_input, schematic |

The analog chain runs on constant-gm biases with each output common mode held apart from the tail current, and
the summer's common gate is boosted (datasheet, Bias and common modes). rx_input also holds 7.69 % with slow
transistors hot and passives at 0.8. The channel meets its rows at tt (4.98 dB at 8 GHz, FEXT 0.1197 of the
step, clock trace 5.00 dB). The logic bench passes its 17 cases, including the flagged calibration failure and
range time-out, the planted LMS sign fault fails 8 of them, and the Icarus reset test finds no unknown output
among 180 output bits. The 717 unit tests and the link model's 108 tests pass. The run ended SIGNOFF OPEN after
1336 s of wall time on 8 cores (1217 s in the signoff spec check) and took 9,748 CPU s, about 81 minutes on a
two-core machine: inside the total of the CPU budget of the Plux architecture (Budgets), but over three of its
lines. A later whole run on commit f451917, whose benches print the same figures, took 1245 s and 8,854 CPU s.
Whole runs of the earlier code on the same kind of machine took 1985 to 2121 s and 14,044 to 15,078 CPU s, so
the spread between runs is large (`signoff/pending`).

The lane is error-free at every corner and the model agrees with it within 16 %. One row is missed: the canceller
reaches 9.0 dB at ss_cold against 10 dB, where the victim-high window loses about 3.7 dB against the low one. The
victim's pulse at ss_hot is 0.77 of ss_cold's against the plan's 0.8. The six timing and routing rows of the
controllers' flow are not measured, because the flow is not written. Of the stretch figures, 1.190 pJ/bit meets
1.2 pJ/bit, and 16 dB of crosstalk reduction is reached at no corner. These rows, the doubled wire loads, the
circuit faults and the other open items are listed with their reasons in `signoff/pending`. The blocks were also
run at crossed corners outside CI (`make crossed`, note on blocks at crossed corners).

## Getting started

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Verilator (5.046 here), Icarus Verilog
(13 here), g++ with C++17, Yosys with `read_slang` for the synthesis check, Python 3 with NumPy, pytest and
Matplotlib, and the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. `signoff run signoff/plux.toml` ends with SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed
off. The slice currently ends SIGNOFF OPEN, because open rows stand in `signoff/pending`.

On a fresh machine:

```
make lane     # characterise the blocks at tt, train the controllers on the link model, run the lane on their codes
make test     # unit tests, model tests, RTL lint, then signoff run on every bench and corner (what .ci/run calls)
```

`make lane` takes about 22 CPU minutes. Every bench command of `signoff/plux.toml` runs under `bench/timed.py`, which
adds its CPU seconds to the run folder, and `.ci/run` prints them after the tests by bench, corner and line of the
CPU budget (`bench/cpu_table.py`). Other targets:

| target | does |
|---|---|
| `make model`, `make model-test` | build the link model around the Verilated controllers, run its unit tests |
| `make logic` | the self-checking logic bench (controllers trained on the model) |
| `make reset`, `make rtl-lint`, `make rtl-synth` | Icarus reset test, Verilator and Icarus lint, Yosys synthesis check |
| `make params` | characterise all four corners and rewrite `tests/cases/model_<corner>.params`, which the logic bench and hand runs of the lane read |
| `make plots`, `make channel` | channel and eye plots, the channel bench alone |
| `make model-study` | ADAPT with the neighbour offset forced one bit either side |
| `make crossed` | slicer and clock-path benches at the crossed corners that once found no operating point (outside CI, about 36 minutes) |
| `python3 bench/lane.py [--params FILE or --codes FILE]` | the lane alone at the corner in force (`PLUX_CORNER`), on codes trained on `tests/cases/model_<corner>.params` unless told otherwise |
| `python3 bench/power_up.py [--folder DIR]` | clocks, serialiser and demux words of a short lane deck started from the supply ramp, or of a lane run's waveforms |
| `python3 bench/training_spread.py FILE` | trained codes over seeds and small changes of a parameter file, scored by the superposed responses |

The OpenROAD flow of the controllers is not written yet. The flow's own `make lvs` fails as installed and is not
called.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file: leaf cells (devices only) and assemblies (instances only) |
| `bench/` | command benches (`channel.py`, `delay_stage.py`, `rx_input.py`, `tap_weight.py`, `slicer_offset.py`, `sum_offset.py`, and `link.py` for model, canceller and lane), the channel models and the reset test (`bench/reset/`). A bench script parses its arguments, calls the package and prints, and it never imports another script. |
| `bench/plux/` | the bench package. Its ground floor holds the ngspice runs and hand-run corners, the codes and their encoding, the deck parts and the lane's leaf list, the seeded slicers, the link model's training, the lane's measurements, the drivers and the waveform measures, and also the decks and measures of the clock path, delay stage, tap weight, summing-node offset, slicer, slicer offset, receiver input, transmitter and channel benches and the model-only studies. The characterisation, lane and canceller decks and the lane's start-up and eye plot runs sit above it and import it, never the reverse. |
| `rtl/` | the controllers `rx_ctrl` and `tx_ctrl` in SystemVerilog, one module a file |
| `model/` | the C++ link model, its Verilator harness, unit tests and the logic bench |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, logic and model notes, design notes and plots |
| `tests/` | unit tests of the measurement code, with their cases and the planted logic fault |
