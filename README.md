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

RESULTS_TABLE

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
make lane     # the whole lane at typical, on transistors (about 15 CPU minutes)
make test     # unit tests, then signoff run on every bench and corner (what .ci/run calls)
```

Other targets: `make codes` reruns the procedure that finds the lane's codes at typical, `make plots` redraws the
channel and eye plots, `make channel` runs the channel bench alone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file: leaf cells (devices only) and assemblies (instances only) |
| `bench/` | command benches (`channel.py`, `delay_stage.py`, `rx_input.py`, `tap_weight.py`, `slicer_offset.py`, `lane.py`), the channel models, bench drivers and measurement code (`bench/plux/`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | unit tests of the measurement code, with their cases |
