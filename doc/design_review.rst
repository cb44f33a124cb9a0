Design review
=============

The architecture was reviewed before any circuit was designed. Each finding
below was worked through by hand on the plan, and the plan was changed before
the first circuit. The last column names the bench or test that covers the
finding. Several of those benches are written but not yet part of the
sign-off run, and ``signoff/pending`` lists them with every figure that is not
met yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - At reset release (vout 1.2 V, ss, -40 C) the range comparators cannot
       resolve, and a sample taken with the ladder off reads as the lowest
       input, so ratio 3 would be applied at 3.5 V input.
     - Serious
     - The controller holds every switch open after reset, turns the ladder
       on at once and takes a code only from a strobe 2.5 clocks later. The
       first transfer runs in the ratio of that code. A code that is not a
       thermometer code reads as the highest input, and after the first code
       the ratio moves one step per strobe. The power-on reset releases at 1.50 V to 1.65 V, and
       the comparators and shifters work from 1.45 V. The strobe rises at the
       falling clock edge, so the taps never move while a comparator samples.
     - ``range_detector`` bench at vout = 1.45 V (row ``range_errors``);
       ``make test-rtl`` and ``make test-gates`` (first strobe,
       non-thermometer codes, one step per strobe); ``startup`` bench.
   * - DR2
     - With S5 and S6 ahead of S7 in phase B of 2/3 at 3.5 V, b2 falls to
       -1.6 V. S11 late in phase B of 3 and S7 leading in phase A of 3/2 at
       the top of its range push b2 and t2 below ground.
     - Serious
     - A closing order per ratio and phase from the second tap of
       ``clock_delay`` (2/3 B: S7 first; 3 B: S11 first; 3/2 A: S1 and S6
       before S7; 3/2 B and 2 B: S10 and S11 first). The order step is about
       4 ns.
     - ``stage`` bench, every ratio at both ends of its range and across
       ratio changes (rows ``stage_node_min`` and ``stage_node_max``);
       ``make test-rtl`` checks the order. The stage bench found two
       transitions that the plan did not cover (entering 3/2 from ratio 1,
       and ratio 2/3 below its range after reset), and a hand analysis of
       every ratio change found a third (3/2 to 1). All three are fixed in
       the controller, as described in
       ``doc/failures/ratio-change-excursions.md``.
   * - DR3
     - A substrate NMOS at 1.8 V to 3.5 V of source bias has too little
       overdrive from a 1.8 V drive.
     - Serious
     - Every switch is a g5v0d10v5 NMOS in its own isolated p-well with a
       bootstrapped driver. While on, its gate sits one bootstrap voltage
       (about vout) above its source and its p-well is tied to its source, so
       its threshold carries no body effect. There is no PMOS switch, because
       a PMOS on t1 or t2 would see its drain forward-biased into its well in
       phase B of ratios 3/2, 2 and 3, where the flying node rises above vmax.
     - ``stage`` bench prints the worst on-resistance of one switch at 0 V to
       3.5 V (figure ``ron_max_ohm``).
   * - DR4
     - At 0.8 V input and 20 uA, gate drive, control and bottom-plate loss
       pulled the output near 1.56 V.
     - Serious
     - Gate energy and control power are budgeted in ``python/budget.py``,
       which adds every load on vout.
     - ``low_input`` bench (row ``vout_low_input``); ``stage`` bench figure
       ``gate_charge_pc``.
   * - DR5
     - A converter too weak to hold a preset output still passes a short
       low-input run.
     - Serious
     - The output is preset to 1.75 V, the run lasts 120 us, and the
       measurement gives no value unless the last 20 us have settled.
     - ``low_input`` bench; known-answer test of a 120 us exponential in
       ``tests/test_measure.py``.
   * - DR6
     - The simulation cost was about twice the planned figure.
     - Serious
     - One RC stage makes both delays, and the controller has 60 kit cells.
     - CPU time of every bench run, printed by CI.
   * - DR7
     - A vmax leg with its well on vin forward-biases in ratios 2 and 3.
     - Serious
     - Both vmax legs have their wells on vmax.
     - ``stage`` bench (row ``stage_well_current``).
   * - DR8
     - A divider sample one clock old doubles the pulses.
     - Minor
     - The divider of ``regulation`` is reconnected each clock and tracks
       vout up to the decision edge.
     - ``ripple`` bench.
   * - DR9
     - Thick-oxide NMOS comparator inputs do not conduct at 0.6 V.
     - Minor
     - Thin-oxide PMOS inputs, with taps below 1.83 V.
     - ``range_detector`` bench.
   * - DR10
     - The switch table left out the detector latency and the rising taps.
     - Minor
     - The ``stage`` bench runs each ratio at its falling threshold less
       144 mV and at its rising threshold.
     - ``stage`` bench.
   * - DR11
     - A substrate NMOS follower needs about 3.2 V to start.
     - Minor
     - A current-limited PMOS start switch, opened by the power-on reset.
     - ``startup`` and ``por`` benches. The startup deck does not settle
       within 150 us at 2.6 V input or below at tt
       (``doc/failures/startup-input.md``).
   * - DR12
     - Level shifters may not flip at reset release.
     - Minor
     - The power-on reset releases at 1.50 V or more, and the shifters are
       sized to flip from 1.45 V against 3.5 V. Only the vmax selector needs
       shifters, because every switch driver runs from vout.
     - ``level_shifters`` bench (rows ``shifter_delay`` and
       ``shifter_hold``).
   * - DR13
     - Fixed-input benches sat inside hysteresis bands.
     - Minor
     - Out of reset the first code is read on the falling taps, and every
       whole-circuit bench prints the ratio it ended in
       (``ratio_index``: 0 is 2/3, 4 is 3).
     - Printed ratio of each bench.
   * - DR14
     - The trip offset budget did not close.
     - Minor
     - 3 sigma of at most 30 mV output-referred, from a 10 um by 0.8 um input
       pair.
     - ``trip`` bench with 30 mismatch samples (row ``trip_sigma``).
   * - DR15
     - Control power near 5 uW leaves the run-time ratio near 1.22.
     - Minor
     - Control at most 2 uW.
     - Row ``runtime_ratio``, once the model exists.
   * - DR16
     - vmax is not the higher rail at the top of ratio 3/2.
     - Minor
     - Kept: at inputs of 1.8 V to 2.21 V in ratio 3/2, vmax is vout, up to
       0.52 V below vin. No power switch has its well on vmax, so only the vin
       leg's junction and the start switch see it.
     - ``stage`` bench case 5 (2.21 V, ratio 3/2), row ``stage_well_current``.

