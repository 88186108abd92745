# Slice logic

The slice's logic is two SystemVerilog controllers in `rtl/`, one module a file. `rx_ctrl` runs the receiver's
training and checks the received data. `tx_ctrl` makes the transmitter's words. Both work on a 32-bit word at
500 MHz and hold their 2 GHz edge stages in RTL. The link model runs both through Verilator, and the flow takes
them through Yosys and OpenROAD.

## rx_ctrl ports

| port | direction | width | clock | function |
|---|---|---|---|---|
| `clk` | in | 1 | | 500 MHz logic clock |
| `clk2g` | in | 1 | | 2 GHz word clock from `rx_div`, `clk` is this divided by 4 with rising edges aligned |
| `rst_n` | in | 1 | async | reset, asserted low, released on `clk` |
| `rx_data` | in | 8 | `clk2g` | word from the two demuxes, bit 0 earliest in time, even bits from the even slicers |
| `rx_err` | in | 2 | `clk2g` | error slicer decisions, once a word: bit 0 from the even error slicer on the edge of `rx_data` bit 6, bit 1 from the odd one on the edge of bit 7 |
| `nbr_a_data`, `nbr_b_data` | in | 8 | `clk2g` | words sent by the neighbours, from the adjacent slices, bit 0 earliest |
| `grant` | in | 1 | `clk` | the link schedule lets this slice run SCAN and ADAPT |
| `reg_addr` | in | 8 | `clk` | register byte address |
| `reg_wdata` | in | 32 | `clk` | register write data |
| `reg_we` | in | 1 | `clk` | register write strobe |
| `reg_rdata` | out | 32 | `clk` | register read data, combinational from `reg_addr` |
| `tap_code` | out | 6 × 6 | `clk` | tap codes, tap 0 in bits 5:0, each sign and magnitude with bit 5 set for a negative weight; the pins each bit drives are in the datasheet, section Training and codes, row tap code |
| `trim_code` | out | 4 × 6 | `clk` | slicer trims, data even, data odd, error even, error odd, two's complement |
| `level_code` | out | 2 × 8 | `clk` | error levels, even in bits 7:0, each magnitude in bits 6:0 and bit 7 set for −dLev |
| `clock_delay` | out | 6 | `clk` | clock delay code |
| `tx_pattern` | out | 2 | `clk` | pattern asked of this lane's own transmitter |
| `nbr_a_pattern`, `nbr_b_pattern` | out | 2 | `clk` | patterns asked of the neighbours' transmitters |
| `state` | out | 3 | `clk` | sequencer state |
| `flags` | out | 8 | `clk` | sticky flags, bits 7:0 of `FLAGS` |
| `rx_word` | out | 32 | `clk` | received word after the bit slip, bit 0 earliest |

Patterns are 0 for mission data, 1 for PRBS-7, 2 for the mid level and 3 for quiet (every bit low).

## tx_ctrl ports

| port | direction | width | clock | function |
|---|---|---|---|---|
| `clk` | in | 1 | | 500 MHz logic clock |
| `clk2g` | in | 1 | | 2 GHz word clock from the TX divider |
| `rst_n` | in | 1 | async | reset, asserted low, released on `clk` |
| `pattern` | in | 2 | `clk` | pattern to send, coded as above |
| `payload` | in | 32 | `clk` | mission data word |
| `tx_data` | out | 8 | `clk2g` | word to `tx_mux8to4`, bit 0 sent first |
| `seg_en` | out | 8 | `clk` | SST segments enabled |
| `mid` | out | 1 | `clk` | SST mid level, half the segments high and half low |

## Clocks and word framing

`clk` must rise in the same evaluation as every fourth rising edge of `clk2g`. The edge stage captures `rx_data`,
`rx_err` and both neighbour words on every rising edge of `clk2g` and shifts them into 32-bit words, so each `clk`
cycle sees the four words captured on the four `clk2g` edges before it, the oldest in bits 7:0. In that frame
error bit 2i is the even error slicer's decision at data bit 8i+6 and bit 2i+1 the odd one's at data bit 8i+7.
A test harness that raises `clk2g` and `clk` in separate evaluations shifts the frame by one word, which the
logic tolerates, but the harness must then do it the same way every cycle.

