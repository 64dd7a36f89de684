wrasa datasheet
===============

wrasa is a 6-bit symmetric successive-approximation time-to-digital converter on IHP SG13G2 at
1.2 V. It converts the interval between the rising edges of ``in_a`` and ``in_b`` into the
offset-binary code ``d = clamp(floor((t(in_b) - t(in_a)) / LSB) + 32, 0, 63)`` once every 4 ns.
Every block is a hand-written SPICE netlist of sg13_lv transistors, apart from the kit's
flip-flops, delay gate and the few gates of the output correction. The delay unit and stage 3 are
drawn.

Operation
---------

A conversion is one-shot. Each front passes the rising edge of its input (or of ``cal_edge`` in
calibration) and then holds its output high until the converter-wide clear ``clr``, so every node
behind it rises once and holds. Stage k (1 to 5) delays each path by a reference chain of
N_ref = 4 units, of which the last is a tap unit, and then either passes the tap's short leg or
the long leg of 2^(5-k) further units through a dynamic 2:1 MUX. The phase detector (PD) at the
stage's inputs sends the leading path through its long leg and the lagging path through its short
leg, so the interval shrinks by 2^(5-k) LSB and the PD's SR latch holds one bit. Stage 6 is a PD
and its latch only.

Each PD drives its two paths' selects through select gates: long = decision and not ``cal``,
short = decision or ``cal`` or the stage's late-decision flag. The reference chain hides the PD's
decision at 1 LSB behind the lagging edge's own travel. An interval nearer the PD's threshold
takes longer, as the decision time grows with the logarithm of the inverse interval, so each of
stages 1 to 5 flags a late decision. The flag is set when both short legs are high, neither short
select is and ``clr`` is low. It raises both short selects, so the waiting MUX passes its short
leg and the conversion goes on within its period. The flag holds until ``dclk`` has sampled it and
is cleared while ``dclk`` is high.

Once stage 6 has decided while both its inputs are high, or a timeout after both are high has
passed, the strobe fires a ``clr`` pulse of fixed width, set by a kit delay gate in the strobe's
own loop. ``clr`` pulls every select, the fronts' outputs and the last unit of every leg low
through devices of its own, and cuts the selects' pull-ups. Each stage's ``clrb`` drivers restore
the PD's core, filter and trim nodes, each MUX's dynamic node and every unit's middle node, so
the MUX outputs and the units fall in parallel. The SR latches are not cleared. ``dclk`` follows
``clr`` through a kit delay gate, and eleven flip-flops take the six raw bits and the five flags.
The correction after them forces every bit below the highest flagged stage to the complement of
that stage's bit, which for a residue within 1 LSB of a threshold gives the ideal code once the PD
has resolved, whatever the later stages did. The strobe re-arms once the pulse has ended and both
stage-6 inputs are low, and the fronts once ``clr`` has ended and both selected inputs are low.

While ``rst_n`` is low, ``clr`` and ``dclk`` are held high, so the fronts are disarmed, the flags
are clear and no bistable node starts a conversion of its own. A change of ``cal`` disarms both
fronts as ``clr`` does, so leaving calibration with an input high starts no conversion.

In calibration (``cal`` high) both fronts take ``cal_edge``, every short select is forced high and
every long select low, so both paths pass the same short-leg devices that a conversion uses, no
flag is set, and the outputs carry each PD's own decision. A search then sets each PD's 3-bit
trim code until its decisions on a zero interval split evenly. The short selects' calibration
pull-ups are not cut by ``clr``, so in calibration the selects stay high through the clear while
the legs are cleared directly.

The unit is two inverters skewed for a fast rising edge: a strong NMOS pulls the middle node down
and a wide PMOS raises the output. A falling edge never travels down a chain. The clear raises the
middle node through a PMOS gated by ``clrb``, with the NMOS foot opened at the same time, and the
output's small NMOS then pulls it low.

Timing
------

The slowest conversion in the range is a full-scale one. Its marks from the earlier input edge at
tt, in the run named under Results (the +33 LSB conversion), are:

.. list-table::
   :header-rows: 1

   * - Mark
     - ps
     - units of 41.2 ps
   * - later input edge
     - 1359
     - 33.0
   * - both fronts
     - 1439
     - 35.0
   * - stages 1 to 5 (later output of each)
     - 1818, 2191, 2580, 2959, 3330
     - 44.2, 53.2, 62.7, 71.9, 80.9
   * - stage-6 decision
     - 3495
     - 84.9
   * - ``clr``
     - 3655
     - 88.8
   * - ``dclk``
     - 3980
     - 96.7
   * - idle
     - 4373
     - 106.3
   * - re-armed
     - 4885
     - 118.7

