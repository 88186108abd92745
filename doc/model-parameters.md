# Link model parameter file

The link model reads one parameter file a corner. The characterisation script writes it from transistor runs of
the slice's blocks at that corner, and the logic bench reads committed copies of it from `tests/cases/`. It is a
plain text file with one record a line, written in the order below. Blank lines and lines starting with `#` are
ignored. A missing record, a record that appears twice, a value that is not a finite number or a response of the
wrong length is an error, and the model stops.

## Records

| record | values | meaning |
|---|---|---|
| `plux-model` | `1` | format version, first record of the file |
| `corner` | name | corner the blocks were characterised at |
| `ui_ps` | 62.5 | unit interval |
| `grid_ps` | step | spacing of every response |
| `origin_ps` | time | time of the first point of every response |
| `points` | count | points in every response |
| `response NAME` | `points` values in V | summing-node response, differential (sump minus sumn) |
| `zero_level_mv` | value | summing node with all three lines sending zeros, every tap at code 0 |
| `tap_zero_mv` | six values | DC added by taps 0 to 5 at unit weight while their line sends zeros |
| `tap_weight T` | 63 values | weight of tap T (0 to 5) for codes -31 to +31, as a fraction of the through path |
| `sample_ps` | 64 values | decision time of the even data slicer for codes 0 to 63 of the clock delay |
| `odd_skew_ps` | value | odd decision time, less the even one and one UI |
| `trim_step_mv` | value | input-referred threshold step of one trim code, positive raises the threshold |
| `level_step_mv` | value | input-referred step of one error-level code, sign clear |
| `level_step_negative_mv` | value | magnitude of the input-referred step of one error-level code with the sign set |
| `slicer_offset_mv` | four values | input-referred offsets of the data even, data odd, error even and error odd slicers |
| `noise_mv_rms` | value | input-referred noise assumed at the slicer |
| `jitter_ui_rms` | value | sampling jitter assumed |

Times share one axis. Its zero is the 50% crossing at the victim's TX pad of the edge that starts a bit launched
alone, and the neighbours' bits of the same index start at the same instant. Neighbour A drives taps 0 to 2 and
neighbour B taps 3 to 5, in the order -0.5, 0 and +0.5 UI.

The even slicer decides every 2 UI, so `sample_ps` is known only to a whole multiple of 2 UI. The file places it
where the middle of the code range lies nearest the peak of `victim`, and the codes above 0 add their delay
without wrapping.

Every response but the FEXT is the difference between a run with a lone one and the same run sending zeros, so
the bit's own transitions are both in it. `fext_a` and `fext_b` are taken from a step of the neighbour alone, as
s(t) - s(t - 1 UI), so they hold no tail of the victim's bit and their area is the path's DC gain. The responses
are:

| name | response |
|---|---|
| `victim` | the victim's own bit through its path, p(t) |
| `fext_a`, `fext_b` | a bit of neighbour A or B through the victim's path, taps at code 0, x(t) |
| `tap_a0` to `tap_b2` | a bit of the neighbour through its tap at unit weight, q(t) |
| `victim_tap_a0` to `victim_tap_b2` | a victim bit, as it couples onto the neighbour's line, through that line's tap at unit weight, v(t) |

A tap's response at unit weight is the change that the tap makes at a known code, divided by that code's weight in
`tap_weight`. The characterisation deck is mirror-symmetric about the victim, so it sets tap i of both lines to
the known code in one run and writes the victim bit's change, divided by the sum of the two taps' weights, as
both `victim_tap_ai` and `victim_tap_bi`.

The victim path compresses more under PRBS than on a lone bit from rest, so `victim`, `fext_a` and `fext_b` are
written scaled by the through path's gain under PRBS, which the characterisation fits on its PRBS check run. The
tap responses are written as measured.

## Sample equation

The model samples bit n of the victim at t = n·UI + sample_ps(c), and one UI later on the odd slicer with
odd_skew_ps added:

y[n] = zero_level + Σj Σi wji·tap_zero_ji + Σk d[n−k]·(p(kT+τ) + Σj Σi wji·vji(kT+τ)) + Σj Σk aj[n−k]·(xj(kT+τ) + Σi wji·qji(kT+τ)),

with d and aj the victim's and neighbours' bits (0 or 1) and wji the weight of tap i of neighbour j at its code.
The slicer decides y − offset − trim_step·trim − level_step·level against zero, with level_step_negative_mv in
place of level_step for a negative level.
