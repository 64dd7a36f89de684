Design failures
===============

Each failure met while designing wrasa, with its cause and the fix taken. Figures are from the
schematic at the corner named, in design-time testbenches of each block that are not committed,
unless a committed bench is named.

Delay unit
----------

Corner spread fills the LSB window
   Cause: across eleven sizings the unit's ss to ff delay ratio stayed between 2.36 and 2.45,
   while the schematic window (26 ps at ff, 62 ps at ss) allows 2.385.
   Fix: an NMOS footer under the first inverter narrows the ratio to 2.38, and the unit is sized
   to 26.3 ps at ff and 62.0 ps at ss. No margin is left for extraction at ss.

Mismatch above 2 %
   Cause: with a 1.0 um first-inverter NMOS the rising delay's sigma/mean was 2.5 % at tt.
   Fix: every device scaled by 1.5, giving 1.77 % over 36 samples. The unit's switched charge
   rose to about 28 fC a conversion.

Unit not cleared by a 120 ps clear at ss
   Cause: a 0.3 um clear PMOS raised the first node too slowly.
   Fix: a 0.9 um clear PMOS and a clr NMOS on the output.

Fronts and strobe
-----------------

Front clear took 190 to 230 ps
   Cause: the capture node rose through a 0.5 um PMOS only after the arming signal fell.
   Fix: a 2 um clear PMOS on the capture node, a clr NMOS on the output, and the mode folded into
   the arming signals so the input stack is two devices high.

Front hold latch at mid-rail after the operating point
   Cause: ngspice's operating point can settle the hold latch at 0.62 V.
   Fix: the converter bench ramps the supply from zero, as at power-up. The cell is unchanged,
   because a front that starts high only starts a conversion that the strobe then clears.

Strobe from kit gates too slow
   Cause: kit gates take about 50 ps each, so decision to clr was 240 ps and clr over 400 ps wide.
   Fix: one custom gate for the firing condition, a 10 um / 5 um clr driver, and the clr width set
   by the arming latch.

Strobe operating point at mid-rail
   Cause: an odd-inverting hold loop.
   Fix: the loop was removed.

Phase detector, trim and latch
------------------------------

Slow regeneration of the first detector
   Cause: at 1.2 V the cross-coupled core balanced near 0.6 V with little headroom over
   Vtn plus the magnitude of Vtp, and the trim capacitors sat on the regenerative nodes, so the decision at a 2 ps
   interval took 276 ps at tt against the 70 ps budget.
   Fix: see the redesigned detector below.

Seitz filter driving the output directly was slow
   Cause: the losing node sagged under the output load, so the output rose over about 100 ps.
   Fix: an NMOS threshold filter on a small node, a keeper and an inverter driver.

Reset handed the grant to the other side
   Cause: with one pull-up per input, as in a plain NAND mutex, the input that falls first during
   the clear lets the other side win and flips the latch.
   Fix: every reset path needs both inputs low.

Trim span levelled off near 8 ps
   Cause: 0.15 um switches hid the capacitors behind their resistance.
   Fix: switch width follows the weight.

NOR latch too slow
   Cause: series PMOS in the NOR gates, 109 ps at tt.
   Fix: a ratioed cross-coupled latch with equal set and reset devices.

MUX and stages
--------------

MUX twice its budget
   Cause: with two-gate select logic ahead of the select device and three switching nodes in the
   path, the first MUX took 88 ps at tt and its select gates 45 to 67 ps.
   Fix: see the redesigned MUX below.

Selects gated by clr could not release the dynamic node within the clear
   Cause: a fight with the discharging branch and a slow release.
   Fix: a foot device gated by clrb and a 2 um clear PMOS on the dynamic node.

Local clear pulse shrank to 30 ps
   Cause: a buf_2 driving an inv_16 in each stage.
   Fix: an inv_2, inv_8, inv_16 taper.

MUX re-fired after the clear
   Cause: 0.3 um devices on the select's falling edge kept the select high for 150 ps after the
   detector reset.
   Fix: wider devices on that edge.

Operating point failed at ss_cold and ff
   Cause: bistable latches and stack nodes floating between two off devices in the cold.
   Fix: the block decks set the latch outputs with .ic and add rshunt, and the converter bench
   ramps the supply.

Redesigned detector
-------------------

Decision still above its budget
   Cause: a kit inverter at fan-out 4 takes 49 ps at tt, so an input stage, a regenerating core
   and an output driver into about 12 fF cannot reach 70 ps, and regeneration near a zero
   interval adds a time constant of about 30 ps for every factor of e.
   Fix: the trim array moved to private input-stage nodes that also source the core, which cut
   the decision at a 2 ps interval from 276 to 224 ps at tt (191 ps inside a stage). N_ref was
   raised from 3 to 6 units to cover it. The 70 ps budget is not met.

Losing core node sagged when the winner's trim node fell
   Cause: coupling through the channel of the cross-coupled NMOS.
   Fix (partial): wider reset stacks. Capacitors on the stacks' middle nodes made it worse.

Detector reset set by the slow input fall
   Cause: the driving unit or MUX output falls in about 150 ps, and the PMOS reset stacks conduct
   only below about 0.5 V.
   Fix: an idle detector with a high trip point clears op and on. Reset is 188 ps at tt.

Trim step stopped growing with the unit capacitor
   Cause: switch resistance.
   Fix: wider switches and 1.6 um by 0.3 um unit capacitors.

Redesigned MUX
--------------

Parallel select and mode devices made calibration depend on the decision
   Cause: with sel_short and cal both on, the short branch conducted more for the path that the
   detector called leading, which is the fault of finding R7 in another form.
   Fix: both select branches sit under one static head device gated by calb, and calibration has
   its own branch with its own input device. The input drains are held low in calibration.

calb collapsed while the dynamic node fell
   Cause: a minimum inverter drove the wide mode devices, so calb dipped to 0.88 V through their
   gate capacitance and the MUX took 150 ps.
   Fix: a MOS decoupling capacitor on calb and a local copy of cal.

