# dl_stage output common mode

The output common mode of dl_stage is held at 11/14 of VDD (VDD less 0.15 V at 0.70 V) at every corner, apart
from the tail currents, which come from the stage's own constant-gm core and rise about 1.4 times from ss_cold
to ss_hot. rx_input holds its output at the same level, so every tap and every stage sees the same input common
mode.

## Design

- The TIA loads RLp and RLn hang from a shared node (ltop) instead of VDD. Only common-mode current flows into
  ltop, so the differential load is the two resistors alone and the gain stays gm times R.
- A wide slvt PMOS (Ntop, 768 fins) feeds ltop from VDD. It works in triode and drops 25 mV at ss_hot and 59 mV
  at ss_cold, with its gate at 0.40 and 0.45 V.
- Two 80 kohm resistors sense the output common mode. A two-stage amplifier compares it with the target and
  drives the gate of Ntop. The second stage copies the current density of the first stage's mirror, so the
  amplifier has no built-in offset. A Miller capacitor with a series resistor compensates the loop.
- The target comes from a 30k/110k divider of VDD. A reference drawn from VDD alone is exact at 0.70 V and
  7.5 mV off VDD less 0.15 V at 0.665 V and 0.735 V. This leaves 2.5 mV for the loop and for mismatch.
- The gm-stage loads R1 stay on VDD. Their drop follows the tail current (0.20 V at ss_hot, 0.14 V at ss_cold),
  which moves only the internal node x and leaves every device saturated.

The TIA loads drop at most 0.12 V at ss_hot, so RL is 320 ohm (730 before) and the TIA's open-loop gain is
lower. RF is 16 kohm, so the stage works close to a cascade of the degenerated pair and the TIA device. C1 is
12 fF and the output capacitor an slvt gate capacitor of 462 fins (30 fF at tt), which with the input pole set
the delay on the lane's edge near 30 ps at tt (note on the delay stage on the lane's edges).

## Figures

Schematic. Delay and gain from `signoff sim signoff/plux.toml delay_stage --corner C` on the cells of commit
5a0aeab, output CM of stage a1 from the operating point in that run's log. The bench drives
every first stage at the stage's own output common mode, which is now rx_input's as well, so the gain of the
first stage is the gain of every stage. The chain gain is that of the two stages of a line.

| corner | output CM (V) | VDD less 0.15 V | stage gain | chain gain | stage delays (ps) |
|---|---|---|---|---|---|
| tt | 0.5499 | 0.550 | 1.051 | 1.104 | 29.69 to 30.73 |
| ss_hot | 0.5216 | 0.515 | 0.952 | 0.907 | 40.06 to 41.36 |
| ss_cold | 0.5225 | 0.515 | 0.996 | 0.992 | 39.67 to 40.94 |
| ff_cold | 0.5774 | 0.585 | 1.118 | 1.250 | 21.13 to 21.92 |

Before the change (same bench, commit 9e1f07b) the output CM was 0.4156 V at ss_hot and 0.4819 V at ss_cold,
the stage gain 1.015 and 0.961, and the delays 41.04 to 41.65 ps and 40.49 to 41.13 ps.

The spread of gain with process comes from the core. Its gm times Rdeg is 1.14 kohm-mS at ss_hot, 1.17 at
ss_cold, 1.21 at tt and 1.27 at ff_cold, because the core runs in moderate inversion, and the signal devices
track it within 3 %.

## Operating point

One stage behind another, from a hand deck of two stages whose first is driven at VDD less 0.15 V through
800 ohm. Currents are per device, Vds against the kit's Vdsat.

| device | ss_hot current | ss_hot Vds / Vdsat (V) | ss_cold current | ss_cold Vds / Vdsat (V) |
|---|---|---|---|---|
| N1 (gm pair) | 194 uA | 0.231 / 0.137 | 135 uA | 0.279 / 0.103 |
| Nt1p (gm tail) | 194 uA | 0.236 / 0.137 | 135 uA | 0.246 / 0.103 |
| N3 (TIA) | 306 uA | 0.309 / 0.122 | 219 uA | 0.257 / 0.094 |
| Nt2 (TIA tail) | 612 uA | 0.213 / 0.136 | 437 uA | 0.266 / 0.103 |
| Nb1 (core) | 24.9 uA | 0.285 / 0.137 | 17.2 uA | 0.278 / 0.103 |
| Nasense, Naref (amplifier pair) | 5.1 uA | 0.229, 0.222 / 0.085 | 3.5 uA | 0.206, 0.205 / 0.065 |
| Nat (amplifier tail) | 10.2 uA | 0.348 / 0.137 | 7.0 uA | 0.306 / 0.104 |
| Ngain (second stage) | 10.4 uA | 0.269 / 0.102 | 7.3 uA | 0.218 / 0.073 |
| Nsink (second-stage load) | 10.4 uA | 0.396 / 0.137 | 7.3 uA | 0.447 / 0.104 |
| Ntop (triode) | 618 uA | 0.025 | 437 uA | 0.059 |

