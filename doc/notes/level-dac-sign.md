# Error level sign

The Plux architecture (Logic) puts the error slicers at ±dLev in MISSION. The first level_dac could only raise
the threshold, so MISSION counted margin events on ones alone and a closing of the eye from below went unseen.

## Circuit

level_dac now has a `sign` input. The bit switches no longer steer onto refp and refn directly. Every source bit
steers onto a source bus and every sink bit onto a sink bus, and a crossbar of four switches connects the buses.
With the sign low the source bus feeds refp and the sink bus drains refn, as before. With the sign high the source
bus feeds refn and the sink bus drains refp, so the same code moves the threshold down by the same steps. The
sourced and sunk currents stay equal in both states, so the common mode of the trim loads does not move.

The crossbar switches carry up to 127 units, so each has 64 fins, twice the bit 6 switch, and drops about as much
as it does. One static inverter makes the complement of the sign. The seven bit inverters, the bias and the current
sources are unchanged. A crossbar in series was preferred to a pair of switches in every bit with their own
decoding, because it adds six devices instead of about a hundred and the seeded slicer decks grow with every
device. At full code and tt the crossbar drops 3.2 mV on the source side and 1.5 mV on the sink side, and the
drain headroom of the bit 6 current sources falls from 157 to 153 mV (source) and from 65 to 63 mV (sink).

DC operating point of trim_dac at code 0 and level_dac together (hand deck on the schematic cells, build/lev/dc):

| corner | refp − refn at level 0 | +127 | −127 | +1 | −1 | crossbar drop at 127, source / sink |
|---|---|---|---|---|---|---|
| tt | 0.0 mV | 321.77 mV | −321.78 mV | 2.683 mV | −2.684 mV | 3.2 / 1.5 mV |
| ss_hot | 0.0 mV | 337.37 mV | −337.37 mV | 2.923 mV | −2.924 mV | 4.0 / 1.8 mV |
| ff_cold | 0.0 mV | 332.03 mV | −332.04 mV | 2.760 mV | −2.762 mV | 2.9 / 1.5 mV |

Before the crossbar, code 127 gave 322.18 mV at tt, 338.33 mV at ss_hot and 332.38 mV at ff_cold, so the full
scale fell by 0.1 to 0.3 %.

## Logic

The sign is bit 7 of each level field of `LEVELS` and of `level_code`. In MISSION the sign of both error slicers
flips at the end of every window, after `margin_words` counted words, and each window begins with `settle` words
that are not counted. Ones are checked against +dLev and zeros against −dLev, each with its own event and sample
counters. ADAPT and CAL keep the level at zero. The window alternation was chosen over a fixed sign per slicer
because both slicers then check both polarities, and the two parities of the eye differ by the odd skew and the
slicer offsets.

## Results

Schematic, on the cells with the sign. The offset bench is `signoff sim signoff/plux.toml slicer_offset --corner C`
at every corner, the slicer bench `python3 bench/slicer.py` with `PLUX_CORNER=tt` (build/lev/slicer).

| figure | offset bench, tt | ss_hot | ss_cold | ff_cold | slicer bench, tt | limit |
|---|---|---|---|---|---|---|
| level step, mean over 0 to +127 | 2.677 mV | 2.822 mV | 2.588 mV | 2.704 mV | 2.661 mV | 2.0 to 3.0 mV |
| level step with the sign set, mean over 0 to −127 | 2.690 mV | 2.794 mV | 2.575 mV | 2.688 mV | 2.679 mV | 2.0 to 3.0 mV |
| first step with the sign set, 0 to −1 | | | | | 2.734 mV | |
| step with the sign set, mean over 0 to −64 | | | | | 2.684 mV | |
| level span with the sign set | −341.7 mV | −354.9 mV | −327.0 mV | −341.3 mV | −340.2 mV | |
| level −127 with the trim at −32 | −400.1 mV | −408.9 mV | −384.8 mV | −402.9 mV | −397.0 mV | at most −190 mV |
| level +127 with the trim at +31 | 395.8 mV | 408.0 mV | 385.4 mV | 404.2 mV | 396.6 mV | at least 190 mV |
| largest trimmed offset, 20 seeds, data and error | 2.19 mV | 2.69 mV | 2.06 mV | 2.19 mV | | at most 10 mV |