Each stage takes about 9.2 units, against the plan's 7.5, and ``clr`` is held until stage 6's PD
has reset, so the fronts re-arm 30 units after ``clr`` against the plan's 4.5. A conversion
therefore takes 4.2 ns at a zero interval and 4.9 ns at full scale at tt, and the next
conversion's edges come while the fronts are still held.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in_a``, ``in_b``
     - in
     - Edges; only the rising edge carries time. Both return low together, at least 0.5 ns
       before the next earlier rising edge.
   * - ``cal_edge``, ``cal``
     - in
     - Calibration edge, and the mode that sends it to both paths and forces every select to its
       short leg
   * - ``trim1_0`` to ``trim6_2``
     - in
     - Static trim code of each PD, bit 2 the most significant. A higher code makes ``q`` = 1
       (path a leading) more likely. The calibration logic's bus maps ``trim[3i+2:3i]`` to the
       detector that makes ``d[i]``, so ``trim6`` (stage 6, ``d0``) is ``trim[2:0]``.
   * - ``rst_n``
     - in
     - Low: clears the flip-flops and the flags, disarms the fronts and holds ``clr``
   * - ``d0`` to ``d5``, ``dclk``
     - out
     - Corrected code, valid 1.2 ns after the rising edge of ``dclk`` (one edge a conversion)
   * - ``vdd``, ``vddl``, ``vddc``, ``vddp``
     - supply
     - 1.08 to 1.32 V, joined outside the converter: ``vdd`` for the PDs, select gates, flags,
       MUXes and latches, ``vddl`` for the delay lines, ``vddc`` for the strobe and the local clear
       drivers, ``vddp`` for the fronts, correction gates and flip-flops. The split only serves
       the power breakdown.
   * - ``vss``
     - supply
     - Ground

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
   * - ``wrasa_unit``
     - Skewed two-inverter delay unit with an NMOS foot and a clear PMOS on the middle node
   * - ``wrasa_pd``
     - Latch-free arbiter with a threshold filter on each side and the select gates of both paths.
       Each input device's drain carries the trim array and sources the cross-coupled core. ``clrb``
       restores the core, filter and trim nodes, ``clr`` pulls the selects low and cuts their
       decision and flag pull-ups.
   * - ``wrasa_trim``
     - 3-bit binary-weighted MOS capacitor array steered between the PD's trim nodes, with the
       same total load at every code
   * - ``wrasa_mux``
     - Dynamic 2:1 MUX: a node precharged by ``clrb``, two branches of an input device under its
       select device, precharge pairs on the input drains, and an output inverter whose pull-down
       clears the output once the node is up. No foot.
   * - ``wrasa_flag``
     - Late-decision flag: a node discharged through both short legs while neither short select is
       high and ``clr`` is low, held through ``dclk``, and a release of the short selects blocked
       while ``clr`` or ``dclk`` is high
   * - ``wrasa_latch``
     - Ratioed SR latch, set by ``op`` and reset by ``on``, equal load on both
   * - ``wrasa_front``
     - Input selector, edge capture held until ``clr``, re-armed once both selected inputs are low;
       a change of ``cal`` disarms it
   * - ``wrasa_strobe``
     - ``clr`` pulse of fixed width after the stage-6 decision or a timeout, held while ``rst_n`` is
       low; ``dclk`` after ``clr`` and a kit delay gate
   * - ``wrasa_stage1`` to ``5``
     - PD, trim, latch, flag and a dummy flag on the long legs, two reference chains of N_ref - 1
       units, a tap unit on each short leg, a long leg of 2^(5-k) + 1 units on each path, a clear
       device on each leg end, two MUXes and ``clrb`` drivers sized by unit count. Generated by
       ``tools/stages.py``.
   * - ``wrasa_stage6``
     - PD, trim, latch, and dummy MUX and flag loads so that every PD sees the same load
   * - ``wrasa_tdc``
     - Two fronts, six stages, strobe, eleven ``sg13g2_dfrbpq_1`` (six raw bits, five flags) and the
       priority correction after them

Changes from the plan
---------------------

* N_ref is 4 units, not 3. The PD's lagging short select comes about 3.5 to 4.4 units after the
  later input at 1 LSB at tt, so at N_ref = 3 the short leg arrives first: the ``lsb`` deck's stage 3
  then set its flag at 1 LSB and its step fell from 38.8 to 33.2 ps at tt (design-time decks on the
  schematic, ``doc/failures.rst``). At N_ref = 4 the same deck kept the flag below 0.16 V at all four
  corners.
