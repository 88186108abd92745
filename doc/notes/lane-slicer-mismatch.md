# Seeded slicers in the lane

The link model trains the slicer trims on the offsets that the characterisation measures on four seeded slicers
(seed 7, delvtrand of 10 mV/√nfin on every device of each slicer, its trim DAC, its level DAC and its latch).
The lane deck used to instance the nominal cells, so every trim moved a threshold that had no offset to cancel,
and each decision threshold sat off by its trim times the trim step (up to about 19 mV on earlier codes).

## Fix

The lane deck now calls the characterisation's own library builder on the netlist that it includes, so it gets
the same copies from the same draws in the same order, and writes an rx_lane whose slicers call them:

| lane slicer | instances | seeded unit |
|---|---|---|
| data even | Xtrimde, Xsade, Xsrde | u0 |
| data odd | Xtrimdo, Xsado, Xsrdo | u1 |
| error even | Xtrimee, Xlevelee, Xsaee, Xsree | u2 |
| error odd | Xtrimeo, Xleveleo, Xsaeo, Xsreo | u3 |

The copies are written to `slicers_seeded.spice` in the lane's run folder. In every run below that file is
byte for byte the `slicer_mismatch.spice` that the characterisation simulated, and a unit test builds both from
one netlist and compares them.

With the seeded slicers in place, the lane deck's source stepping met a singular matrix at ff_cold (node n3 of
clk_delay) and the supply-ramp fallback does not start at 0 °C. The deck now sets rshunt to 1e12 Ω, which
draws under 1 pA from any node. With it the same ff_cold deck reached its operating point by source stepping.

## Results

`signoff sim signoff/plux.toml lane --corner C`, schematic, 127 compared bits, with the PRBS through gain of the
note on model agreement:

| corner | trims (de, do, ee, eo) | seeded offsets | errors | lane eye | model eye | error |
|---|---|---|---|---|---|---|
| tt | 2, 2, 1, 0 | 3.1, 4.4, 5.6, 8.1 mV | 0 | 159.59 mV | 171.28 mV | 7.32 % |
| ss_hot | 2, 3, 1, 0 | 1.9, 0.6, 4.4, 6.9 mV | 0 | 67.91 mV | 77.78 mV | 14.54 % |
| ss_cold | 2, -1, -1, -3 | 0.6, 5.6, 5.6, 9.4 mV | 0 | 138.52 mV | 142.83 mV | 3.11 % |
| ff_cold | 4, 3, 3, 2 | 3.1, 5.6, 5.6, 8.1 mV | 0 | 186.72 mV | 194.07 mV | 3.94 % |

The tt, ss_hot and ss_cold runs were made before the shunt was added, the ff_cold run with it. Second tt and ss_hot
runs with the shunt gave the same figures to the last digit. The eye height is read at the summing node, so it does
not show the thresholds. The trims do not follow the seeded offsets alone, because CAL runs with the transmitters
at their mid level and trims the summing node's own level there together with each slicer's offset.
