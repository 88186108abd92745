# ALIGN on the repaired receiver

With the constant-gm biases and the boosted summer in place, training on the characterised parameter files ended
with `nbr_align_fail` on both neighbours at tt and ff_cold, and ADAPT then held all six taps at zero. The lane at tt
still carried PRBS without error (eye 178.8 mV), but the canceller bench would have run on zero codes. Runs:
`signoff sim signoff/plux.toml lane --corner tt` and `--corner ff_cold` on commit 4c37484, schematic, and
`build/model/plux_model train` on the parameter files of those runs.

## Cause

ALIGN sums sgn(e)·(a[m+1] − a[m]) for every candidate offset and asked the largest sum to be at least 1.25 times
the next. The plan expected a ratio near 2, because neighbouring transitions of a random sequence correlate at
−1/2. That holds while the error decision depends on the crosstalk linearly. On the repaired receiver the victim's
own ISI at the error slicer is small, so the crosstalk decides nearly every error sample (87 % agreement with the
true transition at tt). The sign then agrees with the neighbouring transition almost as often, and the two largest
sums were 3081 and 2555 at tt (ratio 1.21), 3089 and 2593 at ff_cold, 3057 and 2377 at ss_hot (1.29, just above).

Moving the sampling position did not help at every corner. With `align_position` at 0 the tt, ss_hot and ss_cold
files aligned and ff_cold failed (sums of 216 and 167), at +2 only ss_cold and ff_cold aligned, and at −1 ALIGN failed at tt and ss_hot and
ADAPT ran into its range at ss_cold and ff_cold.

## Fix

The peak must now clear the next by a quarter of `align_words` counts. A sum over 1024 words of random bits has a
standard deviation of about 64 counts, so 256 counts is four standard deviations, while the true offset cleared the
next by 496 to 694 counts on the four files. The check against one sixteenth of the error samples stays. With the
fix every corner aligns on the true offsets (0 and 0) and trains +7, −6, −1 at tt, +5, −5, 0 at ss_hot, +5, −4, −1
at ss_cold and +10, −7, −3 at ff_cold on those files. The logic bench passes its 17 cases, and the model's 108 tests
pass.
