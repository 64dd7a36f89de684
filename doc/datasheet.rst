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

The slowest conversion in the range is a full-scale one: at tt the conversion with ``in_b``
silent, whose ``in_a`` comes where a full-scale one would have it, and at ss the +33 LSB one. Its
marks from the earlier input edge, in ``convert`` of the clean-clone CI run of commit ca61341, are:

.. list-table::
   :header-rows: 1

   * - Mark
     - tt (ps)
     - tt (units of 40.15 ps)
     - ss (units of 63.64 ps)
   * - later input edge
     - 0 (``in_b`` silent)
     - 0
     - 33.0
   * - fronts (later of the two)
     - 76
     - 1.9
     - 34.8
   * - stages 1 to 5 (later output of each)
     - 1040, 1672, 2135, 2530, 2889
     - 25.9, 41.6, 53.2, 63.0, 72.0
     - 42.8, 50.5, 58.1, 65.8, 73.8
   * - stage-6 decision
     - 3120
     - 77.7
     - 77.4
   * - ``clr``
     - 3370
     - 83.9
     - 82.6
   * - ``dclk``
     - 3693
     - 92.0
     - 90.5
   * - idle
     - 3667
     - 91.3
     - 89.6
   * - re-armed
     - 3764
     - 93.8
     - 91.7

A stage takes about 7.7 units, against the plan's 5.2, and the clear about 15 units from the
stage-6 decision to re-arming, against 8.3. A conversion therefore takes 3.76 ns at full scale at
tt, 5.83 ns at ss, and 4.73 ns at typical transistors, 1.08 V and 125 C, where the unit is 51 ps:
at ss and at tt 1.08 V the next conversion's edges come while the fronts are still held.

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
       before the next earlier rising edge. At typical transistors and 1.08 V a conversion runs
       past the 4 ns period and about every second conversion is lost, so the converter does not
       run at 250 MS/s there.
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
       select device, a restore on each input drain gated by that branch's own leg, a keeper cut by
       either leg, and an output inverter whose pull-down clears the output once the node is up.
       No foot.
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
* ``clr`` is about 8 units wide at tt, not 4.5, and comes about 6 units after the stage-6 decision,
  not 1.3. The direct clear puts about 325 um of gates on ``clr``, and the strobe needs four stages
  to drive it, each wide device split into fingers of 8 um or less, since the kit's PMOS gives no
  more current above about 16 um a finger. The width is set by ``sg13g2_dlygate4sd1_1`` in the
  strobe's loop, so that the units, whose outputs fall only after their middle node has risen,
  and the stage-6 detector's restore finish inside the pulse.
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
deck at that corner. Every bench lets
ngspice take steps of up to 5 ps, at which delays read about 0.9 % long (``doc/failures.rst``). The drawn cells are simulated from Magic's extraction (capacitance only); the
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
       strobe, with each path leading in turn by 300 ps, over 4 LSB at every corner, so that the
       detector has decided before the short leg ends: ``lsb_ps`` = ((long - short) of both
       paths) / 8, the unit's rising and falling delays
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

Every figure below is from transistor-level simulation: the unit and stage 3 from their extracted
layouts, every other block from its schematic with the estimated wire loads. None comes from a model.
The figures come from the clean-clone CI run of commit ca61341 (``results/ci-2026-12-24-crossings.md``),
whose ``signoff run`` ran each bench at each corner: ``convert``, ``calmode`` and ``lsb`` in
``signoff/wrasa.toml``, ``lsb`` in ``signoff/wrasa_stage3.toml`` and ``unit_chain`` in
``signoff/wrasa_unit.toml``. The converter at the crossings of supply and temperature is in
``results/crossings.md``.

