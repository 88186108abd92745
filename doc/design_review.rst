Design review
=============

The plan was reviewed against the specification before design work, by reading and hand calculation: ordinary
operation, limits and mode changes, and budgets. Each finding below has a failing case, its severity, the fix
taken into the design, and the test or run that covers it. Where that test belongs to later work, the row says so
and the part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An RC-set delay stage grows by 1.44 at ss (resistors and capacitors both +20 %), so a stage centred on
       31.25 ps at tt reaches the 45 ps limit at ss, and beyond it with any tolerance.
     - high
     - ``dl_stage`` is centred on 29 ps at tt with explicit capacitors and keeps its gain with a constant-gm bias.
       The ss-to-tt delay ratio of the first-cut stage is reported.
     - ``delay_stage`` bench, five stages loaded as in the canceller (rows ``stage_delay``,
       ``stage_delay_typical``). First cut, ``bench/delay_stage.py`` at each corner (schematic): 29.4 ps at tt, 40.9 ps
       at ss_hot, 20.2 ps at ff_cold, so the ss_cold-to-tt ratio is 1.38 and the margins are 4.1 ps to 45 ps and
       5.9 ps to 14 ps.
   * - 2
     - The input stage's gate sits near 0.875 VDD, leaving about 165 mV for its load at ss, so a gain above one is
       out of reach once degenerated. With one side on vref, the whole swing lands on one output, which clips near
       cut-off with the victim low, and up to 69 % of that polarity's crosstalk survives cancellation.
     - high
     - ``rx_input`` is a degenerated pair with a split tail, so both outputs swing. Its gain is 0.5 to 0.7 and the
       through transconductor makes up the rest. The gains at the two settled levels must match within 10 %, and
       every load keeps 1.5 times its largest excursion as DC drop at ss.
     - ``rx_input`` bench (compression on each polarity, both level gains). First cut, ``bench/rx_input.py`` (schematic): compression at most 0.53 dB and the level gains
       within 6 % at tt, but 10.26 % apart at ss_hot, which stands open in ``signoff/pending``. The canceller
       bench with the victim held low and high is later work.
   * - 3
     - One 6-bit DAC on the error slicer cannot span trim and level (-40 to +190 mV at 3 mV steps needs 77 steps),
       so its code saturates, every error sign is +1 and the taps drift to their range limit.
     - high
     - Separate ``trim_dac`` (6 bits signed, about 2 mV) and ``level_dac`` (7 bits, 2 to 3 mV), summed on the
       slicer's second pair.
     - Slicer bench (trim and level step and span). ``bench/slicer.py`` at tt (schematic): trim step 2.08 mV over -66.7 to
       +64.2 mV, level step 2.63 mV reaching 388 mV with the trim. ``bench/slicer_offset.py`` at tt leaves at most
       2.19 mV after trim over 20 seeds. The seeded ``slicer_offset`` bench and
       the logic case with a 150 mV level and a -40 mV offset are later work.
   * - 4
     - The crosstalk peaks at the neighbours' edges, half a UI from the data sample. Adaptation at the data phase
       alone zeroes the sampled crosstalk but cuts the peak by only 5 to 11 dB.
     - high
     - Adaptation runs with the victim at mid level and the neighbours on PRBS, takes the error sign at zero level,
       and steps the clock over four phases a quarter UI apart with a table of neighbour bits per phase.
     - Logic bench case ``narrow_fext_phases`` (model, 6 ps front end): the stepped phases cut the peak crosstalk
       over a PRBS-7 window by 11.4 dB, adaptation at the data phase alone by 5.0 dB (``make logic`` with each
       line's codes held to a zero sum). The ``canceller`` bench
       prints the window peak (``xtalk_reduction_db``) beside the reduction at the sampling instants
       (``sampled_reduction_db``).
   * - 5
     - Adaptation ran before the clock scan, at the reset clock code, so the taps were fitted off the eye centre
       and the scan then chose a phase for the wrong taps.
     - high
     - The sequence is scan (taps zero, neighbours quiet), adaptation, then rescan, with adaptation repeated when
       the data phase moves by more than one step.
     - Logic bench case ``half_ui_start``: a run started half a UI from the eye centre ends within one step of
       every code of a run started at the centre (model, Verilated controllers).
   * - 6
     - With the through path built as a tap at a fixed code, a tap step is at least 3 % of through, and a tail DAC
       under one fixed pair makes the weight follow gm(I), so code 1 is already 0.06 to 0.11 of through.
     - medium
     - ``through_gm`` is its own cell at 2.2 to 2.9 times a tap's full-scale current, and every DAC bit is a whole
       Gilbert slice, so the weight is linear in code. Adaptation ends on the rounded mean of its last updates.
     - ``tap_weight`` bench, codes 1 to 5 printed. ``bench/tap_weight.py`` at tt (schematic): code 1 is 0.0147 of through and steps are
       equal within 1 % nominal, 0.74 LSB smallest over ten seeds, reach ±0.456. The dither case on the
       canceller bench is later work.
   * - 7
     - A binary tail of small units has a 15-to-16 carry whose mismatch sigma is about a third of an LSB, so
       negative steps are expected over seeds and corners.
     - medium
     - Unit slice of at least 8 fins at moderate gm/I, or unary top bits.
     - ``tap_weight`` bench prints the smallest step in LSB, nominal and over ten fixed seeds of 10 mV/√fin at
       every corner (``tap_monotonic``).
   * - 8
     - Neighbours driven from bench sources straight into an SST lack the victim's mux, serialiser and predriver
       delay, so their edges sit about 0.3 UI off the victim's and the tap sign table is wrong.
     - medium
     - Each neighbour is a copy of the victim's ``tx_lane`` on the same clocks and a bench supply, outside the
       energy figure.
     - ``lane`` bench prints the neighbour-to-victim edge offset: -0.007 and -0.003 UI at tt, and within
       0.01 UI at ff_cold and ss_cold (``signoff sim``, schematic). The logic case at 0.5 UI
       skew is later work.
   * - 9
     - The model left out the victim's own FEXT onto each neighbour line, which the neighbour taps pass into the
       summer as peaking on lone bits, and so enlarged the eye by 9 to 11 %.
     - medium
     - The model carries the victim-to-neighbour FEXT through each tap.
     - ``make model-test``: the victim's FEXT through a neighbour's tap at ±10 codes gives eyes of 105 and 95 mV
       on a hand-built channel. ``model_agreement`` on the lane stays open in ``signoff/pending``.

Cases on the training sequence
------------------------------

A second reading of the plan found three cases in the logic. Each holds for the plan as written. The rule below
is what the logic does, and the logic bench (``make logic``, the ``logic`` bench of ``signoff/plux.toml``)
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Rule for the logic
     - Covered by
   * - R1
     - Adaptation multiplies the error sign by neighbour bits, but the slice has no slicers on the neighbour lines
       and no neighbour-data input. With words from adjacent slices, each divider starts at its own phase, so the
       bit offset between an error sample and a neighbour word changes at every power-up and the codes wander.
     - The RX controller takes each neighbour's word from the adjacent slice. Before adaptation it finds each
       neighbour's bit offset by correlation with the error sign, and flags a failure when no offset stands out.
     - Logic bench cases ``alignment_equal_phases`` and ``alignment_distinct_phases``: at each of the eight
       divider start phases both offsets found equal the model's own, with no flag.
   * - R2
     - At ff cold the clock delay spans about one UI. An eye centre near the end of the range leaves two of the
       four adaptation phases outside it, and an open region across the end of the range appears as two pieces in
       the eye scan.
     - The delay code is treated as circular. A phase beyond either end moves by one UI in codes and shifts the
       neighbour-bit table by one bit. The eye scan joins the two ends of the range.
     - Logic bench cases ``circular_phase_low`` and ``circular_phase_high``: the eye crosses an end of the range
       and the first commit lands within 2 codes of the model's own centre.
   * - R3
     - The rescan's first clock-delay write restarts adaptation, which sets the victim to mid level, so the rest of
       the scan sees no data. After calibration the sequencer has no state that holds the scan's patterns.
     - A SCAN state follows calibration and adaptation, holds the patterns the scan needs and accepts clock-delay
       writes. Adaptation restarts only on an explicit commit of a changed data phase.
     - Logic bench cases ``scan_writes_keep_adapt`` (rescan writes and an unchanged commit, no restart) and
       ``moved_commit_restarts_adapt`` (a commit moved by 3 codes restarts adaptation once).

Findings on the first lane
--------------------------

The first transistor lane was reviewed by reading its netlists, notes and figures, rerunning CI on a clean clone
and fitting the codes procedure's pulse responses again. The revised plan was then read against the
specification. Figures below come from the schematic unless they name the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The eye at the slicer input is 30.2 mV at tt and shut at ss_cold. The through path has a gain of 1.07
       where the plan has about 2, and nothing equalises the 5 dB channel (a 1010 pattern reaches 46 % of the
       settled swing).
     - high
     - ``through_gm`` and every tap slice carry twice the current at the same density, ``sum_fold``'s fold
       sources are wider and degenerated, and ``rx_input`` holds 22 fF across its degeneration, a zero near
       2 GHz with about 9 dB of peaking. All three data lines use the same ``rx_input``.
     - ``rx_input`` bench at every corner (gain match at most 6.78 %, and 8.91 % at ss_hot with passives at
       0.8, compression at most 0.34 dB). ``lane`` at every corner on the codes trained on the model: eyes of
       171.0, 60.7, 138.6 and 199.1 mV at tt, ss_hot, ss_cold and ff_cold, and 1.192 pJ/bit at tt (``.ci/run``
       on a clean clone of commit 6a84a30, schematic).
   * - 11
     - The crosstalk that the codes procedure fitted held the slicers' clock kickback (about 3 mV at a period of
       2 UI) and a start-up transient, so the fit showed 7 dB and the canceller's limit was misread.
     - high
     - The ``canceller`` bench takes the crosstalk as the difference between runs with the neighbours switching
       and quiet after a lead-in, and prints the kickback as its own figure. Each ``slicer_sa`` input carries a
       0.16 fF neutralisation capacitor to the opposite drain node in place of the first 3-fin dummies, whose
       floating nodes cost the operating point at crossed corners. ADAPT holds each neighbour's three codes to a
       zero sum, so no net code passes the neighbours' levels into the summing node.
     - ``canceller`` bench at every corner (``.ci/run`` on a clean clone of commit 6a84a30, schematic): 14.84,
       8.71, 11.36 and 14.43 dB at tt, ss_hot, ss_cold and ff_cold, with kickback of 3.3 to 8.2 mV. The row is
       missed at ss_hot, where this run trained +5, -4, -1 on each line, and stands in ``signoff/pending``. The
       same cells give 13.22 dB there with +5, -5, 0 (hand runs of the bench's decks).
   * - 12
     - The lane deck finds no operating point at ss_hot. The TSPC dividers and demuxes have no stable DC state
       with the clocks held, because their storage nodes are set by leakage, which grows with temperature.
     - high
     - Every deck starts through one sequence of attempts (DC search, gmin stepping, a fresh supply ramp, and a
       fresh ramp at a 2 ps step). When the DC search fails, the lane deck starts from a 200 ps supply ramp and
       20 ns of rest, after which the front end and summing node sit within 0.22 mV of the DC solution of a split
       deck. Keepers on every TSPC node were not taken, because they slow every flop at the corner where speed is
       tightest.
     - ``lane`` at ss_hot starts from the supply ramp and gives 0 errors in 127 bits with an eye of 60.7 mV
       (``.ci/run`` on a clean clone of commit 6a84a30, schematic). The start-up check of the clocked blocks
       (``bench/power_up.py --folder`` on that run's lane folder) finds the TX clocks running from 121 and
       184 ps, the RX clocks and ``rx_div`` settled by 529 ps, and no error in the first 16 pad bits or in 141
       demux bits, all before the eye window opens at 1 ns. The phase of ck_odd against ck_even comes within
       2 ps of its final value only at 1.8 ns, as it does from a DC start. In the same run the four canceller
       decks at ss_hot also started from the ramp, and the canceller's trained quiet deck at ss_cold only from
       the fresh ramp at 2 ps.
   * - 13
     - The seeded ``tap_weight`` and ``slicer_offset`` benches took 20 to 30 minutes a corner, and a clean-clone
       CI run timed out on a busy machine.
     - high
     - Both benches start every deck from operating points solved once (tap_weight from every slice off and
       every slice on, slicer_offset from reference units), with the same seeds, codes and rows.
     - ``tap_weight`` fell from 1066 to 264 CPU s at tt with identical figures, ``slicer_offset`` from 856 to
       410 CPU s, whose thresholds repeat to 0.6 to 0.9 mV of the old deck's. ``slicer_offset`` now reads the
       first decision from a latch set to each state, and with the summing-node source it fell from 753 to
       363 CPU s at tt and from 654 to 385 CPU s at ss_hot on a loaded machine (note on bench run time, section
       Slicer offset bench). In the whole run on a clean clone of commit 6a84a30 the slicer_offset decks took 335
       to 384 CPU s a corner and ``.ci/run`` took 2136 s of wall time on 8 cores.
   * - 14
     - Correlating the error sign with a neighbour's bits ties two offsets, because the crosstalk is close to a
       derivative, so the tap sign table can fall one bit late and adaptation stalls with no flag.
     - high
     - ALIGN correlates the error sign with the neighbour's transitions, a quarter UI after the data phase, and
       raises ``nbr_align_fail`` when no offset stands out.
     - Logic bench cases ``alignment_equal_phases`` and ``alignment_distinct_phases`` (every divider start
       phase, offset checked against the true one).
   * - 15
     - In an array two adjacent slices ask opposite states of one transmitter during their scans and adaptation.
     - high
     - Training runs in two parity groups under a link-level schedule, with a ``grant`` input and
       pattern-request outputs on ``rx_ctrl``.
     - Logic bench case ``two_slices_parity_schedule``.
   * - 16
     - At a through gain of 2 the fold sources' mismatch would reach about 28 mV sigma at the slicer input,
       against a trim range of ±40 mV.
     - medium
     - Fold sources of 448 fins with 22 Ω source resistors, and signal current doubled faster than the
       sources' mismatch current. A hand seeded run gave 5.89 mV sigma at ss_cold.
     - ``sum_offset`` bench: with the input stages, slicers and taps' idle tails added, the summing-node offset
       is 16.2 mV sigma at tt and 14.8 mV at ss_cold over ten seeds, above the 10 mV aimed at, and the CAL search
       brings every seed inside the trim range (57.1 mV at ss_cold). These figures come from ``signoff sim`` runs
       of the bench at tt and ss_cold on earlier cells (schematic, through gain 2.0 at tt), because the bench
       carries no row and the whole run leaves it out. The aim stands open in ``signoff/pending``.
   * - 17
     - The CI budget left out the canceller bench, about 18 CPU minutes a corner as four whole-lane runs.
     - medium
     - A reduced canceller deck without the victim's serialiser, word path or forwarded-clock receiver copies.
     - In the whole run on a clean clone of commit 6a84a30 the canceller bench took 1006 to 1504 s of wall
       time a corner and the lane bench 1298 to 1544 s (from the run folders' file times), and ``.ci/run`` took
       2136 s on 8 cores (signoff spec 1977 s), above the aim of 30 minutes. The run time stands open in
       ``signoff/pending``.
   * - 34
     - Driven as in the lane, the stages delayed 24.5 to 27.9 ps at tt.
     - high
     - Near-equal poles, two on gate capacitors that hold their RC over corners; wider input pole on first stages.
     - ``delay_stage`` on the lane's drive, every corner.

Findings on bias over temperature
--------------------------------

A review of the slice after its logic, model and corners compared ss_hot with ss_cold, which differ only in
temperature, by hand decks of single blocks and the lane's waveforms. The biases held current where the circuits need gm. The fixes below are taken into the
cells, and the runs that cover them are the whole run of ``.ci/run`` on a clean clone of commit b463907 on the
schematic, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - At ss_hot the eye was 60.7 mV against 138.6 mV at ss_cold. The victim's pulse at the summing node peaked
       at 115 mV hot against 201 mV cold. rx_input's Vgs/R bias left its pair's gm at 2.65 against 3.50 mS, the
       summer's common gate fought fold sources of nearly equal output conductance (42 % of the signal current
       reached the load hot, 57 % cold), and the first delay stage ran at rx_input's higher common mode with a gain
       of 0.835 hot and 0.949 cold.
     - high
     - rx_input takes its tails from a constant-gm rvt core at the pair's density, with start-up. dl_stage keeps
       its own constant-gm core, tap_bias is an lvt constant-gm core at the tap pairs' density, and through_gm
       and every tap slice mirror it. sum_fold has fold sources of twice the fins and a common gate whose gate is
       driven from its own fold node by a booster, so 0.898 of the signal current reaches the load hot and
       0.960 cold (hand deck, note on the boosted common gate), with a 725 Ω load. The first stage sits at its
       own output common mode, which equals rx_input's. through_gm's pair drains straight onto the fold nodes.
     - lane: eye 126.6 mV at ss_hot against 171.5 mV at ss_cold, no error in 127 bits at any corner.
       Characterisation (model bench): victim pulse peak 170.6 mV at ss_hot against 221.7 mV at ss_cold, 0.770
       of it against the aim of 0.8, which stands open in ``signoff/pending``. delay_stage: first-stage gain
       0.952 at ss_hot and 0.996 at ss_cold.
   * - 19
     - The front taps, fed from rx_input, saw an input common mode 0.102 V above the taps behind a stage at
       ss_hot, so a code weighed 0.0130 of through on taps 0 and 3 against 0.0147 on the others and a zero sum
       of codes left a net weight.
     - high
     - rx_input's outputs are held at VDD − 0.15 V by replica-set bleeds beside the loads, and every dl_stage's
       at 11/14 VDD by a common-mode loop on the top of its loads, so the two agree within 8 mV at every corner.
     - tap_weight with taps 0 and 3 at rx_input's output common mode and the others at a stage's, both from
       the receiver's own operating point: input difference within 1 mV and weight per code within 0.07 % over
       the six taps at every corner (12.05 % at ss_hot on the earlier cells). canceller: 14.97 dB at ss_hot
       (8.71 dB before), 8.97 dB at ss_cold, a miss that stands open in ``signoff/pending``.
   * - 20
     - delay_stage drove every stage at its own output common mode (gain 1.015 hot) while the first stage in
       the canceller sat at rx_input's (0.835), and the through gain of 2.41 came from a summer with one tap.
     - medium
     - delay_stage drives the first stages from rx_input itself, behind the channel, its pad and termination,
       and prints the first stages' gain and the common modes. tap_weight carries the six taps on the fold.
     - delay_stage at ss_hot: first-stage gain 0.910. tap_weight at ss_hot: through gain 1.878 with six taps.
   * - 21
     - The model's eye was 25.3 % above the lane's at ss_hot, because the common gate, the fold sources, the
       first stage's pair and through_gm's tails sat at or under Vdsat at the levels PRBS reaches.
     - high
     - The bias repair of finding 18. The model takes no factor fitted to the lane.
     - lane: the model's eye is 5.7, 14.9, 5.9 and 3.9 % above the lane's at tt, ss_hot, ss_cold and ff_cold
       (row model_agreement met at every corner; the aim of 10 % is missed at ss_hot).
   * - 29
     - Fold sources sized for low output conductance do not lower the summing-node offset, and more
       degeneration has no headroom.
     - high
     - CAL's slicer trims take the summing node's offset and the slicer's own together, though at ss_cold four
       sigma of the summing node's offset alone passes the trim range. The trim span is
       −73.8 to +71.4 mV at ss_hot and −64.8 to +62.8 mV at ss_cold (slicer_offset).
     - sum_offset at ss_hot and ss_cold, ten seeds (``signoff sim`` on the cells of commit b463907): 13.18 and
       15.73 mV sigma, CAL brings every seed within the trim range (68.8 and 58.1 mV). The 10 mV sigma of the plan
       stands open in ``signoff/pending``.
   * - 30
     - A constant-gm current rises from ss_cold to ss_hot by 1.38 to 2.2 times, and every resistive drop fed by it
       alone moves by that ratio, which the common-mode table cannot take.
     - high
     - Each chain's output common mode is held apart from its tail current: rx_input's loads carry a fixed 0.15 V
       drop with PMOS bleeds set by a replica half circuit and amplifier, dl_stage's loads hang from a node fed
       by a common-mode loop, and sum_fold keeps its loop. Each constant-gm core has a start-up circuit.
     - Operating points of every stage at both ss corners in the notes on the rx_input, dl_stage, tap bias and
       summer designs. Power-up hand decks (supply from 0 to VDD in 1 ns) show every core at its DC current by
       5 ns at all four corners, and the lane deck at every corner starts from a DC search.

Findings on the CI budget
-------------------------

A review of the slice after its logic, model and corners reran CI on a clean clone, decoded the lane's waveforms,
ran hand decks of single blocks and read the RTL. Two of its findings concern the CPU time of CI. Their fixes are
taken below, and the budget they set is still missed. Figures are CPU seconds of ``.ci/run`` on a clean clone
of commit a241325 on 8 cores (schematic), which every bench command writes to its run folder
(``bench/timed.py``) and ``.ci/run`` prints by bench, corner and budget line.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A whole CI run cost about 16,000 CPU s, lane about 1,300 and canceller 1,600 to 2,000 a corner, each
       with its own characterisation of about 450. On a two-core machine that runs for about 8,000 s, past CI's
       120 minutes, before the flow and the remaining faults are added.
     - high
     - A budget of at most 12,000 CPU s for the whole of CI (aim 10,000), split by line, and every bench under
       15 minutes of wall time in a whole run on 8 cores. The cuts taken keep every deck's circuit, bit, seed and
       resolution: the characterisation's runs end after their last window and its check run after eight held-out
       bits, the lane deck has no tail word, the lane and canceller decks start from a DC solution at every corner
       (receiver holds in the DC search, in place of a 20 ns supply ramp at ss_hot and a 2 ps ramp at
       ss_cold), delay_stage finds its common mode from the operating point alone, and slicer_offset and
       tap_weight run fewer decks and store less.
     - ``.ci/run`` prints the CPU table. The whole run of commit a241325 took 16,942 CPU s and 2,434 s of wall
       time on 8 cores: characterisation 4,986 (402 to 473 a run), canceller decks 4,694, block benches 3,595,
       lane decks 3,298, the logic fault 152, build and tests 174, logic and reset 43. The whole run of commit
       a796966, where the ff_cold canceller deck starts from a second DC search in place of the fine ramp, took
       18,420 CPU s on the same decks otherwise (characterisation 6,063, canceller decks 4,268, block benches
       4,063, lane decks 3,638), which shows a spread of about 10 % between whole runs. That is 140 to 155
       minutes on two cores, so the budget is missed and stands open in ``signoff/pending`` (``cpu_total`` and
       one row a missed line, with the attempts in the note on bench run time). The lane bench took 29 to 31
       minutes of wall time a corner and the canceller 22 to 24, so both keep their 45-minute limit.
   * - 33
     - The budget's split did not hold with its own figures. The faults need 1,700 to 2,250 CPU s and the lane
       decks 3,400 as measured, so the total reached 12,600 to 13,150.
     - medium
     - The split restated in the plan (lane decks 3,000, faults 2,200, total 11,900) and the cuts taken from
       measured deck content, each measured before and after (note on bench run time).
     - The budget table in ``bench/plux/cpu.py`` carries the restated split, and ``.ci/run`` prints each line
       against it. In the run of commit a241325 the lane decks took 3,298 CPU s against 3,000 and the faults
       152 against 2,200, with three faults and the flow still to come.