Second review
-------------

A second reading of the plan against the specification gave three more
cases. Each was checked on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - SR1
     - S5 and S8 (t1 and t2 to vout) at ss, -40 C, 0.8 V input in ratio 3
       must conduct at 1.8 V, where a substrate NMOS has a threshold near
       1.5 V, and a deep n-well NMOS with its body on one terminal cannot
       block in both directions.
     - Serious
     - Already handled by the switch cell. Every switch sits in its own
       isolated p-well, which is tied to the switch's source terminal while
       it is on and to ground while it is off, so the well blocks both ways
       and the on-state threshold has no body effect. The gate is
       bootstrapped by about vout above that terminal.
     - A run of five switch cells alone at ss, -40 C with vout and vmax at
       1.69 V (a scratch deck, not kept) gave 466 ohm with the source at
       1.69 V and 436 ohm at 0.8 V, with the gate 1.46 V above the source.
       The ``stage`` bench prints ``ron_max_ohm`` and the node range of
       cases 9 and 10 (ratio 3), but is not yet in the CI run.
   * - SR2
     - With the input at 0.8 V and the output at 1.8 V (ff, 65 C), a start
       switch and reset powered from vin cannot keep the start switch off,
       and its well on vin is forward-biased.
     - Serious
     - The start switch's well and its gate pull-up are on vmax, the higher
       rail once the ratio selects vout, and the power-on reset runs from
       vout. The hold buffer ran from vin, which left hold driven low by a
       0.8 V gate swing; it now runs from vmax as well. A project row runs
       the low-input bench at the fast corner and 65 C.
     - Rows ``vout_low_input`` (ss, -40 C) and ``vout_low_input_fast``
       (ff, 65 C).
   * - SR3
     - Out of reset at 0.8 V input, the plan starts in ratio 2/3 with vmax on
       vin. Transfers in 2/3 would drain the output, and phase A would leave
       C2 at vin - vout, so that closing S7 first pushes t2 below -0.3 V.
     - Serious
     - The controller holds every switch open after reset until the first
       valid code and then takes the ratio of that code, so no ratio below
       the input's range ever transfers. vmax stays on vin until then, which
       the drivers do not need, because no switch moves. The vout leg is
       turned on by a pull-down driven from vout, so vmax reaches vout at
       the first code even from a 0.8 V input.
     - ``low_input`` bench (output preset to 1.75 V, power-on reset acting
       at time zero); ``make test-rtl`` (switches open until the first
       code, direct load).

