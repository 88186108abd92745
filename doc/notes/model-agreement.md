# Model against the lane on eye height

The lane bench compares the transistor lane's eye at the slicer input with the link model's eye on the same
bits and codes. The model's eye is taken from the characterised responses by superposition, without noise, at
the decision times of the characterisation.

## Figures

`signoff run`, lane bench, schematic against model, 127 compared bits:

| corner | lane eye | model eye | error | limit |
|---|---|---|---|---|
| tt | 156.93 mV | 177.19 mV | 12.91 % | 20 % |
| ss_hot | 67.74 mV | 84.15 mV | 24.22 % | 20 % |
| ss_cold | 136.63 mV | 147.75 mV | 8.14 % | 20 % |
| ff_cold | 186.75 mV | 200.23 mV | 7.22 % | 20 % |

## Cause

The model is optimistic at every corner. Its superposition check against a transistor PRBS run of the
characterisation deck is 9.6 % at tt and 12.4 % at ss_hot, the worst of the four, and at ss_hot the lane starts
from a supply ramp rather than from the DC point that the characterisation decks find. The tap weights come from
a DC table that differs from the pulse areas by 14 to 16 % for tap a0, whose input carries rx_input's
common-mode swing. Which of these dominates at ss_hot has not been separated.

## Attempts

| attempt | change | worst figure | run |
|---|---|---|---|
| 1 | characterisation on the reduced deck, codes trained on the model | 24.22 % at ss_hot | `signoff run`, schematic |