* ``clr`` is about 7 units wide at tt, not 4.5, and comes about 7 units after the stage-6 decision,
  not 1.3. The direct clear puts about 400 fF of gates on ``clr``, and kit-speed gates need three
  stages to drive it. The width is set by ``sg13g2_dlygate4sd1_1`` in the strobe's loop, so that the
  leg ends, which fall only after their unit's middle node has risen, and the stage-6 detector's
  restore finish inside the pulse.
* The short selects' calibration pull-ups stay outside the ``clr`` header. With a series device of
  their size under ``clr``, ``cal_shift_lsb`` rose to 0.023 at tt.
* The corrected code is valid 1.2 ns after ``dclk``, not 0.6 ns. With two registered flags changing
  together, the priority correction settled 0.66 ns after ``dclk`` at tt.

Changes from the 40 nm design
-----------------------------

* The step is about 40 ps at tt, set by the two-inverter unit in this process, and the rate
  follows.
* Conversions are one-shot with a converter-wide clear. A unit skewed for its rising edge falls
  slower than it rises, so a return-to-zero pulse would grow along the chain and could not clear
  within 4 ns at the slow corner.
* The select lines pass through select gates at the PD in both modes, so calibration forces the
  selects themselves and passes the devices that conversions use.
* ``clr`` clears the selects, the front outputs and the leg ends through devices of its own and is
  a pulse of fixed width, so the clear does not wait for a PD to reset through its inputs.
* The raw bits and the flags are registered, and the correction follows the flip-flops.
* A late decision is flagged and corrected, as metastability detectors do in asynchronous SAR
  ADCs. The 40 nm design leaves PD metastability to further work.

Simulation
----------

Every bench runs through ``signoff`` with the kit's corner libraries, ``method=gear`` and
``reltol=1e-4`` at the default time step. Netlists carry no junction areas, because the kit's
sg13_lv subcircuits compute them when ``as`` is 0. The converter bench ramps its supplies from
zero with ``rst_n`` low, which holds the converter cleared, and starts its first conversion 1 ns
after ``rst_n`` rises. It drives ``in_a`` and ``in_b``
through 50 ohm with 50 ps edges at bin centres of the LSB that it first measures with the ``lsb``
deck at that corner. The drawn cells are simulated from Magic's extraction (capacitance only); the
other stages carry estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it does
   * - ``convert``
     - command (``python3 -m wrasa.convert``)
     - The corner's LSB, then 21 conversions in two independent transients run side by side. The
       first runs while PD1's balance point is bisected on stage 1: codes 63, 0, 63, 63, 32, 31,
       33, 1, 62 and 21 at bin centres (two 63s in a row, 63 and 0 back to back) and intervals just
       past the 30/31 and 62/63 transitions. The second follows the bisection: 0.001 and 0.01 ps
       either side of PD1's balance point, +/-33 and +40 LSB, ``in_b`` silent, and a 63 after it.
       Each ``dclk`` is paired with its own conversion through the clear before it and the front
       edges before that, so a conversion that runs into the next frame is marked late and the one
       it swallowed lost. Prints each code and its sampled flags beside its ideal code, the slowest
       conversion's timeline, ``code_error_lsb`` (a lost conversion counts as 64), ``cycle_ns``, each
       stage's step, the setup and hold margins of every flip-flop input, and the charge a conversion
       by supply. ``power_mw`` is printed only when every conversion converted.
   * - ``lsb``
     - deck
     - Stage 3 driven by a stage-2 MUX and loaded by stage 4, its clear from a real stage-6 PD and
       strobe: ``lsb_ps`` = ((long - short) of both paths) / 8, the unit's rising and falling
       delays
   * - ``pdtrim``
     - command (``python3 -m wrasa.pdtrim``)
     - One PD with its trim, latch, select loads and flag: raw offset, the calibration search,
       trimmed offset, trim step, span and polarity, decision, select and reset times, τ. A
       mismatch sample measures the offsets only.
   * - ``decision``
     - command (``python3 -m wrasa.decision``)
     - Stages 1 and 3 with their neighbours: each PD's balance point to 0.01 ps, decision and
       select times from 0.001 ps to 2 LSB either side, τ, the flag's threshold, and on a deck that
       runs on to ``dclk`` the late margin at 0.001 ps
   * - ``calmode``
     - deck
     - Stages 1 and 2 in calibration with PD1 driven each way: ``cal_shift_lsb``, ``cal_flag_v``
   * - ``unit_chain``
     - deck
     - One unit driven and loaded by units: rising and falling delay, clear times, charge
   * - ``tables``
     - command (``python3 -m wrasa.tables``)
     - gm/ID, current density and inverter-delay tables for sizing