MUX not cleared without the foot device
   Cause: at ss the clear PMOS cannot restore the dynamic node while a leg and its select are
   still high, and each detector resets only after the stage before it has cleared.
   Fix: an 8 um foot gated by clrb under the three input devices and a 3 um clear PMOS.

MUX still three times its budget
   Cause: a fan-out-1 inverter is 25 ps at tt, the branch is a three-device stack, and the output
   drives a detector input of about 10 um of gate.
   Fix: none found. The MUX takes about 120 ps at tt and 190 ps at ss.

Clear pulse decayed along stage 1
   Cause: one inv_16 driving the clrb of 46 units let a 160 ps clr become a 50 ps clrb.
   Fix: one inv_16 for every 16 units, each fed by its own inv_8.

Unequal tap loads add to every binary weight
   Cause: the reference tap drives the short MUX input and a unit, the long tap only the long
   MUX input, so each stage's step carries about 12 ps more than its units at tt.
   Fix: not made yet. The effect shows as a gain and linearity error in the converter's codes.

Decision loop of the revised plan
---------------------------------

The rows ``cycle`` (ss and ss_cold), ``code_typ``, ``code_corners``, ``power`` and
``step_error`` rest on the decision loop. Each attempt below gives what was changed, the run and
the figure.

Attempt 1: first cut
   N_ref = 6, a detector taking 407 ps at a 2 ps interval at ss and a three-device MUX of about
   190 ps. Sign-off run of 2026-12-22: the first full-scale conversion's ``dclk`` came 5.85 ns
   after its earlier edge at ss, 3.96 ns at tt, and the converter drew 3.35 mW at tt.

Attempt 2: select gates, two-branch MUX, flag, N_ref = 3 with the base detector
   The detector gained select gates driven from its filter nodes, the MUX lost its head device
   and calibration branch, each stage gained the late-decision flag, and the unit was cut to
   about 15 fC. Run ``signoff sim signoff/wrasa.toml convert --corner tt`` of 2026-12-22 on that
   commit: ``cycle_ns`` 3.66 ns, ``power_mw`` 1.49 (decision 0.55, units 0.36, clear 0.40,
   periphery 0.18), but ``code_error_lsb`` 31. The detector's select came 5 to 7 units after the
   later input at a 5 ps interval, so nearly every stage was flagged and the steps read 15.3, 8.67,
   4.37, 2.08 and 1.23 LSB (``step_error_lsb`` 0.67). The slowest conversion's timeline from its
   earlier edge, in units of 37.6 ps: fronts 1.7, stage 1 25.8, stage 2 41.3, stage 3 52.6,
   stage 4 61.8, stage 5 70.2, stage-6 decision 76.8, ``clr`` 81.9, ``dclk`` 87.4, idle 94.6,
   re-armed 97.5.
   Cause: the detector's select at 1 LSB took 3.6 to 4.5 units against the 2.5 that N_ref = 3
   needs.

Attempt 3: resized detector and N_ref = 5
   The detector's input devices, core and filter were widened and its idle detector removed.
   ``pdtrim`` (``--samples 0``) gave the lagging short select 3.73, 3.77, 4.46 and 3.59 units
   after the later input at 1 LSB (tt, ss, ss_cold, ff), and a reset of 10 to 12 units. N_ref was
   raised to 5 so that the select beats the lagging short leg at every corner, and the MUX stayed
   at about 2.5 units. With 7.5 units a stage the +31.5 LSB conversion needs about 32 + 1.3 +
   5 x 7.5 + 2.5 + 1.3 + the clear, over 80 units, about 5 ns at ss. The converter figures of this
   attempt are those of the CI run recorded in ``results/``.

Attempt 4: held clear and a stage 3 drawn with equal leg ends
   On the drawn wiring of attempt 3 every second conversion was lost, because MUXes fired again
   after the clear (next part). The strobe now holds ``clr`` until stage 6 has reset, and stage 3 is
   drawn with equal wire on both leg ends of each path. ``signoff sim signoff/wrasa.toml convert
   --corner tt`` on commit 120531b: steps 16.08, 8.15, 4.25, 2.09 and 0.99 LSB (``step_error_lsb``
   0.249), ``power_mw`` 1.33, but ``cycle_ns`` 4.88 ns, so 9 of 27 conversions came while the fronts
   were still held and were lost (``code_error_lsb`` 64). The slowest conversion (+33 LSB) from its
   earlier edge, in units of 41.2 ps, against the plan's table: later edge 33.0 (32), fronts 35.0,
   stages 1 to 5 at 44.2, 53.2, 62.7, 71.9 and 80.9 (about 9.2 units a stage against 7.5), stage-6
   decision 84.9, ``clr`` 88.8, ``dclk`` 96.7, idle 106.3, re-armed 118.7 (``clr`` to re-armed 29.9
   units against 4.5). The held clear ends about 10 units after the detectors' reset, and the reset
   itself takes 8 to 12 units after the stage inputs fall.

Detector variants that did not help
   Two variants with about 3.9 um of gate on each input and an idle detector for the reset, one
   with the trim on the core nodes and one on the input drains, gave 4.50 and 4.32 units at 1 LSB
   and an unchanged 11.3-unit reset at tt in ``pdtrim``. They were not kept. The reset time is set
   inside the detector after its inputs have fallen, not by the input-gated stacks.

Analysis
   A conversion at tt needs about 2.5 ns for its five stages and the stage-6 decision and 1.2 ns
   from ``clr`` to re-arming, so even a zero interval takes 4.2 ns and a full-scale one 4.9 ns. The
   clear is set by the detector's reset, which waits for its inputs to fall, then for the trim
   nodes, the core and the filter nodes to recharge, and then discharges each select through three
   devices in series. Meeting the 4 ns period needs both the reset and the select within 2.5 units,
   which is a redesign of the detector, not a resizing.
   A unit is two inverters skewed for one edge, about 19 ps an inversion at tt. The detector's
   select path is four inversions with heavier loads (input device with the trim node, core,
   filter, select gate), each about 1 unit, so a select 3.5 units after the earlier edge is near
   what these devices give, and at 1 LSB that is 2.5 units after the later edge. The plan's probe
   reached 2.0 units to the filter output with no trim, reset paths or select gate. Meeting N_ref
   = 3 needs the trim off the timed node and a select gate merged into the filter.

