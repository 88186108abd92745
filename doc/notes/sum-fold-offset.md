# Fold-source sizing for the summing-node offset

The summing-node offset adds to each slicer's own offset, and the slicer trims (±40 mV) must take out both. The
victim's dl_stage, through_gm and the fold sources of sum_fold all contribute, and the through gain multiplies
whatever arrives ahead of it. With the first-cut sum_fold the fold sources alone would give about 28 mV sigma at
a through gain of 2, so one slice in six would end CAL at the trim limit.

## Design

The offset of a fold source is its threshold mismatch times its transconductance. Resizing does not help much,
because at a fixed current a wider source has a smaller mismatch but a larger gm/I. Two things were changed.

- The through transconductor and every tap slice carry twice the current at the same current density, so the
  signal current grows faster (2x) than the fold-source mismatch current (about 1.4x). The tap-to-through ratio
  and the tap codes are unchanged.
- Each fold source has a 22 ohm source resistor (about 50 mV at tt), so gm*R is near 0.5. With only
  sum_fold's devices drawn, its share of the offset at ss_cold fell from 11.0 to 6.4 mV rms. The PMOS diode has
  the scaled resistor (1643 ohm) so the mirror tracks. A larger resistor costs through gain at ss_hot, where
  the sources sit closest to triode (40 ohm dropped the through gain there from 1.44 to 1.29).

## Figures

Hand deck on the schematic: the victim dl_stage driven from 800 ohm per side at 0.50 V, through_gm, the victim's
dummy tap, six taps at code 0, tap_bias, sum_fold and four slicer input pairs as the load. Each seed draws a
delvtrand of 10 mV/sqrt(nfin) for every device of the victim dl_stage, through_gm and sum_fold, with Python's
random.Random(seed) and seeds 11, 23, 37, 41, 53, 67, 79, 83, 97 and 101. The offset is the differential
summing-node voltage at zero input less its value without mismatch, from the operating point. At ss_cold the
deck needs `.options rshunt=1e10` to converge.

| design | corner | through gain | offset sigma (mV) | offset rms (mV) | largest (mV) |
|---|---|---|---|---|---|
| first cut | tt | 1.02 | 6.96 | 7.19 | 11.7 |
| first cut | ss_cold | 0.95 | 6.32 | 6.55 | 10.7 |
| first cut | ss_hot | 0.78 | 4.12 | 4.32 | 7.0 |
| 2x current, 128-fin common gate, no source resistor | ss_cold | 2.02 | 9.31 | 9.93 | 15.5 |
| as built | ss_cold | 1.95 | 5.89 | 6.86 | 10.3 |
| as built | ss_hot | 1.44 | 3.59 | 4.25 | 6.1 |

The split by block, with only that block's devices drawn (as built, ss_cold, same seeds):

| block | offset rms (mV) |
|---|---|
| sum_fold | 6.36 |
| victim dl_stage | 6.51 |
| through_gm | 2.64 |

Within those blocks, the two fold sources give 6.30 mV rms. In the victim dl_stage the input pair N1/N2 gives
3.51 mV, its tails Nt1p/Nt1n 3.66 mV and the transimpedance pair N3/N4 4.70 mV.

The ten-seed total (6.9 mV rms) sits below the root-sum-square of the three blocks (9.6 mV), because the blocks
partly cancel in these seeds. Ten seeds give the sigma to about ±25%, so the 10 mV aim is met on the seeded run
and only just met on the block estimate.

## Open

- The victim dl_stage is now as large a contributor as the fold sources, spread over its input pair, its tails
  and its transimpedance pair. Larger devices there add capacitance to a stage whose delay is set with explicit
  capacitors, so this has not been changed.
- The figure that the specification holds comes from the seeded sum_offset bench with calibration run on every
  seed, which is described in its own note.
