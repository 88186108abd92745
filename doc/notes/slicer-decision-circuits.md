# Slicer, trim, level and latch

## Design

Each decision is made by a PMOS-input StrongARM (slicer_sa) with a second input pair for the threshold, as in the twin-reference decision circuit of *20 Gbit/s Decision Feedback Loop for Optical Communications* (section II). The reference pair is a copy of the input pair on its own clocked tail. It works on the same internal nodes with opposite sign, so the slicer compares v(inp)-v(inn) with v(refp)-v(refn) at a gain close to 1. The nonlinearity of the two pairs also cancels, which matters for error levels near 190 mV.

- The tails are PMOS driven directly by clk, so we evaluate while clk is low. **Evaluation starts on the falling edge of clk.** Even slicers, which fire on the rising edge of the 8 GHz clock, must get clkb, and odd slicers get clk.
- While clk is high, the internal nodes and both outputs are pulled to vss. q is high when v(inp)-v(inn) > v(refp)-v(refn).
- sr_latch is a cross-coupled NOR pair. Both inputs low (slicer reset) hold the state, so each decision is held until the next one, a full 125 ps later. Its set and reset pull-downs are rvt. During evaluation both slicer outputs first rise together by up to 0.28 V, and the rvt devices stay off over that rise.
- trim_dac loads refp and refn with its own dividers (Thevenin 10 kohm, centred at 0.28 V, inside the 0.25 to 0.32 V range of the summing node). It steers binary-weighted PMOS currents between the two. The unit is 0.1 uA, set by a resistor-referenced bias, so the step follows (VDD - Vsg) and not res_scale. Every current source carries 150 mV of source degeneration so that a 10 mV threshold offset moves a unit by about 5%. The steering switches scale with the bit so that every unit sees the same drain voltage.
- level_dac has no load. For each set bit it sources a current into refp and sinks the same current from refn, so the level adds to the trim and the common mode of refp and refn does not move. A clear bit dumps both currents to the rails. With the sign set, a crossbar after the bit switches sends the sourced current into refn and sinks it from refp, so the same code puts the threshold at −dLev (the note on the error level sign).
- refp and refn carry 100 fF each. A decision kicks the reference nodes through the reference pair, and with 20 fF the kick was still 0.3 to 0.5 mV at the next sample (about 200 ps RC). That made the threshold depend on the last decision. The 1 ns settling after a code change is still far inside one calibration count.

Data slicers use trim_dac alone. Error slicers put trim_dac and level_dac on the same refp and refn nets.

## Ports

| cell | ports, in order |
|---|---|
| slicer_sa | inp inn refp refn clk q qb vdd vss |
| trim_dac | code0 code1 code2 code3 code4 code5 refp refn vdd vss |
| level_dac | code0 code1 code2 code3 code4 code5 code6 sign refp refn vdd vss |
| sr_latch | s r q qb vdd vss |

The slicer's q and qb go straight to s and r of the latch. Code bits are rail-to-rail static levels.

## Codes

| control | format | threshold added on v(inp)-v(inn) |
|---|---|---|
| trim code5..code0 | two's complement, code5 is the sign, -32 to +31 | about +2.06 mV a step (positive code raises the threshold) |
| level code6..code0, sign | sign and magnitude, -127 to +127 | about +2.5 mV a step, and the same step downwards with the sign set |

For calibration, a high decision at zero input means the threshold is still below zero. The successive approximation therefore works on the offset-binary code (code5 inverted), keeping a trial bit when the decision is high. That is the loop that bench/slicer_offset.py runs.

## Results at tt (schematic)

The rows below come from `python3 bench/slicer.py` at tt (build/slicer/bench_tt.txt), from the schematic. A 300 ohm source with 10 ps edges and 2 fF of node wiring stands in for the summing node. The clock is 8 GHz with 15 ps edges through 100 ohm, and each latch output drives a TSPC-input-sized gate (2 + 2 fins). Thresholds are found by a nine-step bisection of three-cycle transients, with 0.25 ps steps.