Attempt 5: direct clear, N_ref = 5
   ``clr`` became a pulse that pulls the selects, the front outputs and the leg ends low through
   devices of its own, the detector's core, filter and trim nodes restore on ``clrb``, the MUX lost
   its foot, the flags hold through ``dclk`` and eleven flip-flops take the raw bits and flags. A
   two-conversion deck at ss (+33 LSB then code 0, design-time testbench on the schematic stages with
   the landed stage-3 wire loads, 64 ps LSB) ran the +33 LSB conversion in 7.67 ns and lost the next
   one. Timeline from its earlier edge, in units of 64 ps against the plan's table: later edge 33.0
   (32), fronts 34.9 (33.3), stages 1 to 5 at 43.8, 52.7, 61.5, 70.4 and 79.0 (8.9 units a stage
   against 5.2), stage-6 decision 82.4, ``clr`` 89.5 (7.1 units after the decision against 1.3),
   ``dclk`` 97.3, idle 97.7, re-armed 119.9, because the next frame's inputs came before the fronts
   had re-armed and held them until they fell.

Attempt 6: N_ref = 4, a tapered clear driver and the compact stage-3 wiring
   The strobe drives ``clr`` through three custom stages, its pulse loop closes ahead of the heavy
   driver, the arming latch is custom, and every stage carries the compact stage 3's extracted
   wiring. The same deck at ss read 6.31 ns: later edge 33.0, fronts 34.7, stages at 42.6, 50.4,
   58.2, 66.1 and 73.8 (7.8 units a stage), stage-6 decision 77.0, ``clr`` 84.8 (7.8 units),
   ``dclk`` 93.5, idle 93.5, re-armed 98.7 (13.9 units after ``clr`` against 7). At tt the same
   design took 4.00 ns.

Attempt 7: the strobe arms on the stage-6 inputs
   A trigger counts only while both stage-6 inputs are high, so the strobe re-arms once they fall
   instead of waiting for the stage-6 detector to reset through them, and the select clears, the MUX
   output pull-down and the strobe's firing stack are wider. The same deck at ss, with ideal codes
   from the ``lsb`` deck's 60.06 ps, read 5.98 ns and again lost the next conversion. Timeline in
   units of 60.06 ps: later edge 33.0, fronts 34.9, stages at 43.4, 51.8, 60.3, 68.8 and 77.3 (8.5
   units a stage), stage-6 decision 82.3, ``clr`` 89.6 (7.3 units), ``dclk`` 98.9, idle 98.0,
   re-armed 99.6 (10.0 units after ``clr``). At tt the same design took 3.89 ns.

Analysis of attempts 5 to 7
   At ss the interval alone takes 33 units of the frame's 62.5, so 4 ns leaves 29.5 units for the
   fronts, five stages, the stage-6 decision, the clear and the re-arming. A stage takes 7.8 units
   with N_ref = 4 (4 units of reference delay, about 2.8 units of MUX into 11.6 fF of stage input
   wiring and a detector, and the first unit slowed by the MUX edge), so the stages alone need 39
   units. The detector's select at 1 LSB takes 3.5 to 4.4 units at tt and up to 4.6 at ss_cold,
   which keeps N_ref at 4: at N_ref = 3, stage 3's flag set at 1 LSB in the ``lsb`` deck at tt
   (1.3 V) and its step fell to 33.2 ps. A conversion at ss also spends about 8 units between the
   stage-6 decision and ``clr``, because kit-speed gates must drive about 400 fF of clear gates, and
   the clear then needs the leg ends and interior units to fall through their middle nodes after
   ``clrb``. The row stays out of reach at ss and ss_cold.

Stage steps above their weights
   Cause: with N_ref = 5 on the schematic, stage 3's step reads 41.0 ps a unit against a 37.8 ps
   unit at tt (``signoff sim signoff/wrasa_stage3.toml lsb``). The long leg carries the fold wire
   and its MUX branch is about 3 ps slower than the short one.
   Fix: not made yet. ``convert`` holds the steps to their weights within 0.25 LSB (row
   ``step_error``).

Calibration shift from interval compression
   Cause: in calibration both short legs switch within half an LSB of each other, and the flag's
   series stack on the two short legs couples them, so a half-LSB interval leaves stage 1 at about
   half its size (``calmode`` at tt: 19.2 ps in, 10.7 ps out). The two signs then differ by
   0.44 LSB against the 0.02 LSB row.
   Fix: not made yet.

Spurious conversion at power-up
   Cause: a front's held output is bistable, and with a ramped supply it can come up high, so the
   converter starts with one conversion that its own clear ends.
   Fix: the benches start their edges after it (``lsb``, ``calmode``, ``convert``) or set every
   bistable node idle with ``.ic`` (``decision``).

MUX second attempt, not taken in
   NMOS precharge of the input drains on ``clr``, an output-fed keeper, wider select and input
   devices and a 5 um foot took the MUX from 2.6 to 2.9 units down to 2.1 to 2.3 units and the
   long-less-short branch difference from 11 to 15 ps down to 1 to 8 ps in its design testbench,
   but raised its charge to 75 to 106 fC. It was not yet run in the converter.

Second conversion of the short decks inside the first one's clear
   Cause: ``lsb`` and ``calmode`` started their second conversion 2.4 ns after the first, but at
   ss_cold the first conversion's ``clr`` ended 2.27 ns after its edges, so front a was still
   arming when its edge came and the interval at stage 3 read 5 ps instead of 40 ps. ``lsb`` read
   7.5 ps at ss_cold and 51.6 ps at ss in the CI run of 2026-12-22.
   Fix: the second conversion starts 3.2 ns after the first. ``signoff sim signoff/wrasa.toml lsb
   --corner ss_cold`` then read 64.2 ps.

