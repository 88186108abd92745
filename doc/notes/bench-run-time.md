# Bench run time

## Seeded benches

The seeded tap_weight and slicer_offset benches took 14 to 21 CPU minutes a corner, and on a busy machine a
clean-clone CI run timed out on every corner of tap_weight and on one of slicer_offset. Both benches are rebuilt
so that they check exactly what they checked before, with the same seeds, codes and resolutions, in less time.
Every figure below comes from the schematic.

### Where the time went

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

### What changed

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

### Figures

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

### Not done

- tap_weight is near four CPU minutes a corner on this machine, just above it under load. Its floor is the 14
  input steps of every code of every run (9700 points at about four Newton steps each).
- slicer_offset stayed at six to seven CPU minutes a corner, because every one of its 19 seeded decks runs 220 ps
  of 4000 devices at a 1 ps step. The first decision after the operating point started from a balanced latch,
  and its threshold moved with the time step (note "Threshold memory on refp and refn").

The slicer_offset source and a first-decision read from a set latch came later (next section).

## Slicer offset bench

### Source

In the slice the four slicers sit on the summing node. sum_fold drives it through its 1220 Ω load resistors, and
each side carries 2 fF of canceller-crossing wire. The bench drove every slicer from 300 Ω, not scaled by
res_scale, with no wire. Each input is now driven from the node's common mode (0.28 V), plus or minus half the
input, through 1220 Ω × res_scale, with 2 fF × wire_scale to ground. The node's 30 kΩ common-mode sense resistors
and the common-gate drains lower its differential impedance by about 4 %, which is left out.

The other three slicers on the node are not in the deck. As a check, three nominal slicers held in reset were
placed on the inputs of eight seeded units (seeds 1 to 4, data and error) in a hand deck at tt, and the
thresholds moved by at most 0.125 mV, the resolution of that search, with a mean of +0.016 mV. Their clocked
kickback is a lane impairment, which the canceller bench reports as kickback_mv.

Before and after the source change, same read and searches, `signoff sim signoff/plux.toml slicer_offset
--corner C` on the schematic. CPU time is the user time of the command. The machine was shared (load average
about 9 on 8 cores for every run but the first, which started on an idle machine), so the times carry a large
spread.

| figure | tt, 300 Ω | tt, 1220 Ω | ss_hot, 300 Ω | ss_hot, 1220 Ω |
|---|---|---|---|---|
| CPU time | 621 s | 753 s | 559 s | 654 s |
| trimmed_offset_max_mv | 1.938 | 2.188 | 2.312 | 3.062 |
| untrimmed_offset_max_mv | 23.125 | 23.125 | 24.375 | 24.375 |
| seeds | 20 | 20 | 20 | 20 |
| offset_code0_mv | -0.303 | 0.186 | -0.342 | -0.342 |
| trim_step_mv | 2.085 | 2.156 | 2.258 | 2.337 |
| trim_step_near_zero_mv | 1.970 | 2.390 | 2.240 | 2.631 |
| trim_span_negative_mv / positive | -66.70 / +64.64 | -69.34 / +66.48 | -71.59 / +70.68 | -74.15 / +73.11 |
| level_step_mv | 2.668 | 2.916 | 2.833 | 3.071 |
| level_span_mv | 338.82 | 370.31 | 359.74 | 390.07 |
| level_with_trim_mv | 394.95 | 434.59 | 409.49 | 447.20 |

At tt the untrimmed offsets of 8 of the 40 slicers moved by one 1.25 mV step (mean -0.06 mV) and 4 calibration
codes by one, which lies within the spread of a decision near its threshold (Seeded benches, Figures). The DAC
figures move because the decision's kickback now reaches the inputs through 1220 Ω in place of 300 Ω, and the
note "Slicer kickback at the summing node" found part of the level step to be kickback through the source. The
trim step rises by 3 % and the level step by 9 % at tt. The level step is 3.071 mV at ss_hot, above the 3.0 mV
that the level DAC is held to at every corner, so its unit current would have to come down by 3 to 5 %.

### Run time

With the source above, `signoff sim signoff/plux.toml slicer_offset --corner tt` took 753 CPU s on a loaded
machine. Nine tenths of it went into the 19 seeded decks (7 untrimmed, 6 calibration and 6 trimmed), each with 40
slicers and their DACs (about 3400 devices, three quarters of them in the DACs). With ngspice's accounting, one
untrimmed deck at tt took 28 s on an idle machine, 4.5 s of it for the operating point and 23.5 s for 251 time
points at the 1 ps limit (about 2.9 Newton iterations each). The transient ran to the second decision, 224 ps,
because the first decision started from a balanced latch.

#### Decision memory

