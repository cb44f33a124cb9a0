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
     - The controller starts in ratio 2/3, turns the ladder on at once and
       takes a code only from a strobe two clocks later. A code that is not a
       thermometer code reads as the highest input, and the ratio moves one
       step per transfer. The power-on reset releases at 1.50 V to 1.65 V, and
       the comparators and shifters work from 1.45 V. The strobe rises at the
       falling clock edge, so the taps never move while a comparator samples.
     - ``range_detector`` bench at vout = 1.45 V (row ``range_errors``);
       ``make test-rtl`` (first strobe, non-thermometer codes, one step per
       transfer); ``startup`` bench.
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
       and ratio 2/3 below its range after reset), described in
       ``doc/failures/ratio-change-excursions.md`` and still open.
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
     - One RC stage makes both delays, and the controller has 56 kit cells.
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
     - ``startup`` and ``por`` benches; the lowest start-up input is not yet
       measured.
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
     - Out of reset the ratio steps down from 2/3 on the falling taps, and
       every whole-circuit bench prints the ratio it ended in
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
