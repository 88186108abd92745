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
     - Later work: the canceller bench (window peak beside sampled reduction) and a model test on a narrow FEXT
       pulse. The first lane takes its codes from a least-squares fit over the whole window.
   * - 5
     - Adaptation ran before the clock scan, at the reset clock code, so the taps were fitted off the eye centre
       and the scan then chose a phase for the wrong taps.
     - high
     - The sequence is scan (taps zero, neighbours quiet), adaptation, then rescan, with adaptation repeated when
       the data phase moves by more than one step.
     - Later work: model bench and a logic case that starts half a UI from the centre.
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
     - Later work: the model's unit test on coupled pulses, then ``model_agreement`` on the lane.

Cases on the training sequence
------------------------------

A second reading of the plan found three cases in the logic, which is not built yet. Each holds for the plan as
written. The rule below is what the logic must do, and each case stands in ``signoff/pending`` until the logic and
its bench exist.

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
     - Later work: logic bench run at every divider start phase.
   * - R2
     - At ff cold the clock delay spans about one UI. An eye centre near the end of the range leaves two of the
       four adaptation phases outside it, and an open region across the end of the range appears as two pieces in
       the eye scan.
     - The delay code is treated as circular. A phase beyond either end moves by one UI in codes and shifts the
       neighbour-bit table by one bit. The eye scan joins the two ends of the range.
     - Later work: logic and model cases with the data phase near each end of the range.
   * - R3
     - The rescan's first clock-delay write restarts adaptation, which sets the victim to mid level, so the rest of
       the scan sees no data. After calibration the sequencer has no state that holds the scan's patterns.
     - A SCAN state follows calibration and adaptation, holds the patterns the scan needs and accepts clock-delay
       writes. Adaptation restarts only on an explicit commit of a changed data phase.
     - Later work: logic bench through the register block, as a user would train.
