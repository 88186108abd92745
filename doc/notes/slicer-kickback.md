# Slicer kickback at the summing node

Every clock edge starts two slicers and resets the other two, and each of them throws charge back into sump and
sumn through its input pair. At evaluation the tail node of slicer_sa jumps from about 0.36 V to VDD and the drain
nodes xa and xb rise from vss to VDD, and at reset both fall again. The two inputs sit at different levels, so the
input devices carry different channel charge and the kick differs between sump and sumn. The part that repeats
every 2 UI cannot be cancelled by the taps, and it entered the crosstalk fit of the codes procedure.

## Measurement

The kickback is the peak-to-peak of the part of v(sump)-v(sumn) that is periodic in 2 UI, with every lane held
and the slicers clocked. `bench/lane.py --kickback` runs the whole lane deck for 48 bits with the victim and both
neighbours held (victim low, then high), drops the first nanosecond, takes out a fitted straight line and folds
the rest on 125 ps in 1 ps bins (`kickback_pp`, tested in the lane tests). It is a hand figure, not a signoff row.

A smaller deck was used to compare sizes (build/lanedeck/kick): four slicers with their DACs and latches, clocked
through rx_clkbuf from an 8 GHz source behind 200 Ω, and driven from the summing node's Thevenin source (0.2745 V
behind 1220 Ω × res_scale, 2 fF × wire_scale of wire) at a fixed input difference.

## Fix

Each input now carries a neutralisation dummy, a PMOS of 3 fins whose gate is the input and whose drain and source
sit on the opposite drain node (inp on xb, inn on xa). When the drain nodes move, each input sees a charge from its
own device and a matching one from the dummy on the other side, so the differential part largely cancels. The
dummies carry no current, so their mismatch adds no static offset, and the ratio of the reference pair to the
input pair, which sets the trim and level steps, stays as it was.

The dummies were later replaced by metal capacitors, because they stopped the DC solution at ss with a cold die
(last section).

Smaller input pairs were also tried. 4-fin pairs cut the kick by 18% at tt and 30 mV, at the cost of a 22% larger
offset sigma and less gm. The dummies alone did better. Dummies of 2, 3, 4 and 6 fins gave 2.24, 1.80, 2.17 and
3.32 mV at tt and 30 mV (3.45 mV without), so 3 fins (half the input device) was taken. 4-fin pairs with 2-fin
dummies gave 1.72 mV, too little gain for the larger offset. Taking the reset off xa and xb cut the differential
kick by only 13% and raised the common-mode kick by half, and without it the drain nodes keep charge from the last
decision, so it was dropped.

## Results

Schematic, committed cells apart from slicer_sa. Peak-to-peak of the part periodic in 2 UI:

| run | input difference | before | after |
|---|---|---|---|
| quiet lane, tt, victim low | set by the lane | 7.73 mV | 2.26 mV |
| quiet lane, tt, victim high | set by the lane | 6.91 mV | 2.78 mV |
| quiet lane, ss_hot, victim low | set by the lane | 3.70 mV | 1.11 mV |
| quiet lane, ss_hot, victim high | set by the lane | 2.20 mV | 1.49 mV |
| slicer deck, tt | 0 / 30 / 100 mV | 4.14 / 3.45 / 13.74 mV | 0.28 / 1.80 / 6.59 mV |
| slicer deck, ss_hot | 0 / 30 / 100 mV | 2.34 / 2.42 / 10.49 mV | 0.25 / 1.40 / 4.72 mV |

The common-mode kick stays near 20 mV peak-to-peak (19.0 to 21.3 mV at ss_hot), which the pseudo-differential
summing node rejects as far as its two sides match. The kick grows with the input difference because the two
input devices then carry different charge, and the dummies halve that part. What is left depends on the signal,
so in a switching lane it adds to the ISI rather than to a fixed offset (not measured separately).

The slicer bench (`bench/slicer.py` on the variant, hand runs, build/lanedeck/kick) before and after:

| figure | ss_hot before | ss_hot after | ff_cold before | ff_cold after | limit |
|---|---|---|---|---|---|
| ±5 mV after ±150 mV, 16 decisions | all correct | all correct | all correct | all correct | |
| clock to slicer output, rise / fall | 17.35 / 17.35 ps | 17.69 / 17.70 ps | 10.33 / 10.34 ps | 10.56 / 10.57 ps | |
| clock to latch output, rise / fall | 41.98 / 33.68 ps | 42.33 / 34.02 ps | 25.03 / 19.76 ps | 25.25 / 19.97 ps | |
| offset at trim code 0, no mismatch | -0.02 mV | +0.12 mV | -0.21 mV | -0.21 mV | |
| trim step, mean | 2.243 mV | 2.175 mV | 2.115 mV | 2.044 mV | at most 3 mV |
| trim span | -71.5 to +69.8 mV | -69.4 to +67.6 mV | -67.7 to +65.5 mV | -65.4 to +63.4 mV | at least ±40 mV |
| level step, mean | 2.785 mV | 2.474 mV | 2.667 mV | 2.256 mV | 2.0 to 3.0 mV |
| level 127 with trim +31 | 403 mV | 347 mV | 398 mV | 316 mV | at least 190 mV |
| slicer and latch current | 20.95 uA | 21.76 uA | 26.96 uA | 28.04 uA | |

The level step falls by 11% at ss_hot and by 15% at ff_cold, but the step over the lower half of the range falls
by only 5% at both corners (2.936 to 2.796 mV and 2.711 to 2.572 mV), so most of the change sits at the large
inputs of the upper half. The slicer bench drives the slicer through 300 Ω, and there the old kick opposed the
input, so part of the old step was kickback.
The level step stays inside 2.0 to 3.0 mV at both corners run, with 0.26 mV to spare at ff_cold.

The offset bench (`bench/slicer_offset.py` on the variant, hand runs at ss_hot, 20 seeds, a data and an error
slicer each) gave a largest trimmed offset of 2.56 mV before and 2.19 mV after, against 10 mV, with the largest
untrimmed offset 24.4 and 29.4 mV. The dummies take their own mismatch draws, so every later device of a seed gets
a different draw and the seeds are not the same slicers before and after. The mean trim step was 2.245 and
2.176 mV, and the mean level step 2.790 and 2.471 mV.

In the whole lane at tt (hand run on the committed cells with the new slicer_sa, build/lanedeck/tt_v2) nothing
else moved: no error in 127 bits, eye height 30.53 mV against 30.19 mV, energy 1.1027 against 1.1025 pJ/bit,
and the same neighbour edges and offsets.

## Metal capacitors in place of the dummies

A dummy with drain and source on one net carries no current, so ngspice holds its internal drain and thermal
nodes through nothing but the device's own near-zero terms. At ss with a cold die the DC solution of the slicer
and clock decks failed with a singular matrix at those nodes (Blocks at crossed corners). Each dummy is now a
metal capacitor of 0.16 fF (times cap_scale) from the input to the opposite drain node. It has no internal node
and, unlike the transistor, its charge does not depend on bias.

The value comes from the quiet lane at tt (`bench/lane.py --kickback` by hand, build/cross/hand/kick_*), with
rx_input at its new bias (rx_input linearity at the top of the line swing) in every run:

| neutralisation | victim low | victim high |
|---|---|---|
| 3-fin dummies | 4.29 mV | 5.63 mV |
| 0.08 fF | 5.43 mV | 6.90 mV |
| 0.12 fF | 3.44 mV | 5.31 mV |
| 0.16 fF | 3.04 mV | 3.90 mV |

These quiet-lane figures are higher than those in the results above, which were made with earlier cells
elsewhere in the lane. Larger capacitors were not tried. With the dummies and the old rx_input bias the lane was
not run again. With 0.08 fF the old bias gave 5.47 and 6.62 mV, so the bias hardly moves the kick.

A hand deck of the slicer bench (one slicer with its trim DAC and latch, clock through 100 Ω with 15 ps edges,
inputs from 0.2745 V behind 1220 Ω times res_scale with 2 fF of wire, build/cross/kick) was tried first. Its
figure is the peak-to-peak of v(inp)-v(inn) over cycles 7 to 11 at a fixed input difference:

