Design review
=============

The plan was reviewed before any circuit was designed, by reading and by hand calculation from the
kit's Liberty tables and one measured inverter chain. No circuit was simulated in that review. A
second reading of the plan added cases S1 to S3, and the reviews of the landed decision loop and of its
revision added G1 to G11 and H1 to H4, and a reading of the drawn stage 3 at the slow corners added L1. Each finding below gives the failing case, its
severity, the fix taken into the plan, and the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 250 ps front pulse lets PD1 reset before the long-leg edge reaches its MUX, so at
       +5.5 LSB the code reads 32 instead of 37 and some conversions give no ``dclk``.
     - blocker
     - One-shot conversions. Fronts hold a level until the converter-wide ``clr``, each PD keeps
       its decision while both inputs are high, and each MUX holds its output.
     - ``convert`` codes 31, 32 (+/-0.5 LSB), 0 and 63 (+/-31.5 LSB) and +/-33 LSB at the corner's own
       LSB; a conversion without exactly one ``dclk`` edge counts as a whole range wrong.
   * - R2
     - A balanced two-inverter unit cannot reach 40 ps, and a unit skewed for its rising edge
       grows a return-to-zero pulse by over 1 ns along 46 units at ss.
     - blocker
     - The unit is skewed for a fast rising edge with its falling delay budgeted, and every unit
       has clear devices so the chains reset in parallel.
     - ``lsb`` prints ``unit_rise_ps`` and ``unit_fall_ps`` at every corner; ``convert`` measures
       ``cycle_ns`` at ss and ss_cold with +/-31.5 LSB.
   * - R3
     - The timing budget scaled ss by 1.5, left out PD6's own decision and the flip-flop's setup,
       and gave 4.3 to 4.6 ns at ss.
     - blocker
     - Budget rebuilt at 1.575 times for logic and 1.7 times for the setup, from the later edge
       plus 32 LSB: 2.37 ns at tt and 3.72 ns at ss.
     - ``convert`` ``cycle_ns`` at every corner (row ``cycle``).
   * - R4
     - With a fixed reference edge the next conversion's stage-1 latch flips before ``dclk`` at
       ss, so code 53 reads as 21.
     - major
     - The input frame is the differential front end's (edges at n x 4 ns -/+ interval/2), and
       ``dclk`` comes before the next conversion's earliest stage-1 decision.
     - ``convert`` puts codes 63 and 0 back to back in both orders at every corner.
   * - R5
     - ``dclk`` came 100 ps after the stage-6 latch at tt against a 112 ps setup, so ``d0`` was
       captured stale whenever it changed.
     - major
     - ``dclk`` follows the settled stage-6 latch by at least the flip-flop's setup time plus
       margin.
     - ``convert`` toggles ``d0``, prints ``latch_to_dclk_ps`` and ``setup_margin_ps`` (row
       ``flop_setup``) and counts inexact codes.
   * - R6
     - Intervals fixed in picoseconds miss codes 0 to 10 and 53 to 63 at ss and clamp at ff,
       biasing the LSB fit.
     - major
     - Intervals sit at bin centres of the LSB measured at that corner; clamped codes stay out of
       the fit.
     - ``tests/test_convert.py`` checks the interval list at LSBs of 25 and 65 ps; ``convert``
       at ss and ff.
   * - R7
     - A ``cal`` device forcing the short leg left the long branch hanging on the dynamic node of
       the MUX that PD1 called leading, shifting PD2's interval by 2 to 5 ps.
     - major
     - Every select line passes through a select gate in both modes, so calibration forces the
       selects themselves and both paths are in the same state.
     - ``calmode`` bench of stages 1 and 2 with PD1 driven each way (row ``cal_shift``, 0.02 LSB).
       The transistor-level calibration of the whole converter is not built yet.
   * - R8
     - The CI run time had no budget and came to over 30 minutes.
     - major
     - CPU budget of about 110 core-minutes: one trial a search step in ``pdtrim``, short block
       runs in the model, the first circuit fault aimed at ``lsb``.
     - Each CI run's wall time is recorded in ``results/``.
   * - R9
     - A 40 ps unit leaves 3 % for extraction at ss, and 0.25 fF of wire on each unit node fails
       the LSB row.
     - major
     - The extracted unit is targeted at 39 ps at tt. A schematic unit above 62 ps at ss or below
       26 ps at ff is redesigned before layout.
     - ``lsb`` at ss and ff on the schematic now, and on the extracted stage once it is drawn.
   * - R10
     - Three trim bits at a 2 ps step span only +/-7 ps against the +/-10 ps needed.
     - minor
     - The trim step is 3 to 4 ps.
     - ``pdtrim`` prints ``trim_step_ps`` and ``trim_span_ps`` at every corner (row
       ``trim_span``).
   * - R11
     - A lost edge or a stuck stage-6 decision gave no ``dclk``, so the code kept its old value.
     - major
     - Levels are held until ``clr``, a single missing input saturates the code through the long
       legs, and the strobe's timeout starts once both stage-6 inputs are high.
     - ``convert`` has a conversion with ``in_b`` silent that must give 63, and fails on a missing
       ``dclk``.
   * - S1
     - Near a zero interval, where a regulated loop sits, an unresolved PD could raise both
       selects, so both MUXes pass the short leg and the code lands near 16 or 48.
     - major
     - The PD's outputs stay low at the select gates until one side has won (a metastability
       filter in the PD), so the MUXes wait for the decision.
     - ``convert`` intervals 0.001 LSB above the 31/32 and 47/48 transitions, held to 1 LSB by
       rows ``code_typ`` and ``code_corners``.
   * - S2
     - At ff with a +1.8 ns interval the clear ends before ``in_b`` rises, so ``in_b`` starts a
       second conversion that reads 0.
     - major
     - Both fronts re-arm together, only once both selected inputs are low, and the two input
       pulses of a frame overlap.
     - ``convert`` has a +1.8 ns conversion at every corner and fails on a second ``dclk`` in a
       frame.
   * - S3
     - Trim polarity and the trim bus order were undefined between the calibration logic and the
       converter, so a search could drive a detector to the wrong end of its trim.
     - major
     - A higher trim code makes ``q`` = 1 more likely, and the detector that makes ``code[i]``
       takes ``trim[3i+2:3i]``.
     - ``pdtrim`` measures the offset at codes 0 and 7 on transistors and fails on the wrong
       direction. The calibration logic's behavioural converter is not built yet.

