# RX clock and word path

The forwarded 8 GHz clock leaves its rx_input as a differential near-sine of about 60 to 75 mV peak at a 0.45 to
0.50 V common mode. cml2cmos turns it into rail-to-rail complementary clocks, clk_delay sets its phase in 64
steps, and rx_clkbuf drives the four slicers and rx_div. The two demux1to4 cells turn the even and odd latched
bits into an 8-bit word at 2 GHz, and err_capture takes one bit of each error slicer per word. Every cell is
self-biased and has no reset.

## Cells

| cell | kind | ports (in order) |
|---|---|---|
| cml2cmos | leaf | inp inn ck ckb vdd vss |
| clk_delay | leaf | ck code0 code1 code2 code3 code4 code5 cko vdd vss |
| rx_clkbuf | leaf | ck ckp ckn vdd vss |
| rx_inv | leaf | a y vdd vss |
| rx_inv4 | leaf | a y vdd vss |
| rx_div | assembly | ck8g clk4g clk2g vdd vss |
| demux1to4 | assembly | d clk4g clk2g q0 q1 q2 q3 vdd vss |
| err_capture | assembly | d_even d_odd clk4g clk2g err_even err_odd vdd vss |

The assemblies use tspc_dff (d clk q vdd vss), rx_inv and rx_inv4.

- cml2cmos couples each input through 20 fF onto an inverter held at its own trip point by a 100 kohm feedback
  resistor. A second inverter of the same ratio, a weak cross-coupled pair and a 4-fin driver follow on each
  side. The bias tracks the trip point, so the duty cycle does not depend on the input common mode.
- clk_delay is a chain of fourteen inverters (4n/5p slvt). Twelve of its nodes carry switched unit cells, each a
  3-fin slvt pass pair, 0.1 fF and a parking NMOS. Bit b switches 2^b cells. ck and cko are in phase.
- rx_clkbuf splits the delayed clock into a three-inverter complement path and a true path of a pass pair and
  two inverters. Weak cross-coupled pairs at both levels pull the two paths into antiphase, and 8n/10p drivers
  carry two slicer clock inputs each. ckp is in phase with ck and ckn is its complement.
- rx_div delays ck8g through eleven rx_inv, then divides by two twice with tspc_dff and an rx_inv in each feedback
  loop. rx_inv4 drives clk4g and clk2g.
- demux1to4 samples d on both edges of clk4g, realigns the rising-edge bit to the falling edge, splits each
  stream on both edges of clk2g and retimes all four outputs to the rising edge of clk2g.
- err_capture samples each error bit on the rising edge of clk4g, realigns it to the falling edge and retimes it
  on the rising edge of clk2g.

## Timing

The even slicers evaluate on the falling edge of ckn (the rising edge of the 8 GHz clock) and the odd slicers on
the falling edge of ckp. rx_div takes ckp, and its odd chain makes it toggle about 65 ps after each falling edge
of ckp. The demux flops therefore sample 120 to 130 ps after each even decision, after the odd latch output has
moved and before the next even latch output moves.

- Within a word q0 holds the earliest bit and q3 the latest, so the word in time order is even q0, odd q0, even
  q1, odd q1 and so on.
- err_even and err_odd carry the error bits of the same decisions as q2 of the even and odd demuxes.
- All outputs change within about 10 ps of the rising edge of clk2g, so the falling edge of clk2g (mid-period)
  is a safe sampling point for the logic.
- The dividers start in an arbitrary phase. A deck fixes it with `.ic v(X.next4)=0 v(X.next2)=0` for an rx_div
  instance X. bench/plux/clock_path.py has divider_start() to write that line.

## Results

All figures are from the schematic, produced by `python3 bench/rx_clock.py` with the corner set by PLUX_CORNER and
clock code 32 unless noted. The clock comes from an 8 GHz sine of 65 mV peak per side at 0.475 V through 800 ohm
and 2 fF per side. The buffers carry two real slicer_sa with sr_latch, two 16-fin PMOS tail stand-ins with 1 fF
of wire each, and rx_div. The latched bits are PWL streams through 2 kohm with 10 ps edges.

| figure | tt | ff cold | ss cold | ss hot | limit |
|---|---|---|---|---|---|
| cml2cmos duty-cycle error (ps) | -0.52 | -0.52 | -0.54 | -0.41 | within 2 |
| ckp duty-cycle error after delay and buffers (ps) | -2.4 | -2.4 | -2.5 | -2.5 | |
| skew, ckp rise to ckn fall (ps) | -0.77 | -0.72 | -0.92 | -0.80 | within 1 |
| skew, ckp fall to ckn rise (ps) | 0.29 | 0.28 | 0.35 | 0.24 | within 1 |
| clk_delay delay at code 0 (ps) | 48.2 | 40.0 | | 62.1 | |
| clk_delay range (ps) | 85.2 | 68.0 | | 115.5 | at least 62.5 at ff cold |
| clk_delay step, smallest (ps) | 1.17 | 0.94 | | 1.60 | above 0 (monotonic) |
| clk_delay step, largest (ps) | 1.75 | 1.40 | | 2.55 | at most 3 at ss hot |
| clock path power (µW) | 266 | 344 | 204 | 224 | 1500 |

The delay figures come from one transient that steps the code every four clock periods and measures the edge pair
two periods after each change (`bench/rx_clock.py delay`). Clock path power is the supply of cml2cmos, clk_delay
and rx_clkbuf, including the charge of the slicer clock inputs.

The word path was run at tt and ss hot (`bench/rx_clock.py clock words margin`).

| figure | tt | ss hot |
|---|---|---|
| words checked, after three lead-in words | 33 | 33 |
| bit errors, even and odd demux (132 bits each) | 0, 0 | 0, 0 |
| bit errors, err_even and err_odd (33 bits each) | 0, 0 | 0, 0 |
| odd q0 after even q0 (ps) | 60.8 | 60.8 |
| last output change after the rising edge of clk2g (ps) | 8.9 | 11.9 |
| slicer clock edge to sr_latch output (ps) | 27.7 | 31.5 |
| even demux setup and hold margin (ps) | more than 70, 34 | more than 70, 28 |
| odd demux setup and hold margin (ps) | 28, more than 70 | 34, more than 70 |
| err_even setup and hold margin (ps) | more than 70, 48 | more than 70, 34 |
| err_odd setup and hold margin (ps) | 32, more than 70 | 38, more than 70 |
| rx_div, two demux1to4 and err_capture power (µW) | 99 | 88 |

A margin is how far the latch edge can move, later (setup) or earlier (hold), from its nominal place after the
slicer clock edge (the row above) before a captured bit changes. It comes from one run whose data edges sweep from -70 to
+70 ps around the nominal in 2 ps steps on alternating data, so the resolution is 2 ps and 70 ps means no
failure inside the sweep.

## Not done

- The word path and its margins were run at tt and ss hot only.
- The demuxes were not fed by the real slicers, and the lane deck was not run here.
- Mismatch and doubled wire loads were not run.
- The even and odd decisions are 60.8 ps apart at tt instead of 62.5 ps, mostly from the duty-cycle error that
  clk_delay and rx_clkbuf add. No limit covers it.