Every path between the two clocks is a one-`clk2g`-period path, because `clk` is `clk2g` divided by four with its
rising edges aligned. The receive words leave the `clk2g` shift registers and are taken on the next `clk` edge.
In `tx_ctrl` a new word is taken on the first `clk2g` edge after the `clk` edge that loaded it, found by a toggle
bit rather than by a counter, so the gearbox holds its byte order whichever edge a simulator evaluates first.

A code written to an output reaches the slicers after the harness's own delay. Every measuring step in the
logic first waits `settle` words (in `SCAN_CFG`) after a code change, so the model must apply a changed code
within that many words.

## Sequencer

| state | code | own TX | neighbours | taps | trims | levels | clock delay | needs `grant` | ends when |
|---|---|---|---|---|---|---|---|---|---|
| RESET | 0 | quiet | quiet | zero | zero | zero | data phase | no | `run` is set and the word clock has run for 64 cycles |
| CAL | 1 | mid | mid | zero | trial | zero | data phase | no | six SAR steps done |
| SCAN | 2 | PRBS | quiet | zero | result | zero | scan code | yes | the host commits |
| ALIGN | 3 | mid | PRBS | zero | result | zero | data phase + `align_position` | yes | the correlation count is done |
| ADAPT | 4 | mid | PRBS | loop | result | zero | stepped phases | yes | every round is done |
| RESCAN | 5 | PRBS | PRBS | held | result | zero | scan code | yes | the host commits |
| MISSION | 6 | mission | mission | held | result | `LEVELS`, sign alternated | data phase | no | never |

Patterns are driven on `tx_pattern`, `nbr_a_pattern` and `nbr_b_pattern` as soon as a state is entered. In the
states that need `grant` nothing is measured or updated while `grant` is low, and after `grant` rises the logic
waits `settle` words again. Clearing `run` returns the sequencer to RESET from any state.

Every state except MISSION has its own time-out limit in clock cycles, counted from entry with waits for
`grant` included (in RESET, only while `run` is set). When it runs out, the state's time-out flag and
`FLAGS.timeout` are raised, and the sequencer moves on as if the state had ended normally (SCAN and RESCAN as if
the host had committed the data phase unchanged). MISSION has no exit and so no time-out.

The SCAN that follows CAL always leads to ALIGN and ADAPT. In RESCAN a commit whose data phase differs from the
one ADAPT used by more than one code restarts ALIGN and ADAPT, once per training run, and a second RESCAN
follows. Any other commit, and every commit in the second RESCAN, takes the data phase and goes to MISSION.
Distances between phases are taken modulo one UI (four times `quarter`), because the delay is circular.

## Loops

**CAL.** Each slicer's trim is found by successive approximation on the offset-binary code (bit 5 inverted),
from bit 5 down. At each step the trial code is applied, `settle` words pass, and the ones of that slicer are
counted over `cal_words` words (16 samples a word for a data slicer, 4 for an error slicer). The trial bit is
kept when more than half of the samples are high, because a high decision at zero input means that the threshold
is still below it. A final offset-binary code of 0 or 63 raises that slicer's `cal_fail`.

**ALIGN.** Each neighbour's offset k (-16 to +15 bits) relates error sample p to the neighbour's bit m = p + k,
the bit that sits at tap 1's input when the victim's bit p is sampled at the data phase. The clock code is set
`align_position` quarter UIs after the data phase (one by default), and over `align_words` words the logic sums
sgn(e)·(a[m+1] − a[m]) for every candidate k, with sgn(e) = +1 for a high error decision and a[·] taken as 0 or
1. The offset with the largest magnitude is taken. It stands out when its magnitude exceeds the next largest by
at least a quarter of `align_words` (four standard deviations of the count on random bits) and is at least one
sixteenth of the number of error samples. A ratio to the next largest is not used, because where crosstalk decides
nearly every error sample the sign agrees with the neighbouring transition almost as often as with the true one
(peaks of 3081 and 2555 counts at tt on the present receiver). Otherwise that neighbour's
`nbr_align_fail` bit and the flag are raised, and its three taps are held, not adapted, in the ADAPT that
follows.