Review of the changed plan
--------------------------

The design moved away from the plan when its detector, MUX and strobe came out slower than
budgeted (see the datasheet's changes from the plan). The changed plan was reviewed again by a
reviewer with no part in it, from the specification, the plan, the datasheet's operation and
changes, and the block figures measured on the schematic. The review was a hand calculation; it
simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss a +31.5 LSB conversion takes 1988 + 84 + 5 x 562 + 317 + 729 ps, about 5.9 ns, against
       the 4 ns period. The five stages alone take 2.8 ns, and a stage would have to be 170 ps
       to fit.
     - blocker
     - None within this detector and MUX. The row ``cycle`` stays unmet at ss and ss_cold.
     - ``convert`` ``cycle_ns`` at every corner; ``signoff/pending``. The sign-off run of
       2026-12-22 put the first full-scale conversion's ``dclk`` 5.85 ns after its earlier edge
       at ss.
   * - C2
     - At ss a conversion still running past its frame holds the fronts, so the next conversion's
       edges are lost and it gives no ``dclk``. Codes 63 and 0 back to back and the silent
       ``in_b`` case fail at ss.
     - blocker
     - Follows from C1. The datasheet states that a conversion running past its frame loses the
       next one.
     - ``convert`` fails on a missing ``dclk`` at ss and ss_cold; ``signoff/pending``.
   * - C3
     - 132 units at about 28 fC each give 1.11 mW at 250 MS/s before the detectors, MUXes,
       strobe and clock, against the 1.2 mW row.
     - major
     - Measured by ``convert``; replacing the tap and extra long-leg units with matched dummy
       gate loads would save about 20 units.
     - ``convert`` ``power_mw`` at tt (row ``power``).
   * - C4
     - The LSB is 63.1 ps at ss on the schematic, and 0.25 fF of wire on each unit node would
       take it to about 65.5 ps once extracted.
     - major
     - Open. A unit about 4 % faster at ss conflicts with C3.
     - ``lsb`` at ss on the schematic now, on the extracted stage once drawn.
   * - C5
     - Calibration passes the short leg through a separate calibration branch with its own input
       device, so the mismatch between each MUX's normal and calibration branches (10 terms at
       stage 6, about 6 ps sigma at ss) is never calibrated.
     - major
     - Open. A ``cal`` device beside the short branch's select device, with only the long branch
       gated by ``calb``, keeps one input device per leg.
     - Not covered yet; the transistor-level calibration of the whole converter is not built.
   * - C6
     - A calibration trial at ss takes about 4.3 ns from ``cal_edge`` to a valid code, more than
       one 4 ns clock.
     - major
     - Rule for the calibration logic: two clocks a trial at least.
     - Not covered yet; the calibration logic is not built.
   * - C7
     - A fixed extra term in each stage's step gives DNL of about 0.3 LSB before mismatch.
     - minor
     - The short leg now runs through a tap unit loaded like the last long unit and both MUX
       inputs carry equal gate loads, which took the stage-3 step from 12 ps to 3.8 ps over its
       units at tt.
     - ``lsb`` (``lsb_ps`` against ``unit_rise_ps``); the model, once built, takes each stage's
       weight.
   * - C8
     - At ff the positive trim span from code 4 is 8.6 ps against the plan's +/-10 ps.
     - minor
     - Open.
     - ``pdtrim`` ``offset_code0_ps`` and ``offset_code7_ps`` at ff.
   * - C9
     - ``clr`` is 161 ps against a 152 ps MUX clear at tt, a margin that may vanish at ff.
     - major until measured
     - Open.
     - ``convert`` at ff (a MUX that rises again gives a second ``dclk``).
   * - C10
     - N_ref was checked at tt and ss only.
     - minor
     - Open.
     - ``convert`` intervals near the 31/32 and 47/48 transitions at every corner.

