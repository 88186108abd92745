# Run time of the seeded benches

The seeded tap_weight and slicer_offset benches took 14 to 21 CPU minutes a corner, and on a busy machine a
clean-clone CI run timed out on every corner of tap_weight and on one of slicer_offset. Both benches are rebuilt
so that they check exactly what they checked before, with the same seeds, codes and resolutions, in less time.
Every figure below comes from the schematic.

## Where the time went

Both benches spent most of their time finding operating points from a cold start. ngspice needs dynamic gmin
stepping for these decks, which costs 300 to 450 Newton steps, against about four for a point that starts next
to its solution.

- tap_weight found a fresh operating point for every code of every run (63 codes, nominal and ten seeds, so 693
  of them) and then swept the 14 input steps from there. The fresh starts were three quarters of the run.
- In a tap slice that turns off, the tail, pair source and pair drain nodes are held only by leakage and move by
  about 0.3 V. Newton fails there from the last code's solution, even when the code is ramped in 30 steps, so a
  DC sweep across codes falls back to gmin stepping at every change of code.
- The slicer deck holds 40 slicers with their DACs (about 4000 devices), and its operating point took 10 to 15 s
  of each 35 s deck, for 21 decks. A data slicer alone converges directly, while an error slicer's DACs alone
  already need gmin stepping.

## What changed

tap_weight:

- Two operating points are found from a cold start, once a run: every slice off (code 0) and every slice on
  (code 31).
- Each code then has its own deck. Every run in it (nominal, then the ten seeds) starts from a `.nodeset` of every
  circuit node, taken slice by slice from the reference in that slice's state. The operating point then converges
  in a few Newton steps with no gmin stepping, and the 14 input steps follow as before.
- The 64 decks replace 693 cold starts. The references are nominal, and a seed's mismatch moves its solution by
  millivolts, which the start absorbs.

slicer_offset:

- One deck from a cold start holds reference units: a data slicer at trim 0, at trim -1 (every bit set) and at
  +31, an error slicer at trim 0, and the nominal DAC units. Every later deck starts each unit from these, with
  each trim bit's own nodes taken from the reference in that bit's state and refp and refn interpolated in code.
  The latches start balanced, as a cold start leaves them, because a latch pushed to one side with the rest of
  the unit balanced does not converge.
- The trimmed search starts from a bracket of ±4 mV (two trim steps each side of the window that calibration
  leaves) in six steps, the same 0.125 mV resolution as the old ±16 mV bracket in eight. A slicer that does not
  flip inside ±4 mV is searched again over ±16 mV, so it is printed rather than lost.
- The bench now also prints the trim and level step and span at the corner, from nominal units at trim codes
  -32, -1, 0, +1 and +31, level 0 and 127 at trim 0, and level 127 at trim +31. These are the figures that the
  design review asks of this bench at every corner. The nominal units have decks of their own (a coarse search
  of seven steps, then a fine one of six). In a first version they sat in the seeded decks, and the seeded
  thresholds moved by up to 0.6 mV, because every unit loads the one clock net through its 10 ohm source, so
  the seeded decks hold exactly the 40 slicers they held before.
- The time step limit stays at 1 ps. With a 2 ps limit one reference deck stopped with "timestep too small" on
  the clock node.

## Figures

CPU time is the user time of the bench and its ngspice runs, from `time` or from the rusage of a wrapper that
ran the bench with signoff's environment. The machine was shared (load average 6 to 7 on 8 cores) for every
run, so the times carry some spread. Before and after use the same frozen leaf-cell netlist, the one signoff
handed to the tt runs at the start.

| bench, corner | before | after | figures |
|---|---|---|---|
| tap_weight, tt | 1066 s | 264 s (+26 s system) | identical, every printed line |
| tap_weight, ss_hot | 1272 s | 238 s (+25 s system) | identical except one seed's smallest_step_lsb, 0.623 against 0.624 |
| slicer_offset, tt | 856 s | 410 s | see below |
| slicer_offset, ss_hot | 851 s | 368 s | see below |