| node | ss_hot | ss_cold |
|---|---|---|
| output CM | 0.5216 V | 0.5225 V |
| x (gm-stage output) | 0.467 V | 0.525 V |
| ltop | 0.640 V | 0.606 V |
| Ntop gate | 0.396 V | 0.447 V |
| stage supply current | 1.1 mA | 0.8 mA |

At tt the stage draws 1.10 mA (1.03 mA before), of which the amplifier and divider take 25 uA.

## Start-up and settling

A hand deck ramps the supply from 0 to VDD in 1 ns with every node at zero (`uic`) and a dl_stage and a
tap_bias on it. The dl_stage core current at 5 ns equals its DC value at every corner (24.5, 24.9,
17.2 and 30.8 uA at tt, ss_hot, ss_cold and ff_cold). The output CM is within 1 mV of its DC value at 20 ns
(within 6.1 mV at 5 ns at ss_hot).

With the supply stepped by 20 mV in 10 ps the output CM moves by the target's 15.7 mV with no overshoot. At
ff_cold it rings at about 3 GHz for 1 ns around the final value. At ss_hot the last 1.5 mV settle over about
10 ns, because Ntop in triode gives the loop little gain there.

## Mismatch

A hand deck of one stage with a seeded threshold offset of 10 mV / sqrt(nfin) on every device (20 seeds) gives
an output CM sigma of 3.7 mV at ss_hot and 3.1 mV at tt, ss_cold and ff_cold, with the amplifier at 32 fins a
device. With the amplifier at 8 fins and Ntop at 384 fins the sigma was 7.3 mV at ss_hot and 6.0 mV at ss_cold.
Seeding one group at a time at ss_hot showed that 5.5 mV of it came from the core: a core current a few
percent high raised the load drop beyond what Ntop could give at 25 mV, and the output fell by up to 17 mV.
Ntop at 768 fins keeps its gate near 0.4 V there, and the Miller capacitor of 40 fF (20 fF before) keeps the
loop damped at ff_cold with the larger gate. One sigma is more than the 2.5 mV that the divider leaves at
0.665 V and 0.735 V, so the 10 mV window holds on the nominal schematic, while with mismatch the margin left is about 0.8
sigma at ss_hot, ss_cold and ff_cold and 3 sigma at tt.

## Attempts that were not kept

Each was a hand deck of two stages, schematic.

- PMOS bleeds beside RL and R1 (rvt, gates from a replica loop with a single-stage amplifier). At 0.15 V of
  Vsd a bleed is close to triode (Vdsat 0.207 V at ss_hot) and its gds was 2.5 times its current over a volt,
  0.35 mS for 139 uA. The gain fell to 0.767 at ss_hot against 0.920 at tt. The bleed carries the part of the
  tail current above the load's share, so it grows hot and the gain cannot hold over temperature this way.
- The top node with a single-stage amplifier (NMOS pair, PMOS mirror). The top gate must sit at 0.23 to
  0.46 V, so the pair's drain on the output side fell to within 0.1 V of its source and the amplifier's gain
  collapsed. The output CM was 11.4 mV above VDD less 0.15 V at ss_cold and 6.8 mV under the target at
  ss_hot. With 192 fins in Ntop the top device also ran out of range at ss_hot (0.4964 V). The two-stage
  amplifier and a wider Ntop fixed both.
- A replica of one half stage at one eighth of the current, with its own top device, in place of the sense
  resistors (commit 92c023f). It held the output within 1.3 mV of the target at every corner, like the sense
  resistors, but it drew 60 uA more, and its small devices (8 fins in the TIA tail copy against 128) gave an
  output CM sigma of 12.1 mV at ss_hot in the seeded deck of the mismatch section. The sense resistors
  cost 0.4 % of gain.
- With C2 at 59 fF, which keeps the old RL times C2, the delay was 39.72 to 41.48 ps at tt, because the weaker
  TIA feedback no longer speeds up the x and output poles. C2 of 30 fF and C1 of 2 fF bring it to 30 ps.