A hand deck of eight seeded units (seeds 1 to 4, data and error, trim code 0, tt, the 1220 Ω source, schematic,
built with the bench's own functions in build/slb/exp) was searched to 0.125 mV over ±32 mV in each of six ways. The first decision can be read when the latch starts from a set
state (an `.ic` on q and qb at the operating point) instead of from a balanced one.

| unit | second decision | second, units reversed | second, first edge at 10 ps | first, latch low | first, latch high | first, latch high, 0.5 ps |
|---|---|---|---|---|---|---|
| seed 1 data | -1.438 | -1.438 | -1.438 | -1.812 | -1.312 | -1.312 |
| seed 1 error | +5.812 | +6.062 | +6.062 | +5.188 | +5.812 | +5.812 |
| seed 2 data | +12.688 | +12.688 | +13.188 | +12.562 | +13.062 | +12.938 |
| seed 2 error | +5.188 | +4.938 | +5.438 | +5.062 | +5.562 | +5.562 |
| seed 3 data | -2.812 | -2.812 | -2.312 | -2.438 | -1.938 | -2.062 |
| seed 3 error | +20.688 | +21.062 | +21.188 | +20.812 | +21.312 | +21.312 |
| seed 4 data | +6.562 | +6.438 | +6.812 | +6.312 | +6.938 | +6.688 |
| seed 4 error | -8.812 | -8.812 | -8.312 | -8.812 | -8.312 | -8.188 |

Thresholds in mV. What the table shows:

- A decision remembers the one before it. After a high decision the threshold is 0.50 to 0.63 mV higher than
  after a low one, on every unit. The state of sr_latch (and the gate load on q) sets it, because nothing else
  differs between the two columns.
- The first decision from a set latch hardly moves with the time step, by at most 0.25 mV (two search steps)
  at 0.5 ps.
- The second decision is not a clean figure. Near its threshold the first decision goes either way and sets the
  second one's threshold, so the second decision need not be monotonic in the input, and a bisection can land on
  either side of the memory. Reversing the units in the deck moved it by up to 0.37 mV, and moving the first clock edge
  from 30 to 10 ps by +0.34 mV on average. The mean of the two set-latch thresholds lies 0.14 mV above it on
  average.

In the lane a slicer's last decision is random data, so its threshold averages to the mean of the two set-latch
thresholds, with ±0.25 mV of memory around it. The note "Threshold memory on refp and refn" covers the
memory.

#### What changed

- Every deck reads the first decision, 77.5 ps after the start (first clock edge at 10 ps), in place of the second
  at 223.5 ps. At the operating point the slicers are in reset and every latch holds a set state.
- The start is composed as before from reference units, which are now solved once for each latch state, from a
  cold start with the latches held by `.ic`. A warm start carries the latch in its `.nodeset` lines, because an
  operating point held by `.ic` took 11.7 s in place of 4.6 s (one calibration deck at tt). Every deck checks
  that each latch of its initial solution is in the set state and stops if one is not.
- The trimmed offset is the mean of two searches, one with every latch set high and one with every latch set low.
  The nominal DAC units are searched the same way (both decks of 8 units). Calibration and the untrimmed search run
  with the latches set low.
- Calibration runs first. The untrimmed search starts from a 10 mV bracket around -(code + 1/2) trim steps, with
  the trim step of the nominal units at the corner, on the 1.25 mV grid of the search over ±80 mV, so it takes
  three steps instead of seven at the same resolution. A unit outside its bracket is searched again over ±80 mV.
  On the tt run before this change, the untrimmed offsets lay within -2.5 to +2.1 mV of that estimate.
- The trimmed search starts from -3 to +1 mV in five steps, in place of ±4 mV in six, at the same 0.125 mV. A unit
  outside is searched again over ±16 mV as before.

The seeded decks go from 19 of 224 ps to 18 of 77.5 ps (6 calibration, 3 untrimmed, 5 and 5 trimmed), and the DAC
decks from 13 to 26, with two reference decks in place of one. The seeds, slicers, nominal DAC codes,
resolutions and the 1 ps limit are unchanged. The read is the one change to what a threshold means. The trimmed
offset is now the mean over the latch state, where the old second decision fell anywhere inside the memory.

#### Figures

Before is the source change above (second decision), after is this change, both from `signoff sim
signoff/plux.toml slicer_offset --corner C` on the schematic with the machine loaded (load average 7 to 9 on 8
cores). Unit time points are the transient points of every deck times the slicer units in it, which does not
depend on the load.

| figure | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| CPU time (user) | 753 s | 363 s | 654 s | 385 s |
| decks | 33 | 47 | 33 | 47 |
| unit time points | 219876 | 94240 | 219876 | 94240 |
| trimmed_offset_max_mv | 2.188 | 2.438 | 3.062 | 2.125 |
| untrimmed_offset_max_mv | 23.125 | 24.375 | 24.375 | 24.375 |
| seeds | 20 | 20 | 20 | 20 |
| offset_code0_mv | 0.186 | -0.029 | -0.342 | -0.029 |
| trim_step_mv | 2.156 | 2.166 | 2.337 | 2.338 |
| trim_step_near_zero_mv | 2.390 | 2.150 | 2.631 | 2.320 |
| trim_span_negative_mv / positive | -69.34 / +66.48 | -69.33 / +67.11 | -74.15 / +73.11 | -74.83 / +72.43 |
| level_step_mv | 2.916 | 2.924 | 3.071 | 3.048 |
| level_span_mv | 370.31 | 371.33 | 390.07 | 387.11 |
| level_with_trim_mv | 434.59 | 435.19 | 447.20 | 442.87 |
| memory, after a high less after a low decision | | 0.37 to 0.63 mV | | 0.62 to 0.75 mV |

The CPU time falls by 52 % at tt and 41 % at ss_hot, and the unit time points by 57 %. A hand run of this
change with signoff's header and netlist, made at tt while the run before it was running, took 373 s against
its 753 s. No slicer left its bracket at either corner, so no wide search ran.

The seeded figures agree to the memory and the spread of a decision near its threshold. At tt, 10 untrimmed
offsets are one 1.25 mV step apart and 4 calibration codes differ by one. At the same code the trimmed offsets
differ by -0.50 to +0.75 mV (mean +0.04 mV). At ss_hot, 15 untrimmed offsets are a step apart, 10 codes differ by
one (calibration now decides after a low decision), and trimmed offsets at the same code differ by -0.44 to
+0.44 mV (mean -0.12 mV). The trim and level steps agree within 0.03 mV and the spans within 1 %. The step near
zero moves most, because it came from single second-decision thresholds at codes -1 and +1, and it now lies
within 0.02 mV of the mean step.

Every corner after this change, `signoff sim signoff/plux.toml slicer_offset --corner C` on the schematic, one
after another on the loaded machine:

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| CPU time (user) | 363 s | 385 s | 343 s | 343 s | |
| trimmed_offset_max_mv | 2.438 | 2.125 | 1.812 | 2.062 | at most 10 |
| untrimmed_offset_max_mv | 24.375 | 24.375 | 25.625 | 23.125 | |
| trim code, range over 40 | -10 to +11 | -9 to +10 | -11 to +12 | -9 to +11 | -32 to +31 |
| seeds | 20 | 20 | 20 | 20 | at least 20 |
| offset_code0_mv | -0.029 | -0.029 | -0.029 | -0.029 | |
| trim_step_mv | 2.166 | 2.338 | 2.069 | 2.181 | at most 3 |
| trim_step_near_zero_mv | 2.150 | 2.320 | 2.060 | 2.185 | |
| trim_span_negative_mv / positive | -69.33 / +67.11 | -74.83 / +72.43 | -66.22 / +64.14 | -69.81 / +67.58 | at least ±40 |
| level_step_mv | 2.924 | 3.048 | 2.891 | 2.892 | 2.0 to 3.0 |
| level_span_mv | 371.33 | 387.11 | 367.21 | 367.25 | |
| level_with_trim_mv | 435.19 | 442.87 | 429.48 | 433.74 | at least 190 |
| memory, after a high less after a low decision | 0.37 to 0.63 mV | 0.62 to 0.75 mV | 0.37 to 0.50 mV | 0.37 to 0.50 mV | |

No slicer left its bracket at any corner. The nominal unit at trim code 0 lands in the same 0.06 mV cell of its
fine search at every corner, because with no mismatch its two latch states sit almost symmetrically about zero.
The level step is above 3.0 mV at ss_hot and within 0.11 mV of it elsewhere, which the source change brought
(Source, above).

#### Tried and not taken

- A staircase of input levels in one deck, one decision a clock cycle. A deck costs about 4.5 s of operating point
  and 0.1 s for each picosecond of transient, and k probes in one deck give log2(k + 1) bits for 125 ps each, so
  two or three probes a deck cost as much per bit as a bisection. With the memory above, each probe's threshold
  would also depend on the decision before it.
- The second decision with the first clock edge at 10 ps, which moved the thresholds (table above).
- Three other slicers on the node in every deck, which would add about 30 % to each deck for at most one search
  step (Source, above).
- The first decision with both latch states in one deck of 80 units. Every unit loads the one clock net through
  its 10 Ω source, and the nominal units once moved the seeded thresholds by 0.6 mV that way.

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
configuration. Both repeat the characterisation (about 6 minutes) that the model bench also makes, because
benches share no results. The next section covers what was done about it.


## Canceller and lane

The canceller and lane benches both run `bench/link.py`, which characterises the blocks at the corner, trains the
controllers on the link model, and then runs the bench's own decks: the four canceller decks or the lane deck.
The model bench makes the same characterisation and stops after training. Nothing is shared between the three.

### Where the time went

Runs of `signoff sim signoff/plux.toml BENCH --corner C` on the previous commit, with one worker, so every deck
ran after the one before. A step's time is the wall time between its netlist and its log in the run folder. The
machine was shared (load average 6 to 8 on 8 cores), so every figure carries some spread.

| step | canceller, tt | lane, tt | canceller, ss_hot | lane, ss_hot |
|---|---|---|---|---|
| pad levels | 3 s | 3 s | 3 s | 3 s |
| lone-bit decks, four | 161 s | 162 s | 137 s | 134 s |
| superposition check | 45 s | 41 s | 57 s | 51 s |
| timing | 66 s | 53 s | 62 s | 47 s |
| clock delay | 65 s | 76 s | 24 s | 34 s |
| slicers, seven decks | 36 s | 39 s | 29 s | 35 s |
| tap weight | 12 s | 11 s | 8 s | 13 s |
| characterisation in all | 390 s | 386 s | 320 s | 317 s |
| training | 1 s | 1 s | 1 s | 3 s |
| canceller decks (zero active, zero quiet, trained active, trained quiet) | 193, 170, 149, 163 s | | 335, 459, 356, 173 s | |
| lane deck | | 583 s | | 890 s |
| whole command, wall / CPU | 1067 / 1043 s | 970 / 949 s | 1645 / 1532 s | 1211 / 1103 s |

Three things stand out besides the decks' own transients:

- The timing deck spends 7 to 20 s (16 s at tt) in dynamic and then true gmin stepping, which fail at every
  corner, before source stepping finds its operating point in 1 to 12 s.
- The clock-delay deck spends about 40 s of its 65 s at tt on its operating point in gmin stepping. Source
  stepping finds it in 3 s at tt and ss_hot but fails at ss_cold and ff_cold, and KLU changes the deck's results
  (see below), so the deck is left as it is.
- At ss_hot, the lane deck and three of the four canceller decks have no DC operating point. Source stepping
  fails, and the supply ramp with its 20 ns rest at 5 ps steps adds 2.5 to 5 minutes to each of them. The fourth
  canceller deck (trained, quiet) converged by source stepping in this run.

### What changed

- The model, canceller and lane benches run with two workers (`PLUX_WORKERS=2` in the configuration). The
  characterisation runs two decks at a time and the canceller runs its four decks two at a time.
- The characterisation starts its longest decks first, and the tap-weight deck follows the first lone-bit deck
  directly, because it needs only that run's common modes. The two workers then end within a few seconds of
  each other.
- The timing deck skips gmin stepping (`gminsteps=0`). If its operating point still fails, it is run again with
  gmin stepping, so a netlist on which source stepping fails costs one failed attempt and is not lost.
- Every deck and every bench step writes its wall and CPU time to `run_times.txt` in its folder. The file is
  never printed, because signoff would judge its lines as figures.

The decks, their step limits and tolerances are unchanged, and every printed figure of the four runs below is
the same, to the last digit, as in the run before the change.

### Figures

Before: the runs above. After: the same commands on this commit, two workers. The machine was shared for all of
them, with a load average of 7 to 9 during the runs after the change.

| bench, corner | before, wall / CPU | after, wall / CPU | characterisation, wall after | figures |
|---|---|---|---|---|
| canceller, tt | 1067 / 1043 s | 508 / 980 s | 166 s | identical |
| lane, tt | 970 / 949 s | 883 / 922 s | 275 s | identical |
| canceller, ss_hot | 1645 / 1532 s | 984 / 1533 s | 246 s | identical |
| lane, ss_hot | 1211 / 1103 s | 960 / 1047 s | 148 s | identical |

The wall time of the canceller falls by 40 to 52 %. That of the lane falls by 9 % at tt and 21 % at ss_hot,
all of it in the characterisation, because the lane deck runs alone. The CPU time falls by 3 to 6 %, and not at
all for the canceller at ss_hot. Of that, the timing deck saves about 17 CPU s at tt, and the rest lies within the
spread of a shared machine. The model bench, which is the characterisation and the training alone, took 214 s
of wall time and 341 CPU s at tt after the change.

### Tried and not taken

We accept no run-time change that moves a figure by more than 0.2 dB, 0.5 mV or 1 %.

- KLU on the clock-delay deck cut it from 58 to 17 CPU s at tt with the delays equal to 1 fs. The last printed
  digit of the code-32 delay moved (336.990 to 336.991 ps), and with it the sample time of clock codes 32 to 63
  by 1 fs. Training on that file ended on tap5 = -2 instead of -3, the model's vertical opening moved from
  143.97 to 146.33 mV and the canceller's xtalk_reduction_db from 8.45 to 10.62 dB at tt (`signoff sim
  signoff/plux.toml canceller --corner tt` with KLU in the clock-delay deck). The trained codes, and with them
  the crosstalk_reduction row, are not stable against a femtosecond of numerical noise in the characterisation.
  A run-time change to a characterisation deck must therefore leave its results equal to the last digit, which
  rules out every solver or step change there.
- A 3 ps step limit in place of 2 ps on the four canceller decks at tt (hand runs of the decks of the tt run
  above) gave 26 % fewer time points and about 17 % less time, and moved the figures:

  | figure | 2 ps | 3 ps |
  |---|---|---|
  | xtalk_reduction_db | 8.453 | 8.605 |
  | xtalk_peak_trained_high_mv | 13.841 | 13.596 |
  | sampled_reduction_db | 0.369 | 0.774 |
  | kickback_mv | 5.093 | 4.938 |

  The lane deck at 3 ps was not run to the end.
- A 4 ps limit on a lone-bit deck moved the summing node by up to 1.6 mV of its 205 mV pulse.
- A supply ramp with 10, 20 or 50 ps steps in place of 5 ps stops with "timestep too small" at its start on the
  canceller deck at ss_hot.
- A shorter rest after the ramp was not run. With the tap bias settling at a time constant of about 2.3 ns
  (note on the lane operating point at ss_hot), a 10 ns rest would leave nbias about 5 mV low.
- KLU on the slicer decks saves about 1 s a deck and flipped one decision at its threshold, so slicer_offset,
  whose decisions near threshold move with any change of deck, was left as it is.

### In a whole run

signoff hands each bench command one core of its pool, and the pool is as large as the machine (eight cores),
so eight benches run at once. The specification's rows put the four lane and four canceller runs first, so they
start together. With two workers they hold up to 16 processes on 8 cores while they characterise, and 12 after
that, so while the machine is full each process runs at one half to two thirds of a core. The canceller's second
worker then takes its share from the lanes, whose deck is single-threaded. The workers pay off once the shorter
benches leave cores idle near the end of a run, and in every run of a single bench. More workers would only
deepen the oversubscription at the start.

A whole run is bound by its total CPU time. The wall times in the whole-run table above add up to about 4.5
core-hours (34 minutes on eight cores) before the smaller benches, and this change cuts little of it, so CI stays
above its 30-minute aim. In the last whole run the canceller at ss_hot took 1818 s and the lane 1342 s with one
process each. With the shares above, the canceller should now take 19 to 26 minutes there, and the lane, which
gives up part of its core to the canceller's second worker, 23 to 30 minutes. Neither is far inside signoff's 30
minutes, so both keep their 45-minute limit. No whole run was made.


## Block benches

The block benches (delay_stage, rx_input, tap_weight and slicer_offset) run at every corner in CI, and rx_input
runs a second time with the passives at 0.8 for the row rx_gain_match_fast_passives. Together they cost about
2,700 CPU s a run against the 1,600 that the Plux architecture gives them (Budgets). The changes below keep every
deck that makes a figure as it was, or change only what a deck stores and which brackets a search starts from.
Every printed figure of the runs below is the same as before the change, to the last digit. Every figure is from
the schematic.

### Where the time went

Deck times are from the run folders of `signoff sim signoff/plux.toml BENCH --corner tt` on commit 625feee. The
split inside a deck is ngspice's own accounting (`.options acct` and `rusage`) on copies of those decks.

- delay_stage ran three decks of about 45 CPU s. The first two only find the output common mode of the stages,
  which the bench reads from the `op` at the end of the deck, but they also ran the AC analysis and the 1 ns
  transient at 0.5 ps.
- tap_weight runs 64 decks of about 7 CPU s, one for each code, each with the nominal run and ten seeds. A run is
  one operating point from the `.nodeset` start (5 Newton iterations) and 14 sweep points at 4.3 iterations each.
  A point whose inputs do not move takes 2. The operating points take about 30 % of a deck, and 41 % of an
  operating point is ngspice's nodeset handling, which looks up every node of the matrix for each of the 447
  nodeset nodes in every iteration that holds them. Storing every node at every sweep point, where the bench
  writes two, cost about 0.3 s of system time a deck (42,000 page faults).
- slicer_offset ran 47 decks: two reference decks, 19 seeded decks of 40 units at about 20 CPU s each, and 26 DAC
  decks of 10 units at about 3.7 CPU s. In a seeded deck (trimmed_low4: 305 Newton iterations, 95 time points) the
  operating point takes 5.5 to 6.3 s of 17 to 22 s. About half of that is the nodeset handling above, on 2,386
  nodes, and about a third is the reordering of the sparse matrix (2.0 to 2.3 s a deck). The 77.5 ps transient
  takes the rest, at about 3 iterations a time point.
- rx_input runs one deck of about 8 CPU s, and 85 % of it is the DC sweep (2,700 points at 2.1 Newton iterations
  each). The AC analyses take about 1 s.

### What changed

- delay_stage: the two common-mode passes are decks with the same circuit that run `op` and print the stage
  output alone. They print the same common mode as the full deck, all ten digits at tt and ss_hot, and the
  measuring deck is the same text as before.
- tap_weight: the code decks keep only v(sump) and v(sumn) (`.save`). The data files of all eleven runs are the
  same, byte for byte, at tt and ss_hot.
- slicer_offset: the searches after a low decision now run first, and the searches after a high decision start
  from them. Their decks are the decks they were. After a high decision the threshold lies 0.37 to 0.75 mV above
  the one after a low decision on every seeded unit at tt and ss_hot (Slicer offset bench, Decision memory).
  - The trimmed search after a high decision starts from the 1 mV above the cell found after a low decision, in
    three steps instead of five. A unit outside it is searched again over ±16 mV, as before.
  - The coarse search of the nominal DAC units after a high decision covers four coarse cells centred on the
    cell found after a low decision, in two steps instead of seven. A coarse cell is at least 1.25 mV, above the
    memory, so the threshold lies in the middle two. If any unit ends outside them, every unit is searched again
    over its whole bracket.

  Both brackets lie on the grid of the search they replace, so a unit ends in the same cell as long as its
  decisions do not change. The seeded decks go from 19 to 17 and the DAC decks from 26 to 21. No unit left
  either bracket at tt or ss_hot.

### Figures

CPU time is the user and system time of `signoff sim signoff/plux.toml BENCH --corner C` on the schematic, before
on commit 625feee and after on this change. The machine was shared (load average 4 to 20 on 8 cores), so the
times carry a spread of about 15 %. The rows marked "together" ran before and after at the same time.

| bench, corner | CPU before | CPU after | decks before / after | figures |
|---|---|---|---|---|
| delay_stage, tt | 140.8 s | 45.4 s | 3 / 3 | identical |
| delay_stage, ss_hot, together | 108.0 s | 32.2 s | 3 / 3 | identical |
| tap_weight, tt | 479.3 s | 449.2 s | 65 / 65 | identical, every data file |
| tap_weight, ss_hot, together | 442.6 s | 397.1 s | 65 / 65 | identical, every data file |
| slicer_offset, tt | 503.1 s | 407.2 s | 47 / 40 | identical, every unit's line |
| slicer_offset, tt, together | 475.3 s | 441.1 s | 47 / 40 | identical, every unit's line |
| slicer_offset, ss_hot | 459.5 s | 448.1 s | 47 / 40 | identical, every unit's line |
| rx_input, tt, both runs | 18.7 s | unchanged | 2 / 2 | |

| figure | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| stage_delay_ps | 29.67 to 29.96 | 29.67 to 29.96 | 41.04 to 41.65 | 41.04 to 41.65 |
| stage_gain | 1.0031 | 1.0031 | 1.0152 | 1.0152 |
| reach_positive, nominal and ten seeds | 0.4543 to 0.4567 | 0.4543 to 0.4567 | 0.454 to 0.4569 | 0.454 to 0.4569 |
| smallest_step_lsb | 0.892 to 0.999 | 0.892 to 0.999 | 0.842 to 0.998 | 0.842 to 0.998 |
| through_gain | 2.182 | 2.182 | 1.585 | 1.585 |
| trimmed_offset_max_mv | 2.438 | 2.438 | 2.125 | 2.125 |
| untrimmed_offset_max_mv | 24.375 | 24.375 | 24.375 | 24.375 |
| trim_step_mv | 2.166 | 2.166 | 2.338 | 2.338 |
| level_step_negative_mv | 2.667 | 2.667 | 2.837 | 2.837 |
| level_with_trim_negative_mv | -411.11 | -411.11 | -425.29 | -425.29 |

Every other printed figure is the same as well. The spread of a shared machine is larger than the slicer_offset
change, whose unchanged decks took 10 % less time in one pair of runs and 8 % more in another. Its saving is best
read from the decks it leaves out, 2 seeded and 5 DAC decks, which took 50 to 58 CPU s in the runs before the
change, about 11 % of the bench.

### Tried and not taken

- Fewer nodesets on a seeded slicer deck. Without the nodes inside the trim and level DACs (686 of 2,386 left),
  the DC search fell back to gmin stepping and took 534 iterations and 96 CPU s in place of 305 and about 20.
  With the top-level nodes alone it took 545 iterations.
- tap_weight runs after the first without nodesets. Each took about 430 iterations, because the DC search of a
  run starts cold and not from the solution that the run before it left.
- reltol 1e-3 in place of 1e-4 in the tap decks, which gave 725 iterations in place of 727.
- Plain voltage sources for the tap code nets in place of the behavioural sources. The time did not change and
  the summing nodes moved by up to 1e-7 V.
- KLU on a seeded slicer deck (trimmed_low4 at tt). The reordering fell from 2 s to 0.02 s, but the load time
  rose, and the deck took 1.2 to 3.6 s less. Its 40 decisions were the same, but KLU has flipped a decision at its
  threshold before (Canceller and lane, Tried and not taken).
- A read before 77.5 ps. In the two last trimmed decks at tt, every latch output had crossed VDD/2 for good by
  61.5 ps. A read at 67.5 ps would save about 11 of the 95 time points, but a unit closer to its threshold
  resolves later, and the read would move.
- A malloc trim threshold for ngspice (GLIBC_TUNABLES), which cut the system time of a tap deck as far as
  `.save` did. `.save` lives in the deck and was taken.
- The mismatch library left out of the DAC and reference decks. It costs 0.04 s of parsing a deck.
- A narrower untrimmed bracket from the trimmed threshold and the trim step. The untrimmed offsets lay from -1.9
  to +2.0 mV around that estimate, no tighter than the present bracket allows.
- rx_input with `.save`, which gave the same data files and no time that could be measured. A sweep cut to the
  range that its figures use would save about a third of it, but would start the continuation elsewhere.

### Against the budget

At tt the four benches took about 1,140 CPU s before the change. They now take about 190 CPU s less (95 in
delay_stage, 30 to 45 in tap_weight and about 55 in slicer_offset), which is 17 %. Scaled to the 2,700 CPU s of
the budget table that is about 2,250, so the block benches remain about 650 CPU s above their 1,600. What is left
is Newton iterations that the figures need:

- tap_weight: 693 runs of one operating point and 14 sweep points, about 45,000 iterations at 6 to 8 ms each.
  The operating point of every run needs its nodesets, and the sweep points are twice the floor of a point that
  does not move.
- slicer_offset: 17 seeded decks, each an operating point of 40 units (about 6 s, half of it nodeset handling)
  and 95 time points at the 1 ps limit.

Going further changes decks. Candidates are KLU on the slicer decks, fewer units in each seeded deck (which
changes the load on the shared clock), and a transient that ends nearer the decision.

## Characterisation, lane and canceller

The model, canceller and lane benches each characterise the blocks at their corner before they train the
controllers, because benches share no results, so a CI run makes twelve characterisations. With the lane and
canceller decks they take most of the CPU time of CI. The changes below keep every deck's circuit, every bit that
a window sees and every solver setting. Figures are from the schematic.

### What changed

- Characterisation, lone-bit runs: each run ends 900 ps after the slot of its last bit in place of 1000 ps. The
  response window ends 849 ps after the bit's pad crossing, which falls 19 ps after the slot at tt and 23 ps at
  ss_hot, and a window that overruns its run raises. ngspice chooses its steps from the past alone, so every
  waveform is the same up to the new stop.
- Characterisation, first bit: every pulse, step and check run starts its first bit in slot 1 in place of
  slot 3. The quiet stretch before it still holds 100 ps.
- Characterisation, neighbour steps: the victim stays low in the step run, so the neighbours step one spacing
  earlier (slots 1 and 15) and the run ends 2025 ps after its start in place of about 3 ns.
- Characterisation, check run: the through gain is fitted on the first 16 bits as before, the superposition error
  is now taken on the 8 bits after them, which the fit never sees, and the run stops 20 ps after those. The
  sources still carry all 32 bits, so the steps up to the stop are those of the whole run and the fitted gain is
  the same to every digit. The superposition error used to span all 32 bits, the 16 fitted ones included.
- Lane deck, tail: the word compare reads each word half a word after its clk2g rise, where it read halfway to the
  next rise, which is the same instant. The last word then needs no next rise, and the run stops one UI after the
  last read (9.8125 ns in place of 10.1 ns). The waveform is the same to the new stop.
- Lane and canceller decks, start: three receiver nodes are held with `.ic` in the DC search, so the decks start
  from a DC solution at every corner (note on the lane operating point at ss_hot, Receiver holds for the DC
  search). This removes the 20 ns supply ramp at ss_hot and the fine ramp of the trained quiet canceller deck at
  ss_cold.

### Figures

Before is commit 625feee and after is this change, both from `signoff sim signoff/plux.toml BENCH --corner C` on
a shared machine (load average 4 to 13 on 8 cores, about 15 % spread on a deck's CPU time). The characterisation
figure is the `characterisation` line of the bench's run-time file.

| run | CPU before | CPU after |
|---|---|---|
| characterisation, tt | 562.7 s | 463.7 to 476.4 s |
| characterisation, ss_hot and ss_cold | 504.6 s (ss_hot) | 470.2 s (ss_hot), 494.7 s (ss_cold) |
| lane deck, tt (time points) | 892.0 s (6094) | 856.5 s (5927) |
| lane alone at ss_hot, hand run on the same codes | 1245 s | 790 s |
| start of the lane deck, ss_hot | 390 s (ramp) | 5.5 s (DC) |
| lane deck, ss_hot, in the bench | | 887.9 s |
| canceller decks, tt | 1101 s | 1059 s |
| canceller decks, ss_cold | 715 s of wall time for the trained quiet deck alone (whole run of 6a84a30) | 957 s for all four |
| canceller decks, ss_hot, trained active and quiet (hand runs) | 535 and 504 s | 277 and 222 s |

The hand runs at ss_hot are `python3 bench/lane.py --codes FILE` on commit 625feee with and without the holds,
because the bench was not run at ss_hot on that commit here.

| figure | tt before | tt after |
|---|---|---|
| trained codes (taps, trims, levels, clock) | 8 -7 -1 8 -7 -1, 5 -2 6 -4, 23 23, 42 | same |
| vertical_opening_mv (model) | 151.83 | 151.83 |
| prbs_through_gain | 0.962 | 0.962 |
| superposition_error_pct | 6.035 (32 bits, fitted ones included) | 3.635 (8 held-out bits) |
| lane errors, eye, energy, model error | 0 of 127, 170.96 mV, 1.1919 pJ/bit, 5.79 % | same |
| neighbour edges and offsets | 67 and 59, -0.0071 and -0.0027 UI | same |
| xtalk_reduction_db (low, high) | 14.838 (15.213, 14.838) | 14.839 (15.224, 14.839) |
| trained peak, low window | 7.349 mV | 7.341 mV |
| sampled_reduction_db, kickback_mv | 7.752, 4.484 | 7.753, 4.483 |

Every other printed figure is the same. The canceller's figures move by at most 0.011 dB and 0.008 mV, because
cml2cmos and the odd slicers now start in the state the holds give them, where the DC search without them left
them at their midpoint. At ss_hot the lane bench on this change printed the figures of the whole run of commit
6a84a30 to the last digit (0 errors, 60.69 mV, 0.9372 pJ/bit, model 25.29 % above, codes +5 -4 -1), and at
ss_cold the canceller gave 11.257 dB on the codes +6 -5 -1, against 11.36 dB in that run, whose trained quiet
deck started from the 2 ps ramp.

### Tried and not taken

- The clock-delay deck without gmin stepping in its first attempt. At tt and ss_hot it took 32 and 26 CPU s in
  place of 55 and 57, but the delays moved by 1 to 2 fs, and at ss_cold and ff_cold source stepping failed and
  the run went into the 30 ns supply ramp (stopped after 150 and 103 CPU s).
- A 3 ps step limit in the pulse, step and check runs. The bench took 17 % less, but tap_a0 moved by 0.82 mV, the
  victim by 0.47 mV and vertical_opening by 0.78 mV.
- A shorter timing run. Its phase is the mean over every even edge after 0.7 ns, and fewer edges move the sample
  time by up to 0.6 ps.
- The lane's lead-in one word shorter, with every sequence started a word later so that the window sees the same
  bits. The first eye bit then had no history before it, and the first eye samples moved by up to 19.1 mV, the
  next ten by up to 3.7 mV. At three of the four corners rx_div settles after a one-word lead-in (529 to 754 ps).
- One quiet canceller deck for both codes. The two quiet decks differ by 0.48 mV in the high window, and
  xtalk_reduction_db moved from 14.838 to 15.148 dB.
- A shorter canceller lead-in. The TX pipeline fills in 0.44 ns and the next 5 UI are history that the window's
  early peaks need (both low-window peaks fall within 0.25 ns of its start).
- A shorter supply-ramp rest with `.ic` values on the slow bias nodes. ngspice ignores `.ic` lines during the
  ramp, and after 3, 5 and 10 ns of rest the summing node was still 49, 43 and 9 mV from its settled level.

### In a whole run

`.ci/run` on a clean clone of commit a241325 (8 cores, schematic) printed the CPU table below, read from the
`bench` line that `bench/timed.py` writes for every bench command. It took 2,434 s of wall time.

| bench | tt | ss_hot | ss_cold | ff_cold | all |
|---|---|---|---|---|---|
| canceller | 1383 | 1325 | 1382 | 2240 | 6331 |
| lane | 1236 | 1197 | 1212 | 1289 | 4935 |
| model | 473 | 402 | 418 | 420 | 1713 |
| tap_weight | 381 | 371 | 535 | 424 | 1711 |
| slicer_offset | 425 | 422 | 426 | 403 | 1676 |
| delay_stage | 45 | 45 | 43 | 44 | 176 |
| rx_input (and ss_hot with passives at 0.8) | 5 | 6 (6) | 5 | 6 | 28 |
| channel, logic, reset, logic fault | 5, 43, 0, 152 | | | | 200 |

| budget line | CPU s | budget |
|---|---|---|
| build, unit and model tests, lint, signoff itself | 174 | 300 |
| block benches | 3,595 | 1,600 |
| characterisation (model bench, and that of canceller and lane) | 4,986 | 2,000 |
| lane decks | 3,298 | 3,000 |
| canceller decks | 4,694 | 1,800 |
| logic bench and reset test | 43 | 200 |
| flow of the controllers | | 800 |
| faults | 152 | 2,200 |
| total | 16,942 | 11,900 (aim 10,000) |

The run is about 140 minutes of work for a two-core machine, so the budget is missed, and each missed line stands
in `signoff/pending`. No whole run was measured the same way before these changes, so the gain is read from the
bench runs above: at tt the benches took 18 % less CPU time than at commit 625feee, and the starts removed about
390 CPU s from the lane and 270 CPU s from each canceller deck at ss_hot and 740 CPU s from the canceller at
ss_cold. The characterisation runs twelve times, and its budget line fits about four of the present ones.

At ff_cold the canceller's trained quiet deck found no DC solution even with the receiver holds. Source stepping
met a singular matrix at the internal drain of the pullup of a neighbour's TX divider flop (`xtxa.xdiv`, device
Np7), whose qb the deck holds for the divider's phase, and the deck started from the fine 2 ps ramp at 858 CPU s.
In the whole run of commit 6a84a30, before the holds, every ff_cold deck had started from DC. Holding the flop's node y high as well, where
the low clock leaves it, let that deck start from DC in a trial run (`signoff sim signoff/plux.toml canceller
--corner ff_cold`, schematic), but the trained active deck then failed its DC search, its gmin attempt and its
5 ps ramp at the thermal node of a trim DAC switch (`xtrimdo`), so the y hold was taken out again. The DC search
of these decks at 0 °C stays sensitive to which switch carries no current.

### Second DC search at ff_cold

The canceller decks now name the y holds of both neighbours' divider flops as further holds, which `spice.run`
adds in a second DC search (the held attempt) only where the first search finds no operating point (note on the
operating point of every deck). Each deck thus keeps the start that works for it. The DC searches of the four
decks at ff_cold were first run alone from the decks of the whole run, stopped after one time step:

| deck | receiver and divider holds | with the y holds as well |
|---|---|---|
| zero active | DC by source stepping, 4.2 CPU s | DC, 4.9 CPU s |
| zero quiet | DC by source stepping, 5.0 CPU s | DC, 5.0 CPU s |
| trained active | DC by source stepping, 5.3 CPU s | source stepping fails, `xtrimdo` thermal node |
| trained quiet | source stepping fails, `xtxa.xdiv` Np7 | DC by source stepping, 5.4 CPU s |

`signoff sim signoff/plux.toml canceller --corner ff_cold` on this change (schematic, one bench on a machine
with a few other jobs) then found the trained quiet deck's operating point at the held attempt. The bench took
1,245 CPU s and 649 s of wall time, of which 870 CPU s for the four decks, against 2,254 CPU s for the bench and
1,806 for the decks in the whole run of commit 71c3964. Its figures against that run:

| figure | whole run of 71c3964, fine ramp | this change, held attempt |
|---|---|---|
| xtalk_reduction_db (low, high) | 14.430 (14.951, 14.430) | 14.434 (14.956, 14.434) |
| trained peak, low and high window | 9.754, 9.493 mV | 9.749, 9.489 mV |
| sampled_reduction_db | -5.175 | -5.169 |

The trained codes (+11 -9 -2 on each line), the zero-code peaks, the kickback and every characterisation figure
are the same. The moves are those of a deck that starts from its DC solution in place of a supply ramp, as at
the other corners (Figures, above).

The lane benches took 1,466 to 1,540 s of wall time a corner and the canceller 1,101 to 1,171 s, and 2,044 s at
ff_cold. Both keep their 45-minute limit.

## The budget after three attempts a line

`.ci/run` on a clean clone of commit a796966 (8 cores, schematic, the ff_cold canceller deck from the held DC
search) printed the CPU table below. Every printed figure of every bench and corner is the same as in the whole
run of commit 71c3964 but the canceller's at ff_cold (Second DC search at ff_cold, above) and the lane's new
decision margins.

| bench | tt | ss_hot | ss_cold | ff_cold | all |
|---|---|---|---|---|---|
| canceller | 1579 | 1512 | 1574 | 1701 | 6366 |
| lane | 1427 | 1385 | 1431 | 1495 | 5739 |
| model | 491 | 476 | 467 | 431 | 1864 |
| tap_weight | 469 | 452 | 593 | 475 | 1989 |
| slicer_offset | 465 | 469 | 476 | 422 | 1832 |
| delay_stage | 52 | 53 | 53 | 53 | 212 |
| rx_input (and ss_hot with passives at 0.8) | 6 | 5 (4) | 5 | 5 | 25 |
| channel, logic, reset, logic fault | 5, 42, 0, 141 | | | | 188 |

| budget line | CPU s | budget |
|---|---|---|
| build, unit and model tests, lint, signoff itself | 204 | 300 |
| block benches | 4,063 | 1,600 |
| characterisation | 6,063 | 2,000 |
| lane decks | 3,638 | 3,000 |
| canceller decks | 4,268 | 1,800 |
| logic bench and reset test | 42 | 200 |
| faults | 141 | 2,200 |
| total | 18,420 | 11,900 (aim 10,000) |

Against the whole run of commit 71c3964, on the same decks, the benches took from 6 % less to 17 % more CPU time
(the canceller at tt 1,579 against 1,374 CPU s), so a whole run carries a spread of about 10 % on this machine.
The canceller at ff_cold took 1,701 CPU s against 2,254 with the held start, and the total rose from 17,640 to
18,420 CPU s with the spread. The run is about 150 minutes of work for a two-core machine. Every line but the build, the logic and the faults is missed, and each missed line stands in
`signoff/pending`.

What is left to cut would change what a deck holds or how it steps. The trained codes are not stable against a
femtosecond of numerical noise in the characterisation (Canceller and lane, Tried and not taken), so a
characterisation deck can change only where every time step stays the same, and the characterisation runs
twelve times because benches share no results. The attempts on each line, with their figures, are those of the
sections above:

| line | attempt | figure | taken |
|---|---|---|---|
| characterisation | runs end after their last window, first bit in slot 1, neighbour steps a spacing earlier, check run on 8 held-out bits | 562.7 to about 470 CPU s a run at tt | yes |
| characterisation | a 3 ps step limit in the pulse, step and check runs | 17 % less, vertical_opening -0.78 mV | no |
| characterisation | the clock-delay deck with KLU, or without gmin stepping | 58 to 17 and 55 to 32 CPU s at tt, delays moved by 1 to 2 fs, the trained codes and xtalk_reduction_db with them (8.45 to 10.62 dB), and the cold corners into the ramp | no |
| characterisation | a shorter timing run | sample time moved by up to 0.6 ps | no |
| canceller decks | receiver holds in the DC search | two ss_hot decks 535 and 504 to 277 and 222 CPU s | yes |
| canceller decks | the held DC search at ff_cold | the four decks 1,806 to 870 CPU s | yes |
| canceller decks | one quiet deck for both codes | xtalk_reduction_db 14.838 to 15.148 dB | no |
| canceller decks | a 3 ps step limit | 17 % less, 8.453 to 8.605 dB | no |
| lane decks | no tail word | 892 to 857 CPU s at tt | yes |
| lane decks | receiver holds in the DC search | start at ss_hot 390 to 5.5 CPU s | yes |
| lane decks | a lead-in one word shorter | first eye samples moved by up to 19.1 mV | no |
| block benches | tap_weight warm starts | 1,066 to 264 CPU s at tt | yes |
| block benches | slicer_offset reference units and narrower brackets | 856 to 410 CPU s at tt | yes |
| block benches | delay_stage common mode from the operating point | 140.8 to 45.4 CPU s at tt | yes |
| block benches | KLU, fewer nodesets, reltol 1e-3 on the slicer and tap decks | no gain, or a decision flipped at its threshold | no |

## The whole run on the repaired bias

`.ci/run` on a clean clone of commit b463907 (8 cores, nothing else running) took 1985 s of wall time and 14,044
CPU s, against 18,420 CPU s for commit a796966. No deck was cut. The decks on the repaired bias converge in fewer
Newton steps, and every lane and canceller deck found its DC solution.

| line | CPU s | budget |
|---|---|---|
| build, unit and model tests, lint, signoff itself | 163 | 300 |
| block benches | 2800 | 1600 |
| characterisation (model bench, and that of canceller and lane) | 4968 | 2000 |
| lane decks | 2692 | 3000 |
| canceller decks | 3273 | 1800 |
| logic bench and reset test | 40 | 200 |
| faults | 108 | 2200 |
| total | 14044 | 11900 |

The lane decks are now inside their line. The total is still above the budget, and on two cores the run would
take about 117 minutes, at the edge of CI's 120.