Runs: before at tt, `signoff sim signoff/plux.toml tap_weight --corner tt` and the same for slicer_offset; before
at ss_hot, the previous scripts by hand on the same netlist; after, the new scripts by hand on the same netlist,
with signoff's header and environment. On the current cells (through gain 2.0 at tt), `signoff sim
signoff/plux.toml tap_weight` took 179 s of user and 21 s of system time at tt and 156 s and 20 s at ss_hot,
and slicer_offset took 381 s at tt and 376 s at ss_hot.

The tap_weight weights of the warm starts agree with the cold starts to about 1e-6 of through, far below the four
decimals that are printed. The system time of the new tap_weight comes from its 64 ngspice processes.

The slicer_offset figures agree only to the repeatability of a decision near its threshold, which is 0.6 to
0.9 mV and not the 0.125 mV step of the search. The first untrimmed deck has every input at 0 mV in both
versions, and one slicer (seed 15, data), whose threshold lies within 0.6 mV of zero, decides the other way.
Later decks test the same inputs on most slicers, and marginal decisions differ there too, so the old and new
untrimmed offsets end one 1.25 mV step apart on 7 of the 40 slicers at tt. The decks differ in their
`.nodeset` lines and in the order the netlists are read, which is enough to move a decision that close to
its threshold. A slicer whose threshold lies within that band of a trim boundary can take the neighbouring
code, so calibration codes differ by one on 7 of the 40 slicers and their trimmed offsets by up to 2.75 mV. At
the same code, trimmed offsets differ by at most 0.63 mV. At ss_hot one code differs, three untrimmed offsets
are a step apart, and trimmed offsets at the same code differ by at most 0.88 mV.

| slicer_offset figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| trimmed_offset_mv, largest of 40 | 2.188 | 3.062 | 3.312 | 2.562 |
| untrimmed_offset_max_mv | 23.125 | 23.125 | 24.375 | 24.375 |
| seeds | 20 | 20 | 20 | 20 |
| trim_step_mv | | 2.076 | | 2.245 |
| trim span, negative / positive | | -66.43 / +64.35 mV | | -70.94 / +70.48 mV |
| level_step_mv | | 2.617 | | 2.790 |
| level_with_trim_mv | | 387.08 | | 403.71 |

The trim and level figures at tt match the slicer note's bisection on one slicer (2.078 mV, -66.7 to +64.2 mV,
2.631 mV, 388 mV) within its resolution.

## Not done

- tap_weight is near four CPU minutes a corner on this machine, just above it under load. Its floor is the 14
  input steps of every code of every run (9700 points at about four Newton steps each).
- slicer_offset stays at six to seven CPU minutes a corner, because every one of its 19 seeded decks runs 220 ps
  of 4000 devices at a 1 ps step. Reading the first decision would halve that, but the first decision after the
  operating point starts from a balanced latch and its threshold moves with the time step (note "Threshold
  memory on refp and refn").
- slicer_offset keeps the 300 ohm source resistor without res_scale and has no wire load on the slicer inputs,
  as before. Every bench resistor should scale with res_scale and the summing node carries 2 fF of wire, and
  both move the thresholds, so they will come as their own change with a before-and-after run.

## Benches in a whole run

Wall time of each bench and corner in one `signoff run` on 8 cores with eight jobs at once (from the run
folders' file times, schematic, after the change to the through path):

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| canceller | 1265 s | 1818 s | 1234 s | 1301 s |
| lane | 1179 s | 1342 s | 1145 s | 1170 s |
| slicer_offset | 649 s | 659 s | 663 s | 620 s |
| model | 380 s | 321 s | 353 s | 381 s |
| tap_weight | 328 s | 312 s | 329 s | 343 s |
| delay_stage | 78 s | 78 s | 72 s | 75 s |

The canceller at ss_hot takes 30 minutes of wall time on a loaded machine, and the lane 22 minutes, so both
would fail signoff's default 30-minute limit on a busier machine. Their limit is raised to 45 minutes in the
configuration while their run time stays open. Both repeat the characterisation (about 6 minutes) that the model
bench also makes, because benches share no results, and the canceller runs its four decks one after another.
