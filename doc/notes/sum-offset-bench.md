# Summing-node offset and calibration reach

Mismatch in the fold sources, the through transconductor, the victim's delay stage and input stage, and the taps'
idle tails shows up as a DC offset at the summing node. It adds to each slicer's own offset, and the slicer trims
must take out both. The sum_offset bench measures that offset on seeded transistor-level circuits and runs the
calibration search on them, so the two can be compared with the trim's reach.

## Testbench

`bench/sum_offset.py` builds, for each of ten fixed seeds, the receiver from the lines to the slicers:

- three lines at the mid level (a source at VDD/2 behind 50 ohm × res_scale into each pad and split termination), the three
  input stages and the reference divider;
- the canceller as cells/canceller.sp holds it (five delay stages, six taps at code 0 with sign high, the dummy
  tap, through_gm, tap_bias and sum_fold);
- the four slicers on the summing node, each with its trim DAC and latch, the error slicers with their level DAC
  at 0, and a flop-sized load on each latch output. The even pair is clocked by ck_even and the odd pair half a
  period later, each clock through 100 ohm with 15 ps edges.

Every device draws its own threshold shift (delvtrand, 10 mV/√nfin), from a per-instance copy of its cell, so no
two instances share a draw. This is the state of CAL: the victim and its neighbours at mid level, taps and levels
at zero.

The calibration is the search that CAL makes: successive approximation on the offset-binary form of the 6-bit
two's complement trim code, bit 5 first, each slicer on its own. At each step the trial code is applied, one
decision is discarded and the ones are counted over the next. The trial bit is kept when more than half are high.
A result of -32 or +31 (offset binary 0 or 63) is a failure. The simulation is noiseless, so the count is taken
over one decision. Every step is its own transient from a fresh operating point, which settles refp and refn.

## Figures

| figure | meaning |
|---|---|
| sum_offset_mv | magnitude of v(sump) − v(sumn) at the operating point with every trim at 0, one per seed |
| sum_offset_sigma_mv | standard deviation of the signed offsets over the seeds |
| trim_range_mv | smaller of the two ends of the trim, refp − refn at -32 and +31 against code 0, worst of the four slicers, first seed |
| cal_within_seeds | seeds on which every slicer's result is inside the range, of seeds_run |

The slicer compares its input with refp − refn through a copy of its input pair, so the trim outputs are
referred to the input at a gain of 1 (2.06 against 2.08 mV a step at tt in the slicer note).

Run with `signoff sim signoff/plux.toml sum_offset --corner C` on the schematic, on the current cells (fold
sources with 22 ohm of degeneration, through gain 2.0 at tt):

| figure | tt | ss_cold | target |
|---|---|---|---|
| sum_offset_mv, range over ten seeds | 0.05 to 33.8 | 0.87 to 32.0 | |
| sum_offset_sigma_mv | 16.2 | 14.8 | at most 10 at ss (design review) |
| trim_range_mv | 63.2 | 57.1 | at least 40 |
| cal_within_seeds, of seeds_run | 10 of 10 | 10 of 10 | every seed |
| calibration codes, range over 40 slicers | -25 to +14 | -26 to +12 | -31 to +30 |
| CPU time (user) | 211 s | 214 s | |

Every seed calibrates inside the range at both corners, and the worst seed (79, about -33 mV at the summing
node) needs code -26 of -32 on one slicer at ss_cold. The sigma misses the 10 mV that the plan sets for the
summing node by about half again. With ten seeds the sigma itself is known to about ±24%.

A first version drove each line through a fixed 50 ohm. At ss, with the termination at 1.2 times 25 + 25 ohm,
that left the termination's tap 8 mV below vref, and the ten offsets at ss_cold had a mean of -11 mV. The
source resistance stands for the transmitter's on-die resistors, so it now scales with res_scale, and the mean
at ss_cold is -3 mV, a shift that matches 8 mV through the input stage and the through path.

## Run time

Each deck holds about 1400 devices. A cold start needs gmin stepping, so four starts are solved once, on the
first seed, with every trim at 0, -1, +31 and -32. Every later deck starts from these, with each trim bit's nodes
taken from the start in that bit's state. The two ends also give the trim range. The transient limit is 2 ps,
and a deck that stalls there is run again at 1 ps. The 60 calibration decks are most of the time.

## Not done

- The offset is taken at DC. The slicers' kickback at the summing node moves each slicer's effective threshold,
  and that part shows only in the calibration codes.
- The trim range is taken from the first seed's DAC outputs, not from each seed's.
- Corners other than the two in the table were not run.