Late conversion paired with the next frame
   Cause: at ss every conversion ran past its 4 ns frame, so its ``dclk`` fell in the next
   frame's window, whose own edges had come while the fronts were still held. ``convert`` paired
   that ``dclk`` with the wrong frame and stopped on a frame with no clear before its ``dclk``.
   Fix: a ``dclk`` belongs to the clear before it, and a clear to the last front edge before it.
   ``convert`` at ss now marks 12 conversions late and 15 lost and prints every figure
   (``make corners`` of 2026-12-22: ``cycle_ns`` 6.60 ns at ss, 6.64 ns at ss_cold).

Trim ends outside the trim search's bracket at ss
   Cause: the trim step is 11.3 ps at ss (``pdtrim --samples 0``), so code 7 flips at -43.6 ps,
   outside the +/-40 ps bracket of the flip search.
   Fix: a +/-120 ps bracket. A singular matrix in the unit chain that measured the LSB inside every
   trial was avoided by measuring the unit on a chain deck of its own.

Decision bench at the slow corners
   Cause: the balance is known only to the bisection's 0.02 ps bracket, so a trial 0.001 ps from
   its middle can go either way; at ss_cold a trial near the balance was still undecided 1.3 ns
   after the edges; and with the 6 um calibration pull-ups neither deck found an operating point
   at ss_cold.
   Fix: inside the bracket either way is taken and its time kept, an undecided trial ends the
   search where it stands and is kept in the curve, and both decks ramp their supply from zero
   with ``clr`` held high until 0.4 ns, so the operating point is the trivial one and no front
   captures an edge at power-up. Starting from the initial conditions alone (``uic``) left every
   unit's middle node low, so the unit outputs rose at once, and a ramp without the held clear
   let a front come up high.

Calibration shift from the select's coupling
   Cause: in calibration both short selects were held high only by 0.3 um pull-ups. When a MUX's
   dynamic node and input drain fell, their coupling through the select device pulled the select
   down, except on the side whose PD had decided, where the 2 um decision device also held it. The
   decided side's MUX then ran about 7 ps faster, so a half-LSB interval left stage 1 compressed
   (``calmode`` at tt: 19.7 ps in, 11.6 ps out, ``cal_shift_lsb`` 0.399). Cutting the flag's
   stack, PD1's kickback, PD2's kickback or the clear lines' coupling out of the deck changed the
   figure by less than 0.05 LSB.
   Fix: 6 um pull-ups. ``calmode`` at tt read 0.139 LSB with 1 um, 0.059 with 2 um, 0.023 with
   4 um, 0.014 with 6 um and 0.011 with 8 um; 6 um costs 7 ps on the select's rising edge at 1 LSB
   (``pdtrim --samples 0`` at tt: 182.3 ps to 189.5 ps) and 1.6 units of reset.

Flip-flop setup missed at tt and ff
   Cause: ``dclk`` followed ``clr`` through two buffers, and the stage-6 latch with its correction
   gate took longer than that less the setup time (``make corners`` of 2026-12-22: latch to
   ``dclk`` 69.5 ps at tt against a setup of 112.5 ps, margin -43.0 ps; -1.2 ps at ff).
   Fix: the first buffer became ``sg13g2_dlygate4sd1_1``, about 65 ps slower at tt. ``dclk`` still
   comes before the return to idle, so the cycle does not grow.

Detector reset, not taken in
   Wider reset devices (output pull-downs 0.3 to 0.8 um, reset stacks 1 to 1.5 um) moved the reset
   from 14.2 to 13.5 units at tt but the decision at 2 ps from 298.9 to 307.9 ps
   (``pdtrim --samples 0``). The reset is set by the select gates' three-device pull-down stacks
   and the filter nodes' recharge, not by the output devices alone.

