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

## Not done

- The quiet lane was run at tt and ss_hot only (hand runs of `kickback_run` on the committed cells with each
  slicer_sa, build/lanedeck/kick_lane_*), and the slicer deck at tt and ss_hot.
- The slicer bench was run at ss_hot and ff_cold, not at tt or ss_cold, and the offset bench at ss_hot only.
- The lane figures at ss_hot, ss_cold and ff_cold in the operating-point note were made with the old slicer_sa.
