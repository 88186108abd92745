# dl_stage output common mode at ss hot

The output common mode of dl_stage falls below the 0.45 to 0.50 V window at ss hot. This is missed, and the
stage is kept on a pure constant-gm bias because its gain then holds at every corner.

## Cause

The constant-gm reference runs its devices in weak to moderate inversion, where gm/I falls as temperature rises.
Holding gm against the load resistors therefore makes the bias current, and with it the drop across every load,
close to proportional to absolute temperature. The drop is 0.183 V at ss cold and 0.249 V at ss hot, a ratio
of 1.36, while the window allows at most 1.30 (0.165 V to 0.215 V of drop at 0.665 V). Ideal resistors have
no temperature coefficient to absorb it.

## Figures

Schematic, `python3 bench/delay_stage.py` with PLUX_CORNER set, output common mode of stage a1 from the
operating point in the run's log.

| corner | output CM (V) | small-signal gain | stage current (mA) |
|---|---|---|---|
| tt | 0.482 | 1.003 | 1.03 |
| ss_hot | 0.416 | 1.015 | 0.98 |
| ss_cold | 0.482 | 0.961 | 0.72 |
| ff_cold | 0.512 | 1.044 | 1.31 |

The stage currents come from hand runs of a single stage with its own supply source.

## Alternatives tried

Both were run at tt, ss_hot and ss_cold on the schematic in hand runs, and neither was kept.

- Half the tail current from a resistor-fed diode, half from the constant-gm core. The CM at ss hot rose
  to 0.444 V (still out) and the gain there fell to 0.886.
- Pull-down resistors of 6.2 kOhm on the outputs with the transimpedance stage at half current. The CM came
  to 0.453 V at ss hot and 0.493 V at ss cold, but the gain at ss hot fell about 10% below tt and the two-stage
  compression at +-75 mV reached 1 dB.

## Consequence

The next stage and the tap inputs see the lower common mode only where the NMOS threshold is also lowest
(0.181 V at ss hot), so the tail nodes keep about 0.14 V at ss hot against 0.21 V at ss cold. A fix that keeps
both the window and the gain needs a common-mode path that does not touch the differential load, such as
PMOS bleed sources with their own temperature-tracking reference.

## Effect on the through path

With the through transconductor at twice the current, its pair sits close to triode at ss hot, because its
drain is held near VDD less the lvt quad's Vgs. A higher input common mode lifts the pair's source and takes
Vds from it. A hand deck of the summing side at ss_hot, with through_gm driven directly at a set common mode,
gave a through gain of 1.44 at 0.416 V, 1.32 at 0.45 V and 1.16 at 0.48 V (schematic). Moving the stage's
output into the 0.45 to 0.50 V window at ss hot would therefore cost through gain, and the low common mode
is kept.

These figures predate the change of through_gm to an lvt pair and slvt quads (see the note on tap gain against
input common mode), which moves its pair further from triode. They have not been rerun since.

## On the present taps

We measured the common modes again on the taps and through_gm with lvt pairs and slvt quads. The figures come
from the operating point of a hand DC deck of the receiver (three lines behind 50 ohm into pad_esd and rx_term,
three rx_input, the canceller and four slicers, zero codes, schematic). The lines are held by DC sources, with
the victim and neighbour B near their low level and neighbour A at 0.875 VDD at its tap.

| node | tt | ss_hot |
|---|---|---|
| dl_stage outputs (victim's stage, both stages of a neighbour) | 0.481 to 0.482 V | 0.416 V |
| rx_input outputs | 0.545 V | 0.518 V |
| fold nodes | 0.469 V | 0.430 V |
| summing node | 0.283 V | 0.283 V |

The stage still sits 34 mV below the window at ss_hot, as on the earlier taps. At ss_hot the trained codes
(+5, -5, -1 on each line) move none of these nodes by more than 1 mV. This common mode does not cause the canceller's miss at
ss_hot (note on the canceller bench, residue at ss_hot). A rectification of the crosstalk in dl_stage and
through_gm, whose sign follows the victim level, is seen there, and it was not traced to the tail Vds.