Drawn unit slower than its schematic at the slow corners
   Cause: the first drawing added 3.3 fF of wiring (0.85 fF on the middle node, 0.8 fF on the
   output with the next unit's input), about 15 ps at ss, so the extracted unit read 66.5 ps at ss
   and 66.1 ps at ss_cold against 65 ps.
   Fix: the output PMOS went from 1.05 to 1.6 um. ``signoff run signoff/wrasa_unit.toml`` read
   63.4 ps at ss and 26.7 ps at ff; 1.2 um gave 65.1 ps at ss, and 1.8 and 2.0 um gave 63.4 and
   63.7 ps, because the output's own drain then loads it as much as it drives.

Extracted stage 3 steps short of four units
   Cause: the drawn stage carries 13.6 fF of wire on each short leg's end and 9.8 fF on each long
   leg's end, against 1 fF estimated, so the short leg slows more than the long one. With the
   1.6 um unit the ``lsb`` deck on the extracted stage read 25.5 ps at ff and 58.1 ps at ss
   against units of 26.5 and 63.3 ps (``signoff sim signoff/wrasa.toml lsb``).
   Fix: each MUX's two branches are drawn alike under their leg ends, and the lighter leg end of each
   path is drawn out on metal5 by a length that ``python3 tools/layout.py --trim`` found by
   extraction, so both ends agree within 0.05 fF (8.3 to 9.1 fF each).
   ``signoff run signoff/wrasa_stage3.toml`` then read 41.2 ps at tt, 64.8 ps at ss, 63.6 ps at
   ss_cold and 28.2 ps at ff. The ss figure is 0.2 ps inside the 65 ps limit, because the stage's
   LSB is now the loaded unit's own delay.

Converter on the drawn wiring
   Cause: with every stage carrying stage 3's extracted wire (about 14 fF on each flag's precharged
   node and 65 fF on stage 3's ``clrb``), the flags' 0.6 um precharge could not restore their
   nodes within the clear, so every flag stayed set from power-up. Every stage then took its short
   leg and the codes read 31 or 32 (CI run of 2026-12-22 on commit 0fd1852: ``code_error_lsb``
   64, 21 conversions without exactly one ``dclk`` at tt).
   Fix: a 2 um precharge. ``signoff sim signoff/wrasa.toml convert --corner tt`` then converted 26
   of 27 conversions, with codes up to 3 LSB off: stage 1 steps 17.7 LSB and stage 2 8.8 LSB of
   the extracted stage 3's 36.6 ps LSB, because the lumped wire estimates load the other stages'
   leg ends differently from stage 3's distributed wiring. With stage 3 extracted and the other
   stages on the earlier 1 to 5 fF estimates the same bench read ``code_error_lsb`` 3 and stage 1
   17.9 LSB, the gain error that drawing only one stage gives.

Calibration deck on the drawn wiring
   Cause: in ``calmode`` on the extracted cells at tt the first conversion passed stage 1 with a
   shift of -0.69 ps on a 19.9 ps interval, but in the second conversion stage 1's first reference
   unit rose and the next ones did not. The clear had ended before stage 1's units were cleared,
   which is the early end of ``clr`` described under the next heading.
   Fix: the held clear below, and the second conversion 4.4 ns after the first, since the held
   clear ends about 3.3 ns after the first edges at ss.

MUX fired again after the clear
   Cause: the strobe ended ``clr`` about 230 ps after it rose, set only by its own arming loop. On the
   drawn wiring the detectors' selects fell 550 to 750 ps after ``clr`` and the legs 430 ps after it,
   so when ``clrb`` rose and opened the MUX feet, a MUX whose select and short leg were still high
   fired again. Stage 4's output rose a second time, a second ``clr`` and ``dclk`` followed, and the
   next conversion began before the converter was idle (``convert`` at tt on commit e581547: 21
   conversions read 3 to 26 LSB off, one lost). The same early end left stage 1's units uncleared
   before the second conversion of ``calmode``, so its reference chain stopped after one unit.
   Fix: the strobe holds ``clr`` while any trigger (either stage-6 output or the timeout) is high,
   and stage 6 carries the other stages' select wire, so its detector resets with them. The clear
   ends through three 2.5 um PMOS in series on the triggers. In a one-conversion deck at tt on the
   extracted stage 3, ``clr`` now falls 1008 ps after it rises, and ``clrb`` reaches the feet about
   380 ps after the last select has fallen (751 ps). ``signoff sim signoff/wrasa.toml calmode``
   then read ``cal_shift_lsb`` 0.0032 at tt, -0.0152 and 0.0017 at ss and ss_cold, and 0.0117 at ff,
   with flag levels of 1.4 to 2.0 mV. A first version that released the clear through kit gates
   (``sg13g2_nor3_1``, an inverter and a NAND) ended it 460 ps after stage 6's reset.

Power-up conversion's held clear over the first edges at ss_cold
   Cause: with ``clr`` held until stage 6 resets, the spurious power-up conversion clears for about
   1.5 ns at ss_cold, so the ``lsb`` deck's first edges at 4 ns found the fronts still held. The
   deck measured a later conversion against itself and printed ``lsb_ps`` 0 (``signoff run
   signoff/wrasa.toml`` on commit a88390f), and ``convert``, which takes its LSB from that deck,
   stopped at ss_cold.
   Fix: the ``lsb`` and ``calmode`` decks start their edges at 6 ns and ``convert`` its first frame
   at 7 ns. ``signoff sim signoff/wrasa.toml lsb convert calmode --corner ss_cold`` then read
   60.1 ps and ran every conversion.

Unit of the calibration deck from a chain still powering up
   Cause: ``calmode`` timed its unit chain from an edge at 0.3 ns, while the chain was still
   settling after the supply ramp. At ss the last unit rose before the first, the four-unit delay
   read -58.5 ps, and ``cal_shift_lsb`` came out negative, which the row took as met (``signoff
   sim signoff/wrasa.toml calmode --corner ss`` on commit ca50ebe).
   Fix: the chain's edge comes at the deck's first conversion, and ``cal_shift_lsb`` reads 1e6, a
   failing figure, when the four units do not take 20 to 800 ps. The same run then read 0.0047.

Stage 3's balance outside the decision bench's bracket
   Cause: the compact stage 3 puts 16.2 fF of wire on one detector input and 19.7 fF on the other,
   so PD3's balance lies at -11.8 ps at ss, outside the +/-10 ps bracket that the search had been
   narrowed to for CI time. ``decision`` stopped at ss and ss_cold (``signoff run
   signoff/wrasa.toml`` on commit a88390f).
   Fix: the search widens to +/-40 ps when the narrow bracket does not hold the balance. The
   imbalance itself stays open in ``signoff/pending`` under the stage-3 wiring.

Regeneration constant without its second residue in the cold
   Cause: dropping the 1 ps residue from the decision curve, to save CI time, left only 0.001 to
   0.1 ps and half an LSB, and at ss_cold the smallest residues stay undecided within the short
   run, so fewer than two residues were left for tau (``signoff sim signoff/wrasa.toml decision
   --corner ss,ss_cold`` on commit 4061f7d).
   Fix: the 1 ps residue is back. ``signoff sim signoff/wrasa.toml decision --corner ss_cold``
   then read tau 178 and 177 ps for PD1 and PD3.

Direct clear
------------

Strobe too slow into the direct clear's load
   Cause: the direct clear puts about 400 fF of gates on ``clr`` (select clears, flag gates, leg-end
   devices, every stage's ``clrb`` drivers), so a 12 um / 6 um driver one stage from the firing
   node raised ``clr`` 206 to 231 ps after the stage-6 decision, and kit buffers in front of it did
   no better (``convert`` design-time runs at tt).
   Fix: a custom three-stage driver with the reset folded into the last stage. The decision to
   ``clr`` is still about 300 ps at tt, listed in ``signoff/pending``.

Pulse held by a delay gate and a deep pull-up
   Cause: the pulse ended through a delay gate on ``clr`` and a pull-up of three PMOS in series on the
   firing node, so ``clr`` lasted 913 ps at tt and the next conversion's edges came while it was
   high.
   Fix: the loop closes on the driver's first stage, the pull-up is two wide devices, and a single
   delay gate sets the width, about 300 ps at tt.

Selects held up through the clear
   Cause: the select clear devices fought the decision pull-ups until the restored filter node turned
   them off, so the selects fell 200 to 260 ps after ``clr``.
   Fix: each select's pull-ups sit under a header cut by ``clr``. The calibration pull-up is left
   outside the header, because a series device of its size moved ``cal_shift`` to 0.023 LSB
   (``calmode`` at tt on the first version of the block).

Leg ends cleared only after the units' middle nodes
   Cause: a leg-end clear device cannot pull the output low while the unit's 1.6 um output PMOS is
   still on, so the leg ends fall about 90 ps after ``clrb`` rather than within 1.5 units of ``clr``.
   Fix: none taken. The pulse covers it, and the devices still equalise the two legs' ends.

Corrected code not valid 0.6 ns after dclk
   Cause: the correction chain after the flip-flops settled up to 870 ps after ``dclk`` when a flag
   changed, and the priority tree that replaced it up to 660 ps when two registered flags changed
   together (``convert`` design-time runs at tt), so codes read at 0.6 ns came out 2 LSB off.
   Fix: ``convert`` reads the code 1.2 ns after ``dclk``, and the datasheet states that time.

Re-arming waited for the stage-6 detector's reset
   Cause: the strobe re-armed only once the stage-6 detector's outputs had fallen, which happens
   after its inputs have fallen and its core has recharged, about 340 ps after ``clr``.
   Fix: a trigger counts only while both stage-6 inputs are high, and the strobe re-arms once they
   are low.

N_ref = 3 with the present detector
   Cause: with N_ref = 3 the short leg reaches its MUX before the detector's select at 1 LSB, so the
   ``lsb`` deck's stage 3 set its flag (1.3 V) and read 33.2 ps at tt (design-time deck on the
   schematic stages).
   Fix: N_ref = 4, at which the same deck kept the flag below 0.16 V at all four corners. A faster
   detector, which N_ref = 3 needs, is not built.

Benches whose strobe never fired
   Cause: once the strobe counted a trigger only while both its stage-6 inputs were high, the
   ``pdtrim`` and ``unit_chain`` decks, which tie those inputs low to keep the timeout out of a
   trial, gave no ``clr`` at all. In the clean-clone CI run of commit 8d904d8 ``pdtrim`` stopped at
   every corner with "detector not reset after the clear".
   Fix: both decks feed the strobe's stage-6 inputs from the decision itself (``pdtrim`` through a
   kit OR of ``op`` and ``on``), so the timeout still cannot cut a trial near the flip point.