Review of the first whole-circuit runs
--------------------------------------

Findings from the first whole-circuit runs, and one found since (R6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The whole circuit took 6 to 8 s of CPU a clock with the controller in
       kit cells, 10 to 20 s with eight runs at once, so six binding rows
       had no figure in CI.
     - Serious
     - The long decks run the controller's gate netlist as logic in Icarus
       through d_cosim (``spice/controller_logic.spice``), and the
       configuration keeps ngspice's truncation tolerance at 7 with
       ``xtrtol``. The reset divider went from 23 poly segments to 8 and the
       range ladder from 11 to 9.
     - An 8 us copy of the efficiency deck at tt (``signoff sim``, 16 clocks):
       107.8 s with kit cells (6.7 s a clock, commit 47afdad), 58.4 s as
       logic at the lowered tolerance (3.7 s), 31.1 s as logic with
       ``xtrtol`` (1.9 s, commit 15aa4ca). The reset_change and
       reset_change_logic decks print both forms' CPU seconds a clock in
       every sign-off run (rows ``simulation_cost_cells`` and
       ``simulation_cost_logic``).
   * - R2
     - The ratio stepped only at the end of a transfer, so the typical 1 uA
       ramp ended in ratio 2/3 at 0.8 V input.
     - Serious
     - The ratio takes one step toward the code at one rising clock in every
       sixteen, whether or not transfers run. No transfer runs in the half
       clock before the step, every switch is open, and phase A of the new
       ratio closes in the order worked out in
       ``doc/failures/ratio-walk.md``.
     - ``make test-rtl`` and ``make test-gates`` (a skip across two
       thresholds, one step a strobe, every switch open between the two
       phase A sets); every ramp run ends in ratio 3 (``ratio_index`` 4 at
       every corner and load in the ``.ci/run`` of commit 2a8e0bb).
   * - R3
     - With the output preset to 1.8 V and the power-on reset starting cold,
       hold stayed asserted 3.7 us, the start switch lifted the output to
       1.93 V, and the first phase A, which ignored the comparator, took it
       to 1.96 V (ramp deck, tt, 1 uA).
     - Serious
     - A start limit comparator with no bias network cuts the start
       switch's reference once the output is above about 80 mV over the
       release level, whatever the state of the reset's bias. Every switch
       stays open after reset until the comparator first asks for charge,
       and only after the ratio has reached the first code.
     - ``benches/start_switch.sp`` (not in the sign-off; live output peak
       1.8001 V at tt, ss_cold and ff_hot, ``doc/failures/start-switch-overshoot.md``);
       ``make test-rtl`` and ``make test-gates`` (output held high for 60
       clocks after reset); row ``ramp_start_peak`` (first 25 us of the
       typical 1 uA ramp, at most 1.85 V) and row ``vout_mean_max_tt``.
   * - R4
     - S1's well tie carried 8.6 uA to an unknown sink, and the efficiency
       figure moved from 39% to 72% with the time-step settings.
     - Serious
     - The sink was numerical. The kit's p-well and deep n-well diodes have
       a series resistance near 1e-11 ohm at these areas, and ngspice lost
       up to 15 uA at their internal node. The junctions are now estimated
       capacitors. An on switch held its gate only by charge; the gate
       pull-downs are longer and a keeper holds the lift gate
       (``doc/failures/well-tie-current.md``). The efficiency measurement
       counts the energy that the output capacitor gains over the span,
       because the 40 us deck does not settle.
     - ``benches/switch_cell.sp`` (not in the sign-off; 1 ms on at ff_hot
       loses 57 mV of gate drive); efficiency at tt with the output
       capacitor's energy counted: 68.3% at the deck's 10 ns step limit and
       67.6% at 2.5 ns (scratch runs on the netlists of fd4bce7); rows
       ``efficiency`` and ``efficiency_tt``. Since the power stage is drawn,
       the junctions come from its extraction as capacitors.
   * - R5
     - The typical 20 uA ripple at 3.5 V was 46.4 mV from about 140 pC a
       pulse in ratio 2/3.
     - Serious
     - Not met. The stage bench prints ``pulse_charge_pc``: 118 to 149 pC at
       the tops of ratios 2/3 to 2 at tt, 139 to 155 pC at ss_cold, on the
       extracted stage (schematic: 114 to 146 pC and 127 to 161 pC). The
       3/2 pulse and ratio 3's output resistance both depend only on the
       series capacitance of C1 and C2, so smaller capacitors cannot meet
       115 pC and the 0.8 V headroom together
       (``doc/failures/pulse-charge.md``). The limit needs a change of
       the plan (ratio set, falling thresholds or phase B).
     - ``stage`` bench figure ``pulse_charge_pc``; rows ``ripple`` and
       ``ripple_stretch``. With the trip fixed (R7) the ripple row misses at
       ss_cold and 20 uA, where ratio 2/3 sometimes runs two pulses in a
       row (``doc/failures/double-pulse-two-thirds.md``).
   * - R6
     - A bottom plate held at ground by its switch went below ground by the
       switch's share of a discharging string: -0.43 V at a change from
       ratio 1 to 3/2 at 1.9 V input, -0.23 V in phase B of ratio 1 at
       2.47 V (reset_change decks, tt).
     - Serious
     - S7 and S9 have their source at ground, so they are plain NMOS in
       their own p-well driven from vout, four times as wide as a top-plate
       switch (94 ohm against 449 ohm)
       (``doc/failures/string-current-excursions.md``).
     - Rows ``stage_node_min`` and ``reset_change_node_min``. The planted
       S7 fault of 5 ns no longer pulls a node below -0.3 V with these
       switches; a second fault of 20 ns does. Both faults sit in the top
       netlist since the stage is drawn, and are judged on the
       reset_change_logic deck (row ``reset_change_node_min_logic``).
   * - R7
     - In the whole circuit the output sat between 1.84 V and 1.87 V at
       3.5 V and 20 uA, though the comparator trips at 1.79 V on its own
       bench, and with the stage extracted the typical 1 uA ramp reached a
       1.917 V mean.
     - Serious
     - Numerical. The trapezoidal rule rang from one time point to the next
       on the regulation divider's top plate, and the sampled tap, times
       three, differed from the output by -50 mV to +35 mV from clock to
       clock. The whole-circuit decks use Gear integration. The
       efficiency, quiescent and stage decks, which average branch
       currents, keep the trapezoidal rule
       (``doc/failures/output-rides-high.md``).
     - A copy of the ripple deck that saves the divider's nodes (tt, 3.5 V,
       20 uA): tap error sigma 2.0 mV with Gear over 40 clocks. Rows
       ``vout_mean_max``, ``ramp_start_peak`` and ``droop``, which were
       not met before, are met in the ``.ci/run`` of commit 1973745.
   * - R8
     - After a reset in ratio 1 or 2 whose first code asks for ratio 3/2,
       both capacitors still hold the input or the output, and the first
       phase A closed S1 and S6 before S7, the order for capacitors left by
       phase B of 3/2. b2 fell to -vin (-2.10 V at 2.10 V input, logic
       bench at tt, 6 failed checks).
     - Serious
     - The phase gates take running as it stood at the last falling clock,
       so the first start's phase A follows no transfer and closes S1 and
       S7 first, as after a ratio change. One flip-flop, which takes the
       controller to 61 kit cells against the plan's 60
       (``doc/failures/reset-into-three-halves.md``). A reset in phase B of
       3/2 at the top of its range still leaves t2 at vout - vin (down to
       -0.41 V) at the next start in 3/2.
     - Row ``logic_failures`` (0 failed checks); ``make test-rtl`` and
       ``make test-gates`` (S1 and S7 first at the first start in 3/2 after
       a reset during a transfer in ratio 1).
   * - R9
     - At 3.5 V and 20 uA ratio 2/3 sometimes ran two transfers on
       consecutive clocks, because its phase A charges the output after the
       comparator has decided, and the ripple was 54.8 mV at ss_cold
       against 50 mV (ripple deck, run C).
     - Serious
     - In ratio 2/3 the controller skips the clock after a transfer
       (``skip <= above | (~ratio[0] & ~skip)``), two more kit cells, 63
       in all (``doc/failures/double-pulse-two-thirds.md``).
     - Row ``ripple``: 30.7 mV at ss_cold and 44.4 mV at tt, 3.5 V and
       20 uA (``signoff sim`` of the ripple deck on the tree of commit 557235e);
       run D meets the row at every corner.