Results
-------

Figures from the schematic with the unit and stage 3 extracted, and the other stages carrying stage
3's extracted wire loads, all from the CI run of commit 437dd95 recorded in
``results/ci-2026-12-22-held-clear.md``. The output of ``convert`` and ``decision`` from that run
is in ``results/corners/``.

.. csv-table::
   :header-rows: 1

   "Figure", "Limit", "tt", "ss", "ss_cold", "ff", "Status"
   "Code error (LSB); a lost conversion counts 64", "1", "64", "64", "64", "1", "unmet except at ff"
   "Conversions lost / late, of 21", "", "8 / 1", "10 / 10", "10 / 10", "0 / 0", ""
   "``cycle_ns`` (ns)", "4", "4.89", "7.71", "7.72", "3.31", "unmet except at ff"
   "Power at 250 MS/s (mW)", "1.2 at tt", "1.34", "0.84", "0.84", "2.57", "unmet"
   "LSB, ``lsb`` deck on the extracted stage 3 (ps)", "25 to 65", "41.2", "64.0", "60.1", "28.2", "met"
   "LSB fitted to the converted codes (ps)", "", "41.6", "68.2", "67.8", "28.1", ""
   "Stage steps 1 to 5 (LSB)", "weights within 0.25", "16.09, 8.14, 4.28, 2.10, 1.00", "16.46, 8.34, 4.38, 2.12, 1.07", "17.43, 8.84, 4.67, 2.27, 1.16", "15.73, 7.95, 4.18, 2.05, 0.98", "unmet"
   "Stage-6 latch to ``dclk`` less setup (ps)", "0", "40.2", "42.0", "52.7", "47.8", "met"
   "Balance-point conversions off 31 and 32, of 4", "0", "1", "4", "2", "0", "unmet except at ff"
   "PD1 / PD3 balance point (ps)", "", "-4.31 / -7.91", "-5.53 / -11.80", "-5.33 / -11.56", "-3.25 / -5.48", ""
   "PD1 / PD3 decision at 1 LSB (ps)", "", "162 / 205", "255 / 329", "296 / 366", "106 / 134", ""
   "PD1 / PD3 lagging short select at 1 LSB (units)", "N_ref = 5", "3.95 / 4.51", "3.94 / 4.54", "4.56 / 5.07", "3.85 / 4.41", ""
   "PD1 / PD3 regeneration constant tau (ps)", "", "33.8 / 47.5", "78.5 / 118", "178 / 177", "18.1 / 24.3", ""
   "PD1 / PD3 flag threshold (LSB)", "", "0.014 / 0.141", "0.045 / 0.165", "0.076 / 0.196", "0.009 / 0.119", ""
   "Flags set at 1 LSB", "0", "0", "0", "0", "0", "met"
   "Late margin at 0.001 ps from the balance (ps)", "0", "1296", "2200", "2079", "864", "met"
   "PD offset after trim, worst of 8 samples (LSB)", "0.25", "", "", "", "0.139 (worst of all corners)", "met"
   "PD raw offset, nominal (LSB)", "", "0.126", "0.128", "0.120", "0.141", ""
   "Trim step / span (ps)", "span 20", "5.9 / 41.1", "8.5 / 59.3", "6.9 / 48.3", "4.4 / 31.0", "met"
   "PD lagging short select at 1 LSB / reset, ``pdtrim`` (units)", "", "4.24 / 13.7", "4.22 / 14.1", "4.93 / 14.1", "4.09 / 13.6", ""
   "Both PD outputs high together (V)", "0.2", "0.060", "0.056", "0.053", "0.072", "met"
   "``cal_shift_lsb``", "0.02", "0.0068", "0.0047", "0.0022", "0.0073", "met"
   "Flag level in calibration (V)", "0.2", "0.0017", "0.0014", "0.0016", "0.0020", "met"
   "Unit rising delay, sigma/mean of 30 samples", "0.025", "0.0158", "0.0179", "", "", "met"
   "Extracted unit rising delay in a chain (ps)", "25 to 65", "39.9", "63.4", "62.9", "26.7", "met"