.. csv-table::
   :header-rows: 1

   "Figure", "Limit", "tt", "ss", "ss_cold", "ff", "Run"
   "LSB, ``lsb`` deck in the converter's configuration (ps)", "25 to 65", "40.15", "63.64", "63.33", "27.01", "``convert``"
   "LSB, stage-3 configuration (ps)", "25 to 65", "40.15", "63.64", "63.34", "27.01", "``lsb``, stage 3"
   "LSB fitted to the codes (ps)", "", "40.18", "63.04", "62.73", "27.01", "``convert``"
   "``cal_shift_lsb``", "0.02", "0.0099", "0.0082", "0.0026", "0.0197", "``calmode``"
   "Flag level in calibration (V)", "0.2", "0.0075", "0.0067", "0.0068", "0.0089", "``calmode``"
   "``clr`` width in the ``lsb`` deck (ps)", "", "338", "543", "547", "223", "``lsb``, stage 3"
   "``cycle_ns``, slowest in range (ns)", "4", "3.764", "5.833", "5.822", "2.738", "``convert``"
   "Conversions without their own ``dclk``, of 21", "0", "0", "10", "10", "0", "``convert``"
   "``code_error_lsb``, a lost conversion counting 64", "1", "1", "64", "64", "1", "``convert``"
   "Worst stage step off its weight (LSB)", "0.25", "0.034", "0.065", "0.070", "0.063", "``convert``"
   "Worst flip-flop setup margin (ps)", "0", "205", "403", "408", "166", "``convert``"
   "Balance-point conversions off 31 and 32, of 4", "0", "0", "2", "2", "0", "``convert``"
   "Charge a conversion (pC)", "3.6 budget at tt", "8.25", "", "", "", "``convert``"
   "Extracted unit rising delay (ps)", "25 to 65", "39.87", "", "", "", "``unit_chain``, unit configuration"

At tt and ff every one of the 21 conversions converted in its own frame and within 1 LSB of its
ideal code. At ss and ss_cold a conversion takes longer than the 4 ns frame, so about every second
conversion is lost.

Power
-----

Power is the mean of each supply pin's current over a list in which every conversion converted.
The converter drew 2.48 mW at tt (8.25 pC a conversion, ``convert`` above), against the 1.2 mW row.
The clear's restores fight the detector's core and the MUX's dynamic node until the stage inputs
fall, and the units (about 18 fC each) and the flags draw more than their budget.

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

Stage 3 is 2516 um2 (``signoff run signoff/wrasa_stage3.toml --only drc,lvs`` on commit d3401fc).
``tools/layout.py`` places each device and wire at written coordinates, mirrored about the axis,
with no placement search or router. Each block is drawn as rows of devices with every size read
from its netlist. The PD, trim array, latch and load flip-flop sit on the axis, the flag on the axis
with a MUX on each side, and each path's reference units, short unit and long leg run in rows above
them, with the leg ends under their MUX branches. The trim capacitors form a common-centroid row
(4, 2, 4, 1, dummy, 4, 2, 4 on each side). The clear drivers sit in their own row on ``vddc``.

.. image:: layout_stage3.png

Both cells pass the kit's KLayout DRC with zero errors and match their schematics in netgen
(``signoff run signoff/wrasa_stage3.toml --only drc,lvs`` on commit d3401fc). Each MUX is drawn
with its two branches and their drain restores mirrored about the middle of its select devices,
and the short leg end runs out on metal4 as far as the long one, so both leg ends of a path carry
the same wire. The extracted wiring of the timed nets is listed below (``signoff extract
signoff/wrasa_stage3.toml wrasa_stage3`` on commit d3401fc). The other stages carry these loads,
set in ``tools/stages.py``.

.. list-table::
   :header-rows: 1

   * - Net
     - Path a (fF)
     - Path b (fF)
   * - short leg end
     - 4.56
     - 4.77
   * - long leg end
     - 4.52
     - 4.76
   * - MUX long-branch drain
     - 2.16
     - 2.16
   * - MUX short-branch drain
     - 2.22
     - 2.22
   * - long select
     - 3.68
     - 3.61
   * - short select
     - 6.54
     - 6.74
   * - detector input
     - 11.61
     - 11.72

The flag's release (``relb``) carries 7.5 fF and each stage's ``clrb`` about 50 fF.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its figure, and each attempt at it is
in ``doc/failures.rst``. At tt a full-scale conversion takes 3.76 ns. At ss and ss_cold the
interval alone takes half the frame, a stage takes about 7.7 units and the clear about 15, so
conversions run into the next frame, and the cycle, code and balance rows stay unmet there after
three attempts on the direct-clear loop. At typical transistors and 1.08 V, at -40 C and at 125 C,
conversions also run past the 4 ns period and about every second one is lost: the unit is 51 ps
there, so the frame holds 78 units against about 93 for a full-scale conversion (rows ``cycle``
and ``code_crossings`` of ``bench/crossings.toml``, three attempts in ``doc/failures.rst``). N_ref
is 4, because the detector's select at 1 LSB
comes after a three-unit short leg. Power is above its row at tt.
