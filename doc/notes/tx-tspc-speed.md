# TSPC flop too slow at ss hot

The first tspc_dff had 2-fin devices in the evaluate stack (Nn5, Nn6) and in the output pull-up (Np7).
Its clock-to-q for a falling q was 18.5 ps at ss hot, against the limit of 15 ps. The rising q took
10.3 ps. The slow edge is the one that needs y to discharge through the two-high stack before qb can rise.

The same sizing also let qb dip while y was still falling, because the output foot opens on the same clock
edge. It showed as a 0.17 V glitch on q while a low q was held.

- We widened Nn5, Nn6 and Np7 to 4 fins and cut the output PMOS (Np10) to 2 fins.
- Clock-to-q at ss hot is now 11.4 ps rising and 12.3 ps falling (tt: 9.5 ps). The held-low glitch is
  24 mV.
- The figures come from the schematic, on a hand-run check of three flops in a chain at 8 GHz. The clock
  has 15 ps edges behind 50 ohm and the data changes mid-period through 200 ohm.