| neutralisation | tt, 0 / 30 / 100 mV | ss_hot, 0 / 30 / 100 mV |
|---|---|---|
| none | 3.70 / 3.24 / 8.06 mV | |
| 3-fin dummies | 0.22 / 3.24 / 10.52 mV | 0.13 / 2.44 / 7.96 mV |
| 0.05 fF | 2.56 / 2.12 / 6.28 mV | |
| 0.08 fF | 1.89 / 1.98 / 6.65 mV | 0.82 / 1.69 / 5.30 mV |
| 0.10 fF | 1.45 / 2.21 / 6.90 mV | 0.71 / 2.00 / 5.99 mV |
| 0.12 fF | 1.02 / 2.58 / 7.59 mV | |
| 0.15 fF | 1.45 / 3.11 / 8.78 mV | |
| 0.20 fF | 2.02 / 3.88 / 10.69 mV | |

It pointed at 0.08 fF, which the lane then showed to be worse than the dummies, so this one-slicer deck does not
stand for the summing node with four slicers and rx_clkbuf.

`signoff sim signoff/plux.toml slicer_offset --corner C` with 0.16 fF gives a largest trimmed offset of 1.94 mV
at tt and 2.19 mV at ff_cold over 20 seeds (untrimmed 23.1 and 21.9 mV), a trim step of 2.09 and 2.11 mV and a
level step of 2.67 and 2.71 mV. The capacitors take no mismatch draw, so every later device of a seed draws
differently and the seeds are not the same slicers as before.

The slicer bench (`bench/slicer.py`, hand runs with PLUX_CORNER set, build/cross/hand/slicer2_*) with 0.16 fF,
beside the dummies' figures from the table above:

| figure | ss_hot, dummies | ss_hot, 0.16 fF | ff_cold, dummies | ff_cold, 0.16 fF | limit |
|---|---|---|---|---|---|
| clock to slicer output, rise / fall | 17.69 / 17.70 ps | 18.37 / 18.37 ps | 10.56 / 10.57 ps | 10.69 / 10.70 ps | |
| clock to latch output, rise / fall | 42.33 / 34.02 ps | 42.99 / 34.68 ps | 25.25 / 19.97 ps | 25.38 / 20.11 ps | |
| offset at trim code 0, no mismatch | +0.12 mV | -0.02 mV | -0.21 mV | -0.21 mV | |
| trim step, mean | 2.175 mV | 2.261 mV | 2.044 mV | 2.115 mV | at most 3 mV |
| trim span | -69.4 to +67.6 mV | -72.1 to +70.4 mV | -65.4 to +63.4 mV | -67.7 to +65.6 mV | at least ±40 mV |
| level step, mean | 2.474 mV | 2.820 mV | 2.256 mV | 2.675 mV | 2.0 to 3.0 mV |
| level 127 with trim +31 | 347 mV | 409 mV | 316 mV | 399 mV | at least 190 mV |
| slicer and latch current | 21.76 uA | 22.67 uA | 28.04 uA | 28.16 uA | |

The capacitors load the drain nodes, so the slicer is 0.1 to 0.7 ps slower. The level step returns close to its
value without neutralisation (2.785 mV at ss_hot), which fits the reading above that part of the dummies' effect
on the step was kickback through the bench's 300 Ω source. The first level step is 2.97 mV at ss_hot.

## Capacitor value over the corners

The 0.16 fF value was chosen at tt. The capacitor follows cap_scale (1.2 at both ss corners, 0.8 at ff_cold)
while the input devices' own charge follows the transistors, so one value cannot neutralise every corner alike.
At ss_cold, 0.16 fF over-neutralised the slicers. The canceller's zero-code quiet run there gave a kickback of
8.73 mV with the victim low against 4.60 mV with the dummies. The capacitors also changed the characterised
responses at ss_cold slightly, and ADAPT's codes there sat close enough to a boundary to move with them (Canceller
bench, regression at ss_cold).

