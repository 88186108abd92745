# Channel delay and impedance

The package trace was planned at about 50 ohm and 20 ps for 3 mm. The first cut used lext 0.30 nH/mm and 0.133 pF/mm. Reaching 5 dB at 8 GHz needs about 18 ohm/mm of series resistance there, and a causal sqrt(f) resistance brings an equal internal reactance with it. That adds about 0.3 nH/mm at 8 GHz, so the first cut ran at 70 ohm and 28 ps at 8 GHz. These figures are computed from the ladder's per-mm R, L, G and C.

We raised the capacitance to 0.20 pF/mm and lowered lext to 0.25 nH/mm. The trace now sits at 57 ohm and 34 ps at 8 GHz, and at 46 ohm and 27 ps at 32 GHz. A 10 ps step on the clock line crosses half its final value about 36 ps after the near end (schematic, one hand transient of trace3 and trace1 at tt, 12 ns with a 1 ps step, which took 1.4 s).

- A delay near 20 ps is out of reach with this loss, because the internal inductance alone sets at least 17 ps at 50 ohm.
- Mutual inductance couples only the external part, so k is 0.64 between neighbours to reach 12 % FEXT.
- The series resistance is 10 ohm at DC on each line, so the settled far-end step is 0.453 of the source instead of 0.5.
- Above 12 GHz the victim loses more than the clock line (23 dB against 13 dB at 32 GHz) because the strongly coupled modes part. At 8 GHz both lines are within 0.02 dB.

The specification's rows (5 dB at 8 GHz, 12 % FEXT) are met. Delay and impedance have no row.