The two directions agree within 0.03 mV a step at every corner, so the crossbar adds no asymmetry that the
bisection can resolve.

The characterisation (`make params`, schematic) now also probes the error slicer at level −24 and writes
`level_step_negative_mv` to the model's parameter file. It gives 2.708, 2.969, 2.500 and 2.760 mV at tt, ss_hot,
ss_cold and ff_cold, against 2.708, 2.969, 2.500 and 2.708 mV upwards.

The model applies that step to a negative level. The logic bench's case `margin_windows_both_signs` trains at tt,
sends a constant victim in MISSION and reads the eight counters after three windows of 64 words. With the even
slicer starting at +dLev and the odd one at −dLev, it counted 256 and 512 zeros and, at a level 15 mV beyond the
settled zero, 256 and 512 events on them. At a level 15 mV short of it there were none, and the ones gave 512 and
256 in the same way. On a scratch copy whose counters took the even slicer's sign inverted the case failed and the
other 16 passed. The planted LMS sign fault fails 8 of the 17 cases, as it failed 8 of 16 before.

The lane at tt on these cells (`signoff sim signoff/plux.toml lane --corner tt`, schematic) trained the same taps,
clock code and levels (+21 on both error slicers) and gave no error in 127 bits, an eye of 170.94 mV against the
model's 180.69 mV (5.7 %) and 1.192 pJ/bit, as in the last whole run.

One seeded deck of the offset bench (untrimmed step 3, tt, 40 slicers) took 24.95 s of matrix load in ngspice
against 24.38 s with the first level_dac and the same inputs, with 786 and 778 Newton iterations. The whole
bench took 616 CPU s at tt on a shared machine, 88 s of it in the DAC decks, which now hold two more units, and
766 CPU s at tt and at ss_hot when the two ran side by side.

## Not done

- The slicer bench was run at tt only, and the crossbar's DC operating point at tt, ss_hot and ff_cold. No
  crossed corner was run.
- Adding devices to level_dac changes the mismatch draws of every later device of a seeded slicer deck. The
  characterisation's odd error slicer (seed 7) moved from −4.4 to +15.6 mV at tt, and the lane's seeded copies
  follow it, so the trained trims and the lane figures of the last whole run were made on other draws. With
  `make params` on the present cells the trained odd error trim is −3, −4, −6 and 0 at tt, ss_hot, ss_cold and
  ff_cold (7, 6, 3 and 8 before), and the ss_cold error levels are 26 / 24 (27 / 24 before). The taps, clock codes
  and model openings did not change.
- The lane and canceller decks take the sign from the codes file, and the trained codes carry a positive level.
  The lane was run at tt only and never with a negative level, and the canceller was not run.

## Step with the summing node as source

With the slicer offset bench's source raised from 300 ohm to the summing node's 1220 ohm × res_scale and 2 fF of
wire, more of the decision's kickback reaches the inputs, and the level step at ss_hot rose to 3.048 mV, above the
3.0 mV that the plan allows at every corner. The bias resistor Rset went from 245k to 280k, which lowers the unit
current by about 7 %. `signoff sim signoff/plux.toml slicer_offset --corner ss_hot` (schematic) then gave:

| Rset | level_step_mv | level_step_negative_mv | level_with_trim_mv | level_with_trim_negative_mv |
|---|---|---|---|---|
| 245k | 3.048 | | | |
| 260k | 2.949 | 2.951 | 433.3 | -435.4 |
| 280k | 2.835 | 2.837 | 423.1 | -425.3 |

At ss_cold, the corner with the smallest step, 245k gave 2.891 mV upwards, so 280k is expected near 2.7 mV,
inside the 2.0 mV floor. The other corners were not rerun on 280k by hand; the whole run prints them.