Conversion with a silent input never cleared
   Cause: with the strobe counting a trigger only while both stage-6 inputs were high, the
   conversion with ``in_b`` silent, whose stage-6 detector decides on ``a5`` alone, gave no ``clr``
   and no ``dclk``. The clean-clone run of commit 047b675 read ``code_error_lsb`` 64 at tt and ff for
   that one conversion. (An earlier version of this note said every other conversion was within
   1 LSB; at tt the 62/63 edge conversion read 61, see the next section.)
   Fix: a trigger counts while either stage-6 input is high. Both inputs still fall during the clear,
   so a detector output still high after the pulse cannot fire the strobe again. A design-time deck at
   tt (the silent conversion, then code 63) then read 63 and 63 with one ``dclk`` each, the silent one
   in 3.92 ns.

Benches at the slow corners and the codes' LSB
----------------------------------------------

Codes 2 LSB off near full scale at tt
   Cause: ``convert`` placed its intervals and ideal codes on the ``lsb`` deck's LSB, which the
   deck reads as stage 3's step at a 40 ps interval. That is about 1 LSB at tt, where the lagging
   path's short leg reaches its MUX before the detector's late short select, so the step read short:
   39.14 ps, while stage 3's step inside the converter was 4 x 41.2 to 41.9 ps and the converter's
   fitted LSB 40.38 ps. The five steps summed to 32.4 of the deck's LSB against 31, and the 62/63
   edge conversion read 61 (``code_error_lsb`` 2 at tt in the CI run of commit 3f76522, and the same
   61 in the clean-clone run of 047b675).
   Fix: ``convert`` takes its codes' LSB from the same deck at a 120 ps interval, about 3 LSB at tt,
   where the detector decides ahead of the short leg: 40.96 / 64.995 / 64.54 / 27.50 ps at
   tt / ss / ss_cold / ff (``signoff sim signoff/wrasa.toml lsb`` on a copy with ``lead=120p``).
   The ``lsb`` row still read the deck at 40 ps (39.13 / 60.06 / 55.86 / 27.13 ps). The deck now
   leads by 300 ps and ``convert`` takes its own reading (next section).

Delays read long at a 5 ps largest time step
   Cause: the benches let ngspice take steps of up to 5 ps. On stage 1 at tt with a +200 ps interval
   (design-time deck), its long path read 977.4 ps at 5 ps, 971.7 at 3 ps, 969.8 at 2 ps, 968.6 at
   1 ps and 968.3 at 0.5 ps, and its step 645.0, 640.4, 638.8, 637.8 and 637.5 ps: every delay
   reads about 0.9 % long. Trapezoidal integration at 5 ps read a step of 639.5 ps.
   Fix: none yet. A 2.5 ps limit cost 54 % more run time for a step 2.0 ps long, which CI's time
   does not allow; the bias is listed in ``signoff/pending``.

Flags set from power-up in the decision bench at ss_cold
   Cause: the ``decision`` deck released ``rst_n`` 50 ps after the supply reached 1.08 V. At ss_cold
   the strobe's reset pull-up had raised ``clr`` only to 0.6 V by then, ``dclk`` never rose fully,
   and stage 3's flag stayed set from power-up, so it was set at every residue and the bench stopped
   with "flag set up to 111.7 ps from balance" (CI run of commit 3f76522).
   Fix: ``rst_n`` is held for 1 ns, the edges come 1.15 ns after its release, and the bench fails a
   trial whose flag is set when it starts. A design-time run of the bench's stage-3 trials at ss_cold
   then left the flag clear at 1 LSB and above either side.