Review of the first cut
-----------------------

The first cut was read as a design review: its netlists, the sign-off run's figures, and the
waveforms of ``convert`` rerun at tt and ss with a timeline of every conversion. The plan was
then revised around the decision loop and read again by one reviewer with no part in it, who
worked by hand from the specification, the revised plan, the first-cut netlists and their
measured figures. Findings F come from the reading of the first cut, D from that reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss a +31.5 LSB conversion spends 100 units of a 64-unit frame: later edge 1988 ps,
       front 95, each stage's short path about 600 (6 reference units and a 3.8-unit MUX), PD6
       286, ``clr`` 159, return to idle 645 after ``clr``, so 6.2 ns.
     - blocker
     - Decision-loop budget in units, late decisions flagged (D1), a two-branch MUX with the
       mode in the select gates, N_ref = 3, a shorter clear (D3).
     - ``convert`` ``cycle_ns`` at every corner, with the timeline of its slowest conversion
       printed term by term; ``decision`` prints the detector's figures in units.
   * - F2
     - 3.35 mW against 1.2 mW. Per conversion in stage 3 a unit cost about 35 fC, a MUX 137 fC,
       the stage's clear drivers 520 fC.
     - major
     - 102 units at about 15 fC, clear drivers sized by unit count, no output clear device in
       the unit, and the power split by the plan's four parts.
     - ``convert`` ``power_mw`` at tt (row ``power``) with ``power_units_mw``,
       ``power_clear_mw``, ``power_decision_mw`` and ``power_periphery_mw`` from the
       converter's four supply pins; ``unit_chain`` prints ``unit_charge_fc``.
   * - F3
     - Calibration passed the short leg through a branch that conversions never use, so its
       mismatch was never calibrated.
     - major
     - Select gates in the PD carry the mode (short = decision or ``cal`` or flag, long =
       decision and not ``cal``); the MUX has exactly two branches.
     - ``calmode`` (rows ``cal_shift`` and ``cal_flag``).
   * - F4
     - An over-range conversion's frame overlapped the next in-range conversion, and a conversion
       running into the next frame was read as a lost conversion and a double ``dclk``.
     - major
     - Frames wider than the range get the extra room they need. A ``dclk`` is paired with the
       clear before it and that clear with the last front edge before it, so a late conversion
       keeps its own ``dclk``, the conversion it swallowed is marked lost, and a lost conversion
       counts as a whole range wrong in ``code_error_lsb``.
     - ``tests/test_convert.py`` (frame spacing, pairing of late, lost and extra ``dclk``, a late
       conversion past its frame); ``convert`` at every corner with ``reltol=1e-4``.
   * - D1
     - With the loop at zero, an interval 0.02 ps from PD1's threshold made the lagging MUX wait
       95 ps at tt, so the code read 34 against 32.
     - major
     - Each of stages 1 to 5 flags a late decision (both short legs high and neither short
       select) and releases both MUXes; kit gates ahead of the output flip-flops force every bit
       below the highest flagged stage to that stage's complement.
     - ``convert`` converts 0.001 and 0.01 ps either side of PD1's bisected balance point (row
       ``balance_codes``); ``decision`` prints each flag's threshold (row ``flag_at_1lsb``) and
       the late margin at 0.001 ps (row ``late_decision``).
   * - D2
     - The first revision's budget needed a PD three times faster than the first cut.
     - blocker
     - N_k covers only the decision at 1 LSB plus the select gate: N_k = 3 needs that within
       about 2.5 units.
     - ``decision`` ``select_1lsb_u`` at every corner; ``pdtrim`` ``pd_select_1lsb_u``.
   * - D3
     - Nothing backed the clear line of the budget; the first cut's PD reset took 4.9 units at ss.
     - major
     - ``clr`` pulls the selects, front outputs and leg ends low through devices of its own and is a
       pulse of fixed width (G3), so the clear no longer waits for a detector to reset.
     - ``pdtrim`` ``pd_reset_ps``; ``convert`` prints ``clr``, idle and re-arming in the
       slowest conversion's timeline, and its ``unconverted`` count shows a second ``clr``;
       ``calmode``'s second conversion passes stage 1 only after a full clear.
   * - D4
     - The fronts' re-arming was outside the input contract and outside ``cycle_ns``.
     - major
     - Both inputs fall together; ``cycle_ns`` ends at the latest of ``dclk``, idle and the
       re-arming of the fronts and the strobe.
     - ``convert`` with two +31.5 LSB frames in a row and 63 and 0 back to back.
   * - D5
     - One drawn stage among schematic stages is a gain error: an extracted stage-3 LSB of 65 ps
       against 61 ps units turns code 59 into 61 at ss.
     - major
     - The unit is drawn as its own cell so that every stage runs on the extracted unit, and the
       two leg ends of each path in stage 3 carry equal extracted wire, so no wire is taken off a
       step.
     - ``signoff/wrasa_unit.toml`` (row ``lsb_unit`` on the extracted unit);
       ``signoff/wrasa_stage3.toml`` (DRC, LVS, extraction of the drawn stage 3); ``signoff/wrasa.toml``
       runs ``convert``, ``lsb`` and ``decision`` on the extracted unit and stage 3, with the other
       stages' wire loads taken from stage 3's extraction; ``convert`` prints each stage's step
       (row ``step_error``).
   * - G1
     - ``code_typ`` was met in the first landing and then moved to the pending list when the held
       clear lost 8 of 21 conversions at tt.
     - blocker
     - The row is out of the pending list and met again at tt.
     - ``convert`` at tt in CI (row ``code_typ``), with no lost or late conversion.
   * - G2
     - The flags were cleared by ``clr`` before ``dclk``, so the flip-flops took uncorrected bits,
       and 0.01 ps below PD1's balance read 33 at ss.
     - blocker
     - Flags hold until ``dclk`` has sampled them and clear while it is high; eleven flip-flops
       take the raw bits and flags and the correction follows them.
     - ``convert`` times every flip-flop input against ``dclk`` (row ``flop_setup``) and prints
       each conversion's sampled flags; row ``balance_codes``.
   * - G3
     - The clear waited for each detector to reset through its inputs, so ``clr`` was held about 30
       units and the output clears fought their PMOS throughout.
     - major
     - ``clr`` pulls the selects, front outputs and leg ends low directly and is a pulse of fixed
       width; ``clrb`` restores the detector's core, filter and trim nodes and the MUX's dynamic
       node; the MUX lost its foot.
     - ``convert`` prints ``clr``, idle and re-armed in the slowest conversion's timeline;
       ``unit_chain`` times the unit's clear from the strobe's pulse.
   * - G4
     - The power figure was taken over a list in which conversions were lost.
     - major
     - ``power_mw`` is printed only when every conversion of a list converted, with the charge a
       conversion by supply.
     - ``convert`` at tt (row ``power``), tested with a lost conversion in
       ``tests/test_convert.py``.
   * - G5
     - The LSB fitted to the codes exceeded 65 ps at the slow corners and stage 1 stepped 17.43 LSB
       at ss_cold.
     - major
     - Each stage's step is measured in conversions that converted and held to its weight.
     - ``convert`` row ``step_error`` at every corner.
   * - G6
     - ``decision`` measured in its own LSB, 18 to 24 % off the ``lsb`` deck's.
     - major
     - ``decision`` takes the corner's LSB from the ``lsb`` deck and prints it.
     - ``decision`` prints ``lsb_ps``.
   * - G7
     - ``lsb_extracted`` was open only because the stage-3 configuration listed undrawn blocks as
       cells.
     - moderate
     - Only the drawn cells are cells; the stage reaches LVS through its own list of schematic
       files and the ``lsb`` deck includes the undrawn neighbours.
     - ``signoff run signoff/wrasa_stage3.toml`` (SIGNOFF PASS).
   * - G8
     - Benches drove blocks with typed-in clears, ideal switches and light loads.
     - moderate
     - Clears come from the strobe and the stages' own drivers, loads from the extracted stage 3.
     - ``unit_chain``, ``pdtrim`` and ``decision`` decks; ``tests/test_decks.py`` checks every
       instance against its cell's ports.
   * - G9
     - Power-up was handled in the benches: a front could start a conversion of its own.
     - moderate
     - ``rst_n`` holds ``clr``, which disarms the fronts and clears the flags.
     - ``convert`` starts its first conversion 1 ns after ``rst_n`` rises and counts its code.
   * - G10
     - Documents cited intervals and folders that no longer existed.
     - moderate
     - Every row of this table names a test that runs now, and the README's figures name their run.
     - Reading at the next review.
   * - G11
     - With the probes' figures the cycle is 4.48 ns at ss; 4 ns needs 3.7 units a stage.
     - major
     - None within the specification's architecture and LSB window; three recorded attempts on the
       new loop.
     - ``convert`` at ss and ss_cold with the slowest timeline; ``doc/failures.rst``, attempts 5 to
       7.
   * - H1
     - The falling selects during the clear would set every flag at every conversion.
     - blocker
     - A flag sets only while ``clr`` is low, taking ``clr`` from the same net as the select
       clears, and ``clr`` or ``dclk`` blocks its release of the short selects.
     - ``convert`` prints the sampled flags at bin centres; ``calmode`` row ``cal_flag``.
   * - H2
     - With the correction ahead of the flip-flops a late PD1 reached ``d5`` directly and ``d0``
       five gates later, reading up to 31 LSB off.
     - major
     - The raw bits and flags are registered and the correction follows the flip-flops, so a late
       detector reaches one flip-flop only.
     - ``convert`` conversions 0.001 and 0.01 ps either side of PD1's balance (row
       ``balance_codes``). The swept-latch deck is not built.
   * - H3
     - A clear device on every unit's output pushes the extracted unit past 65 ps at ss.
     - major
     - Interior units keep their middle-node clear; only the leg ends get a clear device, equal on
       both legs.
     - ``lsb_unit`` and ``lsb_extracted`` at ss.
   * - H4
     - Leaving calibration with an input high armed the other branch onto it and started a
       conversion.
     - minor
     - A change of ``cal`` disarms both fronts as ``clr`` does.
     - Not covered yet: ``calmode`` does not leave calibration with an input high
       (``signoff/pending``).
   * - L1
     - At a 300 ps lead the drawn stage 3 stepped 65.9 ps at ss, as the short leg pumped the long
       MUX drain above the supply.
     - major
     - Drain restores gated by their own leg; MUX and leg ends drawn alike.
     - ``lsb_range``, ``lsb_extracted``.
   * - L2
     - At tt and 1.08 V a full-scale conversion takes about 93 units of 51 ps; the 4 ns frame
       holds 78.
     - major
     - Strobe drive in fingers, wider MUX output; the rest needs a faster detector and MUX.
     - ``cycle``, ``code_crossings`` in ``bench/crossings.toml``.