A correlation with the neighbour's bits instead of its transitions would tie two neighbouring offsets, because
the crosstalk is close to a derivative. With transitions a derivative gives a ratio near 2, since neighbouring
transitions of a random sequence correlate at −1/2. A quarter UI after the centre lies between the crosstalk peak
and the edge that ends bit m, so the transition from bit m to bit m+1 dominates whether the crosstalk leads the
victim's edges by a little or by nearly half a UI. At the data phase itself the edge that starts bit m can
dominate instead, and the tap table then falls one bit early. A code that wraps past either end moves by
4·`quarter` as in ADAPT, and the offset found is corrected by the one-bit shift.

**ADAPT.** The clock code steps over `phases` phases, phase i (0 to `phases` − 1) at
u = (i − ⌊`phases`/2⌋)·`step` quarter UIs from the data phase, at code data phase + u·`quarter`. Each phase lasts
`settle` words and then `dwell` words of updates, and a round visits every phase once. A code above 63 is moved
down by 4·`quarter` and the neighbour bit index m is taken one lower, and a code below 0 is moved up by
4·`quarter` with m taken one higher (a one-UI shift relabels the victim's bits by one).

Tap j of a neighbour (j = 0, 1, 2) sees that neighbour at u + 2 − 2j quarter UIs from the centre of bit m. Its
input sign s_j is +1 for a one and −1 for a zero, or the mean of the two bits where that point falls on a bit
boundary (0 for a transition). A positive code is taken to add the neighbour with the polarity of the victim's
through path. Codes are held within −31 to +31.

Far-end crosstalk is close to a derivative of the aggressor and has almost no DC gain, so the three codes of a
line are held to a zero sum while they adapt. A net code would pass the neighbour's average level into the
summing node, which the crosstalk does not carry. Taps 0 and 2 adapt along the two directions that keep the sum.
For tap 0 the logic sums sgn(e)·sgn(s_0 − s_1) over the samples, and for tap 2 sgn(e)·sgn(s_2 − s_1). When a sum
reaches `decimation` in magnitude the code moves one step against its sign and the sum is cleared. On every update
word tap 1 is set to −(tap 0 + tap 2), held within the code range. A line whose taps are held keeps its codes.

Over the last `average` rounds each tap also keeps the mean of its code over every update word, as the nearest
code and a remainder r with −n ≤ 2r < n after n words. When the rounds are done taps 0 and 2 are set to that mean,
rounded to the nearest code with a half rounded up, and tap 1 again to −(tap 0 + tap 2), so the line still adds
to zero after rounding. If any tap stays at ±31 for `range_limit` consecutive words of updates, `lms_range`,
`lms_timeout`, `timeout` and the ADAPT time-out bit are raised and ADAPT ends at once, holding the mean so far (or
the code itself, if the last `average` rounds have not begun). Tap 1 reaches ±31 when taps 0 and 2 add to 31 or
more in magnitude, and beyond 31 the line's codes no longer add to zero.

Sign-sign LMS never settles on one code. The code wanders over two to four codes about the loop's optimum, so
the code that the last update leaves can be one LSB off in any tap. We end on the mean over a long window,
because that mean is set by the loop's optimum and not by the last few updates. With the reset values
(64 rounds, the last 32 averaged) it covers 8192 update words. The earlier end, the mean of the last eight code
moves, covered 600 to 1000 words on the tt parameter file and weighted each code by its moves rather than by
its time. In some taps at some corners the centre of the dither lies within a few hundredths of a code of a half
code, and there the result can still fall either way by one LSB.

**MISSION.** Each error slicer takes its magnitude from `LEVELS` and starts at the sign written there. The sign
of both flips together at the end of every window. A window is `settle` words that are not counted, then
`margin_words` counted words (`MARGIN_CFG`). The uncounted words hold back the decisions still in flight from the
other sign and the settling of the slicer's reference nodes. A `margin_words` of 0 holds the written signs, and
so does `ovr_level`, which drives `LEVELS` as written in every state. A write to `LEVELS` starts a new window at
the written signs.

While a slicer sits at +dLev, a sample of a one at data bit 8i+6 (even) or 8i+7 (odd) whose error decision is low
is a margin event (`MARGIN_EVEN`, `MARGIN_ODD`), and the ones sampled are counted beside it (`ONES_EVEN`,
`ONES_ODD`). While it sits at −dLev, a sample of a zero whose error decision is high is a margin event
(`ZERO_MARGIN_EVEN`, `ZERO_MARGIN_ODD`), and the zeros sampled are counted beside it (`ZEROS_EVEN`,
`ZEROS_ODD`). Writing opposite signs for the two slicers keeps one of them on each polarity at all times. The
margin of each polarity is then the event count over its sample count, taken over whole windows.

**PRBS checker.** Each received bit is compared with b[n−6] ⊕ b[n−7] of the bits before it, so the checker needs
no lock and a single wrong bit counts as three failures.

## Registers

Registers are 32 bits at byte addresses that are multiples of 4. Unused bits read 0. Writes take effect on the
next `clk` edge. Reads of the code registers return the codes on the outputs. Writes store the override value,
which drives the output while the matching `CTRL` override bit is set.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 `run`, 1 `ovr_tap`, 2 `ovr_trim`, 3 `ovr_level`, 4 `ovr_clock`, 5 `ovr_align` | 0 |
| 0x04 | STATUS | ro | 2:0 state, 3 `grant`, 4 `scan_ready`, 5 `point_done`, 6 `restarted` | 0 |
| 0x08 | FLAGS | rw1c | 3:0 `cal_fail` (data even, data odd, error even, error odd), 4 `lms_timeout`, 5 `lms_range`, 6 `nbr_align_fail`, 7 `timeout`, 13:8 time-out of RESET, CAL, SCAN, ALIGN, ADAPT, RESCAN, 16 `nbr_align_fail` A, 17 `nbr_align_fail` B | 0 |
| 0x0C | TAPS_A | rw | 5:0 tap 0, 11:6 tap 1, 17:12 tap 2, sign and magnitude | 0 |
| 0x10 | TAPS_B | rw | 5:0 tap 3, 11:6 tap 4, 17:12 tap 5 | 0 |
| 0x14 | TRIMS | rw | 5:0 data even, 11:6 data odd, 17:12 error even, 23:18 error odd, two's complement | 0 |
| 0x18 | LEVELS | rw | 6:0 even, 7 even sign, 14:8 odd, 15 odd sign, used in MISSION; a set sign puts the slicer at −dLev (read: `level_code`) | 0 |
| 0x1C | CLOCK_DELAY | rw | 5:0 scan code (read: `clock_delay`) | 0x20 |
| 0x20 | DATA_PHASE | rw | 5:0 data phase, 12:8 `quarter` (a quarter UI in codes, 1 to 16) | 0x0C20 |
| 0x24 | COMMIT | wo | 0 commit the data phase | |
| 0x28 | ERR_COUNT | ro, write clears | PRBS check failures, saturating | 0 |
| 0x2C | SCAN_CFG | rw | 15:0 `scan_words` per point, 23:16 `settle` words | 0x0008_0080 |
| 0x30 | CAL_CFG | rw | 15:0 `cal_words` per SAR step | 0x40 |
| 0x34 | ADAPT_CFG | rw | 3:0 `phases` (1 to 8), 5:4 `step` in quarter UIs (1 to 3), 15:8 `decimation` (1 to 255), 31:16 `rounds` | 0x0040_2014 |
| 0x38 | ADAPT_DWELL | rw | 15:0 `dwell` words per phase, 31:16 `average`, the final rounds over which the codes are averaged | 0x0020_0040 |
| 0x3C | RANGE_LIMIT | rw | 23:0 `range_limit` words | 0x1000 |
| 0x40 | ALIGN_CFG | rw | 11:0 `align_words`, 14:12 `align_position` in quarter UIs (two's complement, −4 to +3) | 0x1400 |
| 0x44 | NBR_OFFSET | rw | 4:0 offset A, 12:8 offset B, two's complement (read: offsets in use) | 0 |
| 0x48 | ALIGN_A | ro | 15:0 largest magnitude, 31:16 next largest, for neighbour A | 0 |
| 0x4C | ALIGN_B | ro | as ALIGN_A, for neighbour B | 0 |
| 0x50 | MARGIN_EVEN | ro, write clears | margin events on ones at +dLev, even error slicer | 0 |
| 0x54 | MARGIN_ODD | ro, write clears | margin events on ones at +dLev, odd error slicer | 0 |
| 0x58 | ONES_EVEN | ro, write clears | ones sampled at data bits 8i+6 in MISSION while the even slicer is at +dLev | 0 |
| 0x5C | ONES_ODD | ro, write clears | ones sampled at data bits 8i+7 in MISSION while the odd slicer is at +dLev | 0 |
| 0x60 | SLIP | rw | 4:0 bit slip of `rx_word` | 0 |
| 0x64 | TIMEOUT_RESET | rw | 23:0 cycles | 0x1000 |
| 0x68 | TIMEOUT_CAL | rw | 23:0 cycles | 0x10_0000 |
| 0x6C | TIMEOUT_SCAN | rw | 23:0 cycles | 0x40_0000 |
| 0x70 | TIMEOUT_ALIGN | rw | 23:0 cycles | 0x4_0000 |
| 0x74 | TIMEOUT_ADAPT | rw | 23:0 cycles | 0x40_0000 |
| 0x78 | TIMEOUT_RESCAN | rw | 23:0 cycles | 0x40_0000 |
| 0x7C | MARGIN_CFG | rw | 15:0 `margin_words` counted in each window before the signs flip, 0 holds them | 0x100 |
| 0x80 | ZERO_MARGIN_EVEN | ro, write clears | margin events on zeros at −dLev, even error slicer | 0 |
| 0x84 | ZERO_MARGIN_ODD | ro, write clears | margin events on zeros at −dLev, odd error slicer | 0 |
| 0x88 | ZEROS_EVEN | ro, write clears | zeros sampled at data bits 8i+6 in MISSION while the even slicer is at −dLev | 0 |
| 0x8C | ZEROS_ODD | ro, write clears | zeros sampled at data bits 8i+7 in MISSION while the odd slicer is at −dLev | 0 |

A write of any value to one of the eight margin registers (0x50 to 0x5C and 0x80 to 0x8C) clears all eight. FLAGS is cleared when the sequencer
leaves RESET. `ovr_align` makes ALIGN take the offsets written to NBR_OFFSET instead of correlating. A field
outside its range is used at the nearest end of its range (`phases` 0 is 1, `decimation` 0 is 1,
`quarter` 0 is 1, `average` 0 is 1, and an `average` of `rounds` or more averages every round). `rx_word` bit i
is bit i + `slip` of the last two words in time order.

## Host sequence

1. Write any configuration, then write CTRL with `run` set. CAL runs by itself.
2. Poll STATUS until the state is SCAN (2) and `scan_ready` is set.
3. For each clock code c of the sweep: write c to CLOCK_DELAY, poll STATUS until `point_done` is set, and read
   ERR_COUNT. That count covers `scan_words` words taken after `settle` words at code c. A write to CLOCK_DELAY
   clears `point_done` and starts a new point, and if `grant` falls during a point the point starts again once it
   returns. Clock-delay writes never restart ADAPT.
4. Write the chosen centre and `quarter` to DATA_PHASE, then write 1 to COMMIT. The sequencer runs ALIGN, ADAPT
   and RESCAN.
5. In RESCAN (5), sweep around the data phase as in step 3, write DATA_PHASE and commit again. If the state
   returns to ALIGN, ADAPT has restarted, and a second RESCAN follows, which is swept and committed the same way.
6. The state reaches MISSION (6). Read FLAGS, the codes and the margin counters.

The scan code takes effect only in SCAN and RESCAN. Before the first write in those states `clock_delay` holds the
data phase. A commit outside SCAN and RESCAN is ignored, and DATA_PHASE is read by the sequencer only at a commit
and when training starts.

## TX patterns

`tx_ctrl` sends PRBS-7 (x^7 + x^6 + 1) continuously for pattern 1, the payload word for pattern 0 (bit 0
first), all zeros with `mid` set for pattern 2, and all zeros for pattern 3. `seg_en` is all ones. Each 32-bit
word goes out as four bytes on the next four `clk2g` edges, bits 7:0 first.

The parameter `PHASE` (0 to 126) starts the lane's PRBS-7 that many bits into the sequence, counted from the
all-ones state. Lanes next to each other must use phases at least 32 bits apart (for example 0, 42 and 84 in
turn across an array). Two neighbours that send the same sequence at nearly the same time put each one's
crosstalk into the other's correlation in ALIGN, and neither offset stands out.

## Reset test

`bench/reset/run.sh` builds `bench/reset/reset_tb.sv` with both controllers in Icarus and runs it. The inputs are
held at each of three fixed sets in turn (all zeros, all ones, and 0x5a5aa5a5 spread over the ports). For each set
the controllers are reset with both clocks running, and every output bit is checked four words into reset and on
each of the 64 words after release. The testbench prints `unknown_outputs`, the number of output bits that were
ever X or Z, and `checked_outputs`, the number of output bits checked (180 over both controllers). Both figures
count bits, not ports. The script exits non-zero when the build or the run fails or a figure is missing.
`+force_unknown=N` marks the lowest N output bits unknown so that the count itself can be tested, which
`tests/test_reset_bench.py` does along with a missing and a garbled module.

## Checks run

| check | command | result |
|---|---|---|
| lint, Verilator 5.046 `-Wall` and Icarus 13 `-g2012` | `make rtl-lint` | no warnings |
| synthesis, Yosys with `read_slang` | `make rtl-synth` | no errors, no latches, 41732 generic cells in `rx_ctrl` (3268 flip-flops), 284 in `tx_ctrl` |
| reset | `sh bench/reset/run.sh` | `unknown_outputs = 0`, `checked_outputs = 180` |
| reset test of the count | `pytest tests/test_reset_bench.py` | 5 passed |

The loops were also run in a scratch Icarus testbench against a behavioural channel, as the note on neighbour
alignment records. With each line's codes held to a zero sum, the averaged end of ADAPT and the signed error
level, `make logic` passes all 17 of its cases, and the case with twelve times the nominal coupling ends in
the flagged range time-out. On a scratch copy of the project with the logic fault patch applied
(`tests/faults/lms_update_sign.patch`, the LMS step of taps 0 and 2 taken with the gradient's sign instead of
against it) the same bench ended 8 of its 17 cases in failure, the four nominal corners among
them. The OpenROAD flow was not run.

## Link schedule

Each slice's RX controller asks for its own transmitter's and both neighbours' patterns, and two adjacent slices
ask opposite states of the same transmitter during SCAN and ADAPT. The link therefore trains in two parity
groups: even lanes hold `grant` while odd lanes send what the even lanes ask for, then the groups swap, and all
lanes run the rescan together. Two further rules hold for the schedule.

- No `grant` is given until every slice has left CAL, because CAL takes no grant but needs its own transmitter at
  the mid level.
- A slice that has reached MISSION still gives its transmitter to a neighbour that is training.