Late decisions cut short in pdtrim at ss_cold
   Cause: near its flip point at ss_cold the detector's core sat at about 0.51 V, both sides, for
   about 1.3 ns, where its regeneration is slow (the difference grew about threefold in 200 ps), and
   decided 1.9 ns after the edges. The strobe's clear then came after the deck's idle check, and
   the bench stopped with "detector not reset after the clear" (CI run of commit 3f76522, the
   nominal run and all eight mismatch samples).
   Fix: a decision more than 1.5 ns after the edges ends a flip search as an undecided trial does,
   since it sits on the flip point far within the search's tolerance, and its reset is not judged in
   that trial; the trim search takes the decision the detector made. The slow regeneration near the
   balance point at ss_cold stays as it is.

Stage-3 step at the slow corners
--------------------------------

LSB of the drawn stage 3 above 65 ps at ss and ss_cold
   Cause: the ``lsb`` deck led by 40 ps, about 0.65 LSB at the slow corners, where the lagging path
   waits for its detector's late short select, so it read the step about 9 % short (60.06 ps at ss).
   With the deck leading by 300 ps, over 4 LSB at every corner as in a conversion's stage 3, the
   extracted stage read 65.87 ps at ss and 65.85 ps at ss_cold (``signoff sim
   signoff/wrasa_stage3.toml lsb --at lead=300p`` on commit 281481a). A copy of that deck with probes
   at a 1 ps step split path a's 262.2 ps step at ss into 254.0 ps of units (63.5 ps each, against
   63.06 ps in a chain of units) and 7.8 ps of MUX, whose long branch took 165.5 ps against 157.7 ps
   for the short one. On the schematic the branches differed by 10.5 ps. Each input drain's
   restore was a pair of PMOS, one gated by each leg, and so was the keeper. In a long-path
   conversion the short leg rises first and cuts the long drain's pair and the keeper at their far
   ends, and the charge it couples in left the long drain at 1.41 V and the dynamic node at 1.18 V
   on a 1.08 V supply, so the long branch had more to discharge than the short one, whose restore
   turns off as it evaluates. The drawing added 0.72 fF to the long drain, mostly from the long
   select's jumper beside it, and the long leg end ran 5.5 um more metal4 than the short one.
   Fix: each drain's restore is one PMOS gated by its own leg, so the long drain no longer starts
   above the supply (schematic probe at ss: long and short
   branches 152.4 and 147.5 ps). The MUX is redrawn with each
   drain's jumper as far from its select as the other (2.16 and 2.22 fF on the long and short
   drains), the short leg end runs out on metal4 as far as the long one (4.52 and 4.56 fF on path
   a), and the other stages take the new wire loads. The probe, at a 2 ps step, then read 253.1 ps
   of units and branches of 158.8 and 158.2 ps on path a at ss, and the ``lsb`` deck read 40.33 / 63.79 /
   63.54 / 26.98 ps at tt / ss / ss_cold / ff (``signoff sim signoff/wrasa_stage3.toml lsb`` on
   commit 3d642c5). Moving only the long drain's jumper away from its select, before the restores
   were changed, left the drains at 2.38 and 2.03 fF and was not kept.

Keeper gated by the MUX output, not taken in
   A keeper gated by ``out`` in place of the series pair made the two branches alike in the
   schematic probe (153.8 and 151.1 ps) and the ``lsb`` deck read 64.20 ps at ss. But at tt the
   conversion at code 31 left stage 1's flag half set (its store at 0.48 V, also 0.51 V with the
   earlier MUX), and with this keeper its release then raised the leading path's short select to
   1.17 V for 0.5 ns, so ``cycle_ns`` read 5.45 ns (``signoff sim signoff/wrasa.toml convert
   --corner tt`` on commit 23f5ec2). ``cal_shift_lsb`` also rose to 0.0210 at ff, 0.0184 with a
   0.15 um / 0.5 um keeper. With the series keeper and the new restores the half-set flag left
   the select below 1 mV (a copy of the same deck), and ``cal_shift_lsb`` read 0.0181 at ff
   (``signoff sim signoff/wrasa.toml calmode`` on the netlists of commit 3d642c5). The
   keeper's charge on the dynamic node in a long-path conversion stays, and so does the half-set flag at a bin centre.

Select pulse of the next conversion taken as a return to idle
   Cause: ``convert`` took a conversion's return to idle as the last fall of any probed node up to
   1.5 ns after the next conversion's first edge. At ff, after the flagged conversion 0.01 ps below
   PD1's balance, the next one left stage 2's flag half set, and its release raised stage 2's short
   select from 7.51 to 7.97 ns, 1.0 to 1.5 ns into that next conversion. The earlier conversion then
   read 5.471 ns against 2.29 ns of its own (``signoff sim signoff/wrasa.toml convert --corner ff``
   on commit 3d642c5).
   Fix: a fall counts for a conversion only up to the next one's first edge, or, for a node still
   high at that edge, its first fall after it. The same run's transients, analysed again, give
   2.734 ns at ff, and at tt 3.9467 ns as before. The half-set flag and its select pulse are not
   mended and are listed in ``signoff/pending``.

Conversions at typical transistors and 1.08 V
---------------------------------------------