| figure | tt, schematic | requirement |
|---|---|---|
| ±5 mV bits after ±150 mV bits, 16 decisions | all correct | resolve 5 mV in 62.5 ps |
| clk fall to slicer output at vdd/2, 5 mV input | 12.7 ps (rise and fall) | under 62.5 ps |
| clk fall to latch q at vdd/2, 5 mV input | 30.9 ps rising, 24.6 ps falling | |
| offset at trim code 0, no mismatch | +0.02 mV | |
| trim step, mean over -32 to +31 | 2.078 mV | about 2 mV, at most 3 mV |
| trim step, codes -1 to +1 | 2.070 mV | |
| trim span | -66.7 to +64.2 mV | at least ±40 mV |
| trim step at input common mode 0.25 / 0.32 V | 2.022 / 2.230 mV | |
| level step, mean over 0 to 127 | 2.631 mV | 2.0 to 3.0 mV |
| level step, code 0 to 1 / mean over 0 to 64 | 2.453 / 2.672 mV | |
| level span | 334 mV | |
| level 127 with trim +31 | 388 mV | at least 190 mV |
| slicer and latch supply, 8 GHz clock, mixed data | 22.4 uA (15.7 uW) | |
| trim_dac supply (dividers, bias and units) | 37.8 uA (26.5 uW) | |

## Mismatch and trim

`python3 bench/slicer_offset.py` runs 20 fixed seeds. For each seed it runs one data slicer (trim) and one error slicer (trim and level at code 0), each with its own latch and TSPC-sized load. Each input is driven as from the summing node, at 0.28 V plus or minus half the input behind 1220 Ω × res_scale, with 2 fF × wire_scale of wire. Every device gets its own delvtrand draw of sigma 10 mV/sqrt(nfin). The draws are made in Python from the seed, and each instance gets its own renamed copy of the cell, so no two instances share a draw.

The bench first runs the successive approximation at zero input. It then measures the untrimmed offset by bisection to 1.25 mV, from a 10 mV bracket around the offset that the code and the trim step imply. Finally it bisects the offset at the chosen code to 0.125 mV from -3 to +1 mV, once with every latch set high and once set low, and prints the magnitude of the mean as trimmed_offset_mv. A slicer outside a bracket is searched again over ±80 mV (untrimmed) or ±16 mV (trimmed). All 40 slicers sit in one deck for each step, with 1 ps steps. Each deck reads the first decision, with every latch set to a known state at the operating point, because the threshold remembers the last decision by about 0.5 mV (note "Threshold memory on refp and refn"). Calibration and the untrimmed search run with the latches set low. In decks of their own, nominal units at trim -32, -1, 0, +1 and +31 and at level 0, 127 and -127 (and 127 with trim +31, -127 with trim -32) give the trim and level step and span at the corner in both directions of the level, as the mean of both latch states.

| figure at tt (schematic, `signoff sim signoff/plux.toml slicer_offset --corner tt`) | value | limit |
|---|---|---|
| untrimmed offset, largest of 40 | 24.4 mV | |
| trim code chosen, range over 40 | -10 to +11 | -32 to +31 |
| trimmed offset, largest of 40 (data and error) | 2.44 mV | 10 mV |
| seeds | 20 | 20 |

The residuals lie between -2.44 and +0.25 mV, which is about the one-step window that successive approximation leaves. Calibration runs with the latches set low, and the mean of the two states lies about 0.25 mV above that threshold. The note on bench run time gives the run times and the figures at every corner.

## Not done

- The hand bench was not run at the corners for this note. The trim step must stay at or below 3 mV and the level step within 2.0 to 3.0 mV at every corner. The offset bench gives both at the four corners (note on bench run time), where the level step is 3.05 mV at ss_hot with the summing-node source.
- The hand bench still drives the slicer from 300 Ω, not scaled by res_scale, so its level step is lower than the offset bench's.
- No noise was simulated. The ngspice transient devices are silent, so the 5 mV resolution is a noiseless figure.
- The slicer's clock load and the clock driver's power are not in the supply current figure.