Kickback of the canceller's zero-code quiet deck (victim low / high), each corner on the codes of its own
trained run, schematic. The 0.16 fF figures at tt, ss_hot and ff_cold come from the whole run on a clean clone of
commit 55f7fd1, the others from hand runs of the same deck with the node shunt:

| neutralisation | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 3-fin dummies | | | 4.60 / 5.64 mV | |
| 0.10 fF | | | 4.25 / 4.18 mV | |
| 0.12 fF | 3.95 / 5.61 mV | 2.10 / 3.72 mV | 5.19 / 4.55 mV | 8.08 / 9.22 mV |
| 0.16 fF | 4.01 / 4.52 mV | 1.75 / 3.34 mV | 8.73 / 5.34 mV | 6.12 / 8.23 mV |
| 0.20 fF | | | | 4.33 / 7.29 mV |
| 0.24 fF | | | 16.41 / 8.39 mV | |

ss_cold wants less capacitance and ff_cold more. With 0.12 fF the worse window's kick falls by 3.5 mV at ss_cold
and rises by 0.4 to 1.1 mV at the other corners. Set against each corner's eye height in the lane (tt
170.9, ss_hot 62.3, ss_cold 141.0, ff_cold 198.4 mV, the whole run on commit 55f7fd1), the largest kick goes
from 6.2% of the eye (ss_cold) to 6.0% (ss_hot), and the largest in absolute terms moves to ff_cold, where the
eye is widest. A neutraliser that tracks the transistors would serve every corner, but a MOS device across the
two nodes carries no current and brings back the operating-point failure above.

On the codes trained with 0.12 fF, `signoff sim signoff/plux.toml canceller` gave a kickback of 5.02 mV at
ss_cold (5.02 / 4.77), 5.62 mV at tt (3.92 / 5.62), 3.72 mV at ss_hot and 9.23 mV at ff_cold, schematic.

`signoff sim signoff/plux.toml slicer_offset --corner C` with 0.12 fF, schematic, 20 seeds, met the row:

| figure | ss_cold | tt | limit |
|---|---|---|---|
| largest trimmed offset | 1.94 mV | 2.31 mV | at most 10 mV |
| largest untrimmed offset | 24.4 mV | 23.1 mV | |
| trim step | 1.95 mV | 2.09 mV | at most 3 mV |
| level step | 2.58 mV | 2.65 mV | |

The cells keep 0.16 fF for now. With 0.12 fF the link model trained new codes at ss_cold (+6, -5, -1 on each
line, trims 4, -4, 4, 4, levels 24 and 22), and on them `signoff sim signoff/plux.toml lane --corner ss_cold`
found no operating point. Source stepping and the supply-ramp start stopped on singular matrices at internal
nodes of devices that carry no current at those codes (a tap_cell quad switch, a level_dac dump switch, a TSPC
device in the demux), and a 1e10 ohm shunt did not help. The capacitors do not enter the DC solution, so the
failure of source stepping follows the new codes. 0.12 fF should be taken once the lane and canceller
decks hold their operating point at ss_cold on any codes.

## Not done

- The quiet lane was run at tt and ss_hot only (hand runs of `kickback_run` on the committed cells with each
  slicer_sa, build/lanedeck/kick_lane_*), and the slicer deck at tt and ss_hot. With the capacitors the quiet
  lane was run at tt only.
- The slicer bench was run at ss_hot and ff_cold, not at tt or ss_cold, and the offset bench at ss_hot only.
- The lane figures at ss_hot, ss_cold and ff_cold in the operating-point note were made with the old slicer_sa.
- With 0.16 fF capacitors, the offset bench ran at tt and ff_cold only, the slicer bench at ss_hot, ff_cold and
  the crossings, and the full lane was not run.
- With 0.12 fF capacitors, the slicer bench, the crossings and the quiet lane were not run, and the full lane
  found no operating point at ss_cold. The level step at X2 (2.877 mV with 0.16 fF, against 3.0 mV) is not known
  for 0.12 fF.
