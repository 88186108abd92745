# Lane eye height

The first all-transistor lane carried PRBS-7 without error at tt, but its eye at the slicer input was 30.2 mV
against the specification's 50 mV, and shut at ss_cold. Two things were missing: the through path had a gain of
about 1 where the plan has 2, and nothing equalised the 5 dB channel. Both are now in the cells, and the eye at
tt is 155 mV.

## Cause in the first cut

A hand run of the lane deck at tt (neighbours quiet, victim sending 16 zeros, 16 ones, then 1010 and 1100,
schematic) gave the settled levels along the victim path (differential):

| node | settled low | settled high | swing | common mode |
|---|---|---|---|---|
| RX pad (single-ended) | 377 mV | 696 mV | 318 mV | |
| rx_input gate against vref | -74 mV | +85 mV | 159 mV | |
| rx_input output | -47 mV | +53 mV | 100 mV | 0.52 V |
| victim dl_stage output | -46 mV | +52 mV | 97 mV | 0.48 V |
| summing node | -48 mV | +56 mV | 105 mV | 0.27 V |

The 1010 pattern reached 48 mV peak to peak at the summing node, 46% of the settled swing.

- The through gain was 1.07. About a third of each signal current was lost in the fold sources' output
  conductance, and at ss_hot, where the sources sit closest to triode, half of it.
- The channel, the delay stage and the summing side each roll off towards 8 GHz (about 5 dB, 3.7 dB and 1.3 dB
  at tt), and the slice had no equaliser.

## Fix

- rx_input holds 22 fF across its 3.4 kohm degeneration resistor, a zero near 2 GHz that gives about 9 dB of
  peaking from the line to the stage output (see the note on the rx_input equaliser).
- through_gm and every tap slice carry twice the current at the same current density, so the weights, the
  code step and the tap codes are unchanged.
- In sum_fold the common-gate devices have 128 fins. Their lower Vsg drops the fold node by about 40 mV, which
  gives the fold sources Vsd and output resistance. The fold sources are 448 fins with 22 ohm source resistors,
  which also cut their share of the summing-node offset (see the note on fold-source sizing for the summing-node offset).

## Figures

Through gain, dl_stage output to summing node, from a hand deck of the summing side at 1 GHz (victim dl_stage,
through_gm, dummy tap, six taps at code 0, tap_bias, sum_fold, slicer input pairs), schematic:

| corner | first cut | as built | compression at ±150 mV out, as built |
|---|---|---|---|
| tt | 1.02 | 2.05 | -0.41 dB |
| ss_hot | 0.78 | 1.44 | -0.87 dB |
| ss_cold | 0.94 | 1.94 | -0.37 dB |
| ff_cold | | 2.26 | -0.22 dB |

The compression is the large-signal gain out to ±150 mV at the summing node against the small-signal gain.

Eye of the victim path alone, from a hand deck with a 50 ohm source (12 ps edges) driving PRBS-7 through the
uncoupled 3 mm trace, pads, rx_term, rx_input, the canceller with every tap at zero and slicer input pairs as
the load. Neighbours are quiet, and the eye is taken at the best phase over 41 bits, schematic:

| corner | first cut | as built | settled swing, as built |
|---|---|---|---|
| tt | 32.7 mV | 172.9 mV | 180 mV |
| ss_hot | 12.1 mV | 92.9 mV | 116 mV |
| ss_cold | 21.0 mV | 164.9 mV | 179 mV |
| ff_cold | | 180.0 mV | 195 mV |

With every wire load doubled (wire_scale 2) the same deck gives 78.1 mV at ss_hot.

The whole lane, `python3 bench/lane.py` by hand on the schematic with the codes in `bench/codes_tt.param` (taps
+8, -6, -2 on each line and clock code 42, found for the first cut at tt):

| corner | PRBS errors (127 bits) | eye height | eye at the best sampling shift | energy |
|---|---|---|---|---|
| tt | 0 | 154.6 mV | 168.7 mV (-9 ps) | 1.198 pJ/bit |
| ss_hot | 50 | shut (-25.1 mV) | 66.0 mV (+29 ps) | 0.946 pJ/bit |
| ss_cold | 51 | shut (-5.9 mV) | 133.7 mV (-25 ps) | 0.881 pJ/bit |

The last eye column moves the lane's own sampling instants by a fixed shift in the recorded waveform of the same
run, which is what another clock code would give apart from the slicers' kickback. At both ss corners the
typical clock code samples far from the eye centre, so the errors come from the phase and not the opening. The
lane at each corner needs its own clock code, which the eye scan of the link model will choose.

## Still open

- ss_hot has the lowest through gain (1.44), set by the fold sources and the through pair near triode at
  0.665 V. Raising the delay stage's output common mode there would push the through pair further into
  triode: with through_gm driven directly at ss_hot its gain is 1.44 at 0.416 V, 1.32 at 0.45 V and 1.16 at
  0.48 V.
- The tap codes were not refitted to the equalised responses, because the pulse decks of the codes procedure do
  not reach an operating point with the new sum_fold (source stepping fails there, while the PRBS lane decks at
  tt, ss_hot and ss_cold converge).
