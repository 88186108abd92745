# Lane block interfaces

The lane deck (`bench/plux/lane_deck.py`) joins the blocks through two assemblies of ours, `canceller` and
`rx_lane`, and places the TX copies, pads and traces at the top. These are the points where the blocks meet and
what we saw there on the first all-transistor run at tt.

## Wiring

- tx_lane has two outputs after vss, its buffered ck0 and ck90, which drive the victim's tx_clkfwd. Each
  neighbour's copy drives one tx_xor2 from the same outputs, so the three lanes carry equal clock loads.
- tap_cell and through_gm end with `nbias vdd`. One tap_bias feeds the six taps, through_gm and the dummy tap.
- The dummy tap on the victim's dl_stage has every code bit and sign low and signb high, and its drains sit on vdd,
  since its quads carry no current at code 0.
- slicer_sa evaluates on the falling edge of its clk. The even slicers take ckn of rx_clkbuf (the rising edge of
  the 8 GHz clock), the odd slicers and rx_div take ckp.
- err_capture is `d_even d_odd clk4g clk2g err_even err_odd vdd vss`.
- demux1to4 gives the earliest bit on q0. Word bit d(2i) comes from the even demux and d(2i+1) from the odd one.
  rx_div has no reset, so the bench finds the word phase by a bit shift, as the bit slip of rx_ctrl does.
  The order of the bits inside a word is fixed by the demux timing and is not searched.
- Static codes reach the cells as register outputs, DC levels behind 1 kOhm, with their values taken from
  the codes file of the run, which the controllers' training on the link model writes.

## Levels at tt

Settled levels from the hand run of the lane deck described in the note on the lane eye height (schematic, victim
sending 16-bit runs, neighbours quiet):

| node | common mode | differential swing | plan |
|---|---|---|---|
| RX pad (single-ended) | | 377 to 696 mV | VDD/2 to VDD |
| rx_input output | 0.52 V | ±50 mV | ±75 mV, gain 0.5 to 0.7 |
| dl_stage output (victim) | 0.48 V | ±49 mV | unity gain |
| fold nodes | 0.51 V | ±16 mV | about 0.50 V, small |
| summing node | 0.27 V | ±52 mV | 0.25 to 0.32 V, up to ±150 mV |

The front end meets its levels. The through path gives 1.07 where the plan has about 2, which leaves the eye short
(see the note on the lane eye height).

## Timing at tt

- The neighbours' pad edges sit -0.005 UI (A) and +0.001 UI (B) from the victim's.
- The crosstalk reaches the summing node about 0.35 UI ahead of the middle tap (see the note on crosstalk timing).
- clk_delay spans 85 ps, more than one UI, and the eye stays at least half of its best over codes 31 to 53.
- The neighbours' PRBS-9 and PRBS-11 start 64 bits into their sequences. From the all-ones register the first
  PRBS-11 bits are sparse, and the first run, which started there, saw exactly 50 transitions of neighbour B in the
  compared window, the least that the specification's row accepts. Past 64 bits every 127-bit window in reach of
  the lead-in holds at least 57.
