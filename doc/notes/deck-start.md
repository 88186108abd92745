# Operating point of every deck

Every ngspice deck of the benches and the characterisation now reaches its operating point through one helper,
the start that `spice.run` writes into the deck. A deck never sets `optran` or `gminsteps` itself, and the helper
refuses a deck that does.

## Order of attempts

The helper writes one `optran` line at the head of the deck's control block (or in a control block of its own)
and runs the deck. The next attempt runs only when ngspice reports that the operating point could not be
simulated, or that the transient stopped at its initial time point.

| attempt | optran flags | what ngspice does |
|---|---|---|
| dc | 1 G 1 | Newton from the deck's own start values (`.ic`, `.nodeset`), gmin stepping where G is 1, source stepping, and then the supply ramp in the same run |
| held | 1 G 1 | the dc attempt again with further `.ic` holds, only for a deck that names them |
| gmin | 1 1 1 | the same with gmin stepping, only for a start that skips it in the dc attempt |
| ramp | 0 0 0 | a fresh run straight into the supply ramp |
| fine | 0 0 0 | the fresh ramp again at a 2 ps step, only for a start whose ramp steps above 2 ps |

The supply ramp is ngspice's transient operating point. Every source is held at its value at t = 0, the supplies
ramp up from zero over the rise time, and the circuit then rests until the rest time. The state at the end is
the operating point from which the analysis starts. The fresh ramp comes last because a failed DC search can
leave NaN node voltages behind it, and a ramp in the same run then starts from them (crossed corners, operating
point of the slicer and clock decks). A failed attempt keeps its deck and log as NAME_dc, NAME_held, NAME_gmin or
NAME_ramp, and the bench says on stderr which attempt found the operating point. A deck with no operating point
after the last attempt raises, so its bench fails.

The fine attempt was added for the lane and canceller decks at ss_cold, whose 5 ps ramp can stop with "timestep
too small" after singular-matrix warnings at the thermal node of a switch that carries no current at the deck's
codes. The same decks ran to the end with a 1 ps or a 2 ps ramp step (note on the operating point at ss_cold). The
fine attempt costs a fresh ramp at two and a half times the steps, so it is tried last.

## Starts of the decks

| deck | gmin stepping in the dc attempt | ramp step, rise, rest | rest set by |
|---|---|---|---|
| lane and canceller (receiver holds in the DC search) | no | 5 ps, 200 ps, 20 ns | tap bias, 2.3 ns at ss_hot |
| characterisation timing deck | no | 1 ps, 500 ps, 30 ns | cml2cmos gate bias, 2.9 ns |
| slicer bench | yes | 1 ps, 500 ps, 15 ns | refp and refn, 1.44 ns |
| clock bench | yes | 1 ps, 500 ps, 30 ns | cml2cmos gate bias |
| every other deck | yes | 1 ps, 500 ps, 30 ns | |

Gmin stepping never converges on the lane deck and costs over a minute there, and on the timing deck both kinds
fail at every corner before source stepping succeeds, so those decks leave it to the gmin attempt. The 1e12 Ω
node shunt of the lane, canceller and tap_weight decks is the same constant in all three.

The lane and canceller decks hold three receiver nodes with `.ic` during the DC search (note on the lane
operating point at ss_hot, Receiver holds for the DC search), and with them find a DC solution at every corner
but for the canceller's trained quiet deck at ff_cold, which started from the fine ramp in the whole runs of
commits a241325 and 71c3964. ngspice applies `.ic` lines only in the DC search and ignores them during the ramp.

That deck's source stepping meets a singular matrix inside the output pullup of a neighbour's TX divider flop,
and holding the flop's node y at the supply, where its precharge device leaves it while ck0 is low, removes it.
The same hold makes the source stepping of the trained active deck fail at the thermal node of a trim DAC
switch, so the canceller decks name the y holds as further holds, and the helper adds them only in the held
attempt after a failed dc attempt. At ff_cold the trained quiet deck then starts from DC at 5 CPU s of search
(note on bench run time, Second DC search at ff_cold).

At 0 °C the lane deck's 5 ps ramp does not start (a singular matrix at a tap code node on the first step), while
a 1 ps step does (note on the lane operating point at ss_hot). The lane and canceller decks find their DC
solution at both cold corners, so the ramp is not needed there, and a deck that did need it would fail rather
than pass.

## Fault found on the way

Before the helper, the start was made four ways: an `optran 1 0 1` line in the lane and canceller decks, a
rerun from the supply ramp in the slicer and clock benches, a rerun with gmin stepping for the timing deck, and a
retry of its own in the canceller bench. That retry removed `gminsteps=0` from the `.option` line, but the
deck's `optran` line sets the gmin step count as well and overrides the option. The retry therefore ran the
same solver again and added no gmin stepping. It could have been reached on the canceller's zero-code active
deck at ss_cold in the whole run before the node shunt, which still found no operating point (note on the
operating point at ss_cold). With the shunt every canceller deck has found its operating point in its first run. In the helper the gmin attempt
sets the flag in `optran` itself, and a unit test checks the flags of every attempt.

## Effect on the figures

Where the DC search succeeds in the first run, the deck runs as before, because `optran` only changes what
happens after a failed DC search. The first attempt of the lane and canceller decks is the run they made before,
and the timing, slicer and clock decks keep the DC search they had. Decks without a start of their own now end
their first run with the supply ramp in place of ngspice's default transient operating point.

With the helper in place we ran these benches one at a time and compared every printed figure with the last
whole run (`signoff run` on a clean clone of commit 977cb9b, schematic):

| run | figures | against the whole run | start |
|---|---|---|---|
| `signoff sim signoff/plux.toml canceller --corner tt` | 23 | all equal, 14.923 dB | every deck from its DC solution |
| `signoff sim signoff/plux.toml lane --corner ss_hot` | 24 | all equal, eye 62.29 mV, 0 errors, model 21.48 % above | lane deck from the ramp at the dc attempt, as before |
| `signoff sim signoff/plux.toml canceller --corner ss_hot` | 23 | all equal, 8.424 dB | trained decks from the ramp at the dc attempt, zero-code decks from DC |
| `signoff sim signoff/plux.toml tap_weight --corner tt` | 69 | all equal | DC |
| `signoff sim signoff/plux.toml slicer_offset --corner tt` | 52 | all equal | DC |

The clock bench has no whole-run figures, so `PLUX_CORNER=tt python3 bench/rx_clock.py` (clock, words, margin
and delay parts) ran once with the helper and once from a copy of commit 977cb9b. Its 36 figures are equal, and
every deck found its DC solution (gmin or source stepping), so the optran line never acted. The canceller
at ss_cold and ff_cold, the lane at the other corners and `make crossed` were not run with the helper. At X1 and
X3c the slicer and clock decks whose DC search fails now try the ramp in the same run before the fresh one, so
their start there may differ from the runs in the note on crossed corners.
