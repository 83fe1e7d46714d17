.. ==============================================================================
.. design_review.rst  review findings of the flebit plan and their coverage
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who were given only the
requirements and the plan. Each finding below was worked as a concrete case,
and the plan was fixed before the circuits were drawn. The figures in the
failing cases are the reviewers' hand calculations and stand-in runs, not the
project's benches. The table lists each finding with the test or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A symmetric 6T cell settles at Q = QB when ngspice finds the operating
       point, which draws about 28 uA a cell at ff and turns a write-margin
       sample into a flip at the first point of its sweep.
     - high
     - Every bench that holds a bistable sets it with .ic, and fails its run
       when a cell has abs(Q - QB) below 0.9 VDD where it measures.
     - State checks in the pattern, energy, leakage and write benches; the
       write-margin test of a sweep that starts flipped.
   * - R2
     - Clocking all 22 controller flip-flops every cycle costs 0.45 to 0.7 pJ,
       which with the sense path puts a read at 2.0 to 2.3 pJ.
     - high
     - The data register is clocked on writes only, through a latch and AND
       gate of kit cells.
     - read_energy row (energy bench).
   * - R3
     - The pattern bench runs about 1 us of a 2,900-device netlist and can pass
       the default 30-minute run limit.
     - high
     - Fixed step control, measured nodes saved only, and a run limit of 1.5
       times the measured CPU time.
     - Pattern bench CPU time recorded in the README.
   * - R4
     - A configuration of kind analog cannot include the locked models file, and
       kind models passes the extracted-array rows on the schematic.
     - high
     - The four extracted-array rows stand in the pending list until the array
       is drawn and its own locked limits file exists.
     - signoff/pending (array_layout).
   * - R5
     - Two 0.3 um NMOS in series hold the bitline at 188 mV against a
       mismatched cell's pull-up, above that cell's write trip point.
     - medium
     - Write driver stacks widened to 2 um each, aimed at 60 mV or less at sf
       and ss, 1.08 V.
     - Own row write_driver_flips: a mismatched cell written both ways through
       the real write driver and row driver, 30 samples at sf and ss, 1.08 V,
       both temperature ends.
   * - R6
     - Clock-to-data timed from the rising edge is dominated by the 5 ns half
       period, so a model with no sense delay agrees within 15 %.
     - medium
     - Timed from the falling edge to Q at 50 %, against the extracted array.
     - model_agreement row, pending with the model.
   * - R7
     - A 30-sample mean minus 3 sigma has a standard error of about 0.43 sigma,
       so a 10 mV design margin fails about one run in five.
     - medium
     - Design targets clear each limit by two standard errors.
     - read_snm, write_margin and sense_offset rows; make margins300.
   * - R8
     - Standby defined by CLK and CE leaves SAE high when the clock stops right
       after a read.
     - medium
     - Standby is defined at the array pins, and the macro enters it through
       one idle cycle.
     - Leakage bench; idle current printed by the energy bench.
   * - R9
     - A fault aimed at a pattern row reruns it at five corners and doubles the
       CI time.
     - medium
     - Faults aim at short rows only.
     - The fault entries, listed as not built yet in signoff/pending.

2 Second review
---------------

A second reading of the plan raised the cases below, found by reading alone.
The second was fixed in the bitline testbench and rerun in sign-off run A; the
first needs the routed controller, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The macro benches simulate the synthesised controller, while the routed
       one adds clock-tree buffers and wire loads. A 0.3 ns tree delay on the
       address flip-flops at ss could let WL_EN rise before the new address
       settles.
     - high
     - Not built yet. Once the controller is routed, the whole-macro benches
       must simulate the routed netlist with its wire loads, and each ordering
       of the phase table is measured at every corner.
     - signoff/pending (routed_controller).
   * - S2
     - The split bench wrote and then read the same row, so charge that
       precharge left behind counted towards the split and a weak precharge
       improved the figure.
     - medium
     - Row 15 is preloaded, the opposite data is written to row 14, and row 15
       is read in the next cycle. The signed split is taken in the correct
       direction for both polarities on every column, and the slower is
       reported. The precharge residue at the read edge is a row of its own.
     - bitline_split row and own row bitline_restore (at most 10 mV).