PD3's balance point lies 3.6 to 6.3 ps further from zero than PD1's, because the drawn stage 3 puts
16.2 fF of wire on one detector input and 19.7 fF on the other. The trim covers it.

Power
-----

Power is the mean of each supply pin's current over the in-range conversions of ``convert`` at
tt (``results/corners/convert_tt.txt``, from the CI run named under Results).

.. list-table::
   :header-rows: 1

   * - Part (supply)
     - Budget (mW)
     - tt (mW)
   * - Units (``vddl``)
     - 0.46
     - 0.35
   * - Clear network: strobe and local clear drivers (``vddc``)
     - 0.2
     - 0.45
   * - PDs, trims, select gates, flags, MUXes, latches (``vdd``)
     - 0.3
     - 0.42
   * - Fronts, correction, flip-flops (``vddp``)
     - 0.12
     - 0.11
   * - Total
     - 1.08
     - 1.34

Eight of the 21 conversions are lost at tt, so these figures lie below what a converter that
converted every frame would draw. The clear network draws twice its budget, because every stage's
``clrb`` carries the drawn stage's wire per unit.

Layout
------

``make layout`` draws the unit and stage 3 with ``tools/layout.py``: each device is a kit PCell
(``SG13_dev`` ``nmos`` and ``pmos``) generated on its own in KLayout, and the script places and
wires them with gdstk. The kit's standard cells are placed as references to the kit's GDS.

The unit is 3.52 um by 4.2 um (19.2 um2). Units chain by abutment, ``in`` on the right edge and
``out`` on the left, with ``clrb`` on a metal2 track across the cell. ``xp1`` shares its middle-node
drain with ``xpc``, the foot is turned under ``xn1``, and the input fingers are strapped under the
NMOS row, so the middle node carries 0.87 fF of extracted capacitance and the output 0.43 fF
(``signoff extract signoff/wrasa_unit.toml wrasa_unit`` on commit 1cbca66, coupling included).

.. image:: layout_unit.png

Stage 3 is about 110 um by 51 um (5611 um2 in the CI run recorded in
``results/ci-2026-12-22-held-clear.md``) and carries 460 fF of extracted wiring (``signoff extract
signoff/wrasa_stage3.toml wrasa_stage3`` on the drawing of commit 120531b, the same as now). The PD, trim array, latch
and load flip-flop sit on the axis, the flag on the axis in the row above with a MUX on each side,
and the units in two rows above those: each reference chain runs out from the axis and its long leg
folds back, and path b mirrors path a. The flag's load sits between the two halves of the unit rows,
right above the flag. The two branches of each MUX are drawn alike and one unit pitch apart, as are
the short and long leg ends above them. The trim capacitors form a common-centroid row of 16 units
with two dummies tied to ``vss``. The clear drivers sit in their own row on ``vddc``. ``vdd``,
``vddl`` and ``vddc`` have separate wells over one substrate ``vss``. The PD, trim, MUX, flag and
latch are drawn from their netlists, each as an NMOS and a PMOS row with a metal3 channel over each,
and the stage's wiring runs on metal4 and metal5.

.. image:: layout_stage3.png

Both cells pass the kit's KLayout DRC with zero errors and match their schematics in netgen
(CI run recorded in ``results/ci-2026-12-22-held-clear.md``). The two leg ends of each path
must carry the same wire, because any difference is taken off every step. The lighter end's
metal5 line is therefore drawn out by a fixed length for each path, found once by
``python3 tools/layout.py --trim``, which extracts the stage with ``signoff extract`` until both ends
agree within 0.05 fF. That leaves 8.3 to 9.1 fF on each leg end. The other stages carry the wire
loads of this extraction, listed in ``tools/stages.py``.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its figure, and each attempt at it is
in ``doc/failures.rst``. The converter misses its code, cycle and power rows at tt and at the slow
corners, and meets its code row at ff. The decision loop is the cause: each stage takes about 9.2
units, and the clear is held for about 30 units until the PDs have reset, so a conversion takes
4.2 to 4.9 ns at tt and the next one is lost. The PD's lagging short select comes about 4 to 5 units
after the later input at 1 LSB, against the 2.5 units that N_ref = 3 needs, the MUX takes about
3 units against 1.5, and the PD resets in 13 to 15 units against 2.5. The drawn stage 3 carries
equal wire on both leg ends of each path, but still 6 to 13 fF on each select and ``flagb`` and
unequal wire on the two detector inputs, which a compact hand drawing of the PD, MUX and flag would
reduce.