The configuration corners run typical transistors at 1.2 V only. ``convert`` at the crossings of
``bench/crossings.toml`` showed that at tt and 1.08 V a conversion takes longer than the 4 ns frame:
on the netlists of commit e878c2a, ``signoff sim bench/crossings.toml convert --corner
tt_hot_low`` read ``cycle_ns`` 4.9512 with 7 of 21 conversions lost (``code_error_lsb`` 64), and
``--corner tt_cold_low`` read 5.063 ns, also with 7 lost. The LSB there is 51.0 ps, so the 4 ns
frame holds 78 units, and a full-scale conversion took 97 units. The slowest conversion at
tt_hot_low (``in_b`` silent, in units of 50.99 ps from its earlier edge): fronts 1.81, stages 1 to 5
at 26.07, 42.16, 53.98, 64.14 and 73.46, stage-6 decision 79.37, ``clr`` 87.77, ``dclk`` 96.70,
idle 95.43, re-armed 97.10. Each attempt below names its change, its run and that timeline.

Attempt 1: the clear driver in fingers
   Cause: the kit's PMOS gives no more drain current above about 16 um a finger. In a design-time
   operating-point deck at tt, 1.08 V, 125 C a 64 um single finger carried 3.1 mA in saturation,
   the same 64 um in eight fingers 9.5 mA, and one 10 um finger 1.48 mA. The strobe's last stage
   was one 64 um finger, so ``clr`` rose over about 5 units into its 325 um of clear gates (0.78 pC
   drawn from ``vddc`` over the edge in the design-time converter deck), and
   the pulse then ended late through a slow arming latch.
   Change: every strobe device above 8 um is split into fingers of 8 um or less, the reset device
   under the ``clr`` pull-down is three times wider, the arming latch's disarm device, the enable
   inverter and the pulse-end pull-ups are wider. Run: ``signoff sim bench/crossings.toml convert
   --corner tt_hot_low`` on the netlists of commit 9a52600 with the strobe of commit d3401fc:
   ``cycle_ns`` 4.7923, 7 lost. Slowest
   conversion (``in_b`` silent, units of 50.99 ps): stages as before, stage-6 decision 79.38,
   ``clr`` 85.65, ``dclk`` 93.69, idle 92.18, re-armed 93.98. ``clr`` now comes 6.3 units after the
   decision instead of 8.4, and re-arming 14.6 units after it instead of 17.7.

Attempt 2: MUX output in two fingers of 4 um
   Change: each MUX's output PMOS is 8 um in two fingers, twice the 4 um before, since the output
   drives the next detector, its first unit and 18 fF of wire. Stage 3 is redrawn (DRC and LVS
   clean, area unchanged) and its output wire, 1.93 fF, goes into the other stages' loads. A
   design-time copy of the ``lsb`` deck on the schematic stages at tt, 1.08 V, 125 C read stage 3's
   short path as 398.0 ps against 416.1 ps, 0.35 units less a stage. A 1 um output pull-down as
   well took 0.07 units more off a stage, but the stage outputs cleared later and the crossings
   bench read 4.7626 ns at tt_hot_low, so it stays 1.5 um. Run: ``signoff sim bench/crossings.toml convert --corner tt_hot_low``
   on the netlists of commit d3401fc, attempts 1 and 2 together: ``cycle_ns`` 4.7299, 7 lost.
   Slowest conversion (``in_b`` silent, units of 51.04 ps): fronts 1.80, stages at 25.88, 41.65,
   53.20, 63.03 and 71.97, stage-6 decision 77.63, ``clr`` 83.90, ``dclk`` 91.94, idle 91.15,
   re-armed 92.67. At tt_cold_low the same netlists read 4.7708 ns, 7 lost; there the slowest
   conversion (code 62, units of 51.07 ps) ended with its last node idle at 93.42. Both are kept:
   every row that held at tt and ff still holds (``signoff sim signoff/wrasa.toml convert`` at tt:
   ``cycle_ns`` 3.7642 against 3.9467 before), though ``cal_shift_lsb`` at ff rose from 0.0182 to
   0.0197 against its 0.02 limit with the wider output.

Attempt 3: clear devices on the taps and a shorter pulse, not taken in
   Change, on the schematic stages: each tap node gets the 0.5 um clear device that the leg ends
   have, since with two units and 4.7 fF of wire on a 0.15 um pull-down it was the last node to
   clear (2.5 units after the leg ends); the pulse loop takes a kit buffer in place of the delay
   gate, and ``dclk`` the shorter delay gate. Run: a design-time deck of the whole converter with
   two conversions (+33 and +0.5 LSB) at tt, 1.08 V, 125 C, stage 3 as a schematic with the
   estimated wiring, in units of 51.7 ps: fronts 34.8, stages at 42.7, 50.4, 58.1, 65.8 and 73.7,
   stage-6 decision 77.0, ``clr`` 82.3, ``dclk`` 88.6, idle 89.4, re-armed 91.2, against 91.6 with
   attempts 1 and 2 in the same deck. The taps then cleared 2.2 units sooner, but re-arming waited
   for the strobe's arming latch and the fronts' re-arming gates after ``clr``, and ``dclk`` cannot
   come much sooner than the stage-6 latch and the flip-flop setup allow. It was not taken in: it
   gains 0.4 units and needs two more devices drawn in stage 3.

Analysis
   A full-scale conversion is the 33-unit interval, 1.8 units of fronts, five stages, about 3.5
   units to the stage-6 decision and the clear. At tt and 1.08 V the unit is 51 ps and the frame
   holds 78 units, so with the clear at its present 15 units a stage may take 5.0 units, against
   7.7 now.
   A stage is N_ref = 4 units of reference delay, 0.8 units of leg-end load (MUX input, flag and
   4.7 fF of wire), about 2 units of MUX into the next stage's 41 fF of input and 0.4 units of the
   first unit's slow input. N_ref stays at 4 because the detector's select at 1 LSB takes 3.5 to
   4.4 units, and at 3 stage 3 set its flag at 1 LSB (earlier part of this file). Meeting the
   frame at 1.08 V needs a detector that decides within about 2.5 units, so that N_ref = 3, and a
   MUX of about 1.3 units; that is a redesign of the detector and the MUX, not a resizing. The
   rows ``cycle`` and ``code_crossings`` of ``bench/crossings.toml`` stay unmet at tt_hot_low and
   tt_cold_low, with their best figures in ``signoff/pending``.
