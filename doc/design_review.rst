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
The second was fixed in the bitline testbench and rerun in sign-off run A. The
first was closed once the controller was routed.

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
     - The controller is routed by the kit's stock OpenROAD flow, and every
       whole-macro testbench, the phase testbench and the input timing
       testbench include the routed netlist with one grounded capacitor a
       net for its extracted wire load.
       The flow builds no clock tree and keeps the phase gates and delay
       cells as synthesised.
     - Phase rows at every corner and both temperature ends, flow_phase_chain
       and the flow rows (README, sections 2 and 6).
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

3 Review of the first landing
-----------------------------

The landed macro was read as netlists and waveforms, with the project's own
testbenches run in copies of the project. Each finding below was reproduced
where a figure from this project is given, and the run that made it is named.
Runs named D are single-bench ``signoff sim`` runs listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - SAE fell at the rising edge that releases precharge, so the sense
       amplifiers' reset kicked the floating bitlines through the input
       pair. Read after read at ss, 1.08 V, -40 C with the extracted array,
       the bitlines rose 330.6 mV above VDD before the wordline opened
       (run D2, the controller of the first landing in a copy).
     - high
     - SAE is now a pulse from the falling edge to a third delay cell, and
       falls while precharge is back on. The same case gives 27.1 mV
       (run D1). The reset still lifted the bitlines 106 mV for about 0.2 ns
       under precharge at ff, 1.32 V, -40 C (run D12), until the reset PMOS
       were made weak (0.15/0.26 um), which leaves 47 mV (run D14).
     - Own rows bitline_overshoot (rising edge to the wordline's rise) and
       sense_reset_kick (falling edge to the next rising edge), both on the
       overshoot bench, read after read and read after write, every corner,
       both temperature ends, at most 100 mV; own rows phase_sense_reset and
       phase_sense_settled on the controller.
   * - R11
     - The 0.9 VDD state check was applied with a wordline open, and the
       pull-down was grown to 0.70/0.13 um to pass it.
     - medium
     - Every state check is taken with the wordlines closed. The cell was
       resized before it was drawn (pull-down 0.30/0.13 um, access
       0.15/0.13 um, pull-up 0.15/0.18 um) for area against the margin
       targets, and has not been resized since.
     - read_snm and write_margin rows; the state checks in the pattern,
       energy, leakage and write benches.
   * - R12
     - Read energy was 1.91 pJ on the schematic against the 2 pJ limit on the
       extracted array, with no split by block.
     - medium
     - The whole-macro decks feed each block from its own supply source, and
       the energy bench prints the read energy of each branch (controller,
       decoder and wordlines, array and precharge, write drivers, sense
       amplifiers with Q). The sense amplifier was resized, which took its
       branch from 0.844 to 0.748 pJ and the read from 1.921 to 1.810 pJ at
       tt on the extracted array (runs D4 and D7). The aim of about 1.6 pJ
       was not reached (design failure 2.6).
     - read_energy row on the extracted array; the split printed by the energy
       bench and recorded in the README.
   * - R13
     - The offset bench reset the latch to Q = 0 before every decision, so
       the offset after a Q = 1 history was never judged.
     - medium
     - A second offset bench, sense_q1, runs the search with each step
       after a first decision that leaves Q = 1, and prints offset_q1_mv.
     - Own row sense_offset_q1, sigma of 30 samples at tt, ss, ff, sf and fs,
       at most 15 mV.
   * - R14
     - The pattern bench took 15 to 17 minutes a run on the schematic against
       a 26-minute limit, before the extracted array added its wiring.
     - medium
     - The pattern run was measured with the extracted array (run D6, 23
       minutes at tt with every core busy). Its step limit went from 0.1 to
       0.3 ns, which took 14 % off a run and moved the bitline split by 1 ps
       (run D8). On a deck cut to 205 ns, trtol, method=trap, vntol, abstol,
       chgtol, itl4, bypass and rshunt either saved nothing or moved the
       wordline timing by 60 ps or more, so the options stand (run D20).
       No pattern, word or cycle was removed.
     - Pattern CPU time and CI wall time with the extracted array in the
       README.

4 Review of the changed plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - With the array extracted, its inner nets are xr0c0_q and signoff renames
       a probe only where the extracted instance comes first in its name, so
       the whole-macro decks' xdut.xarray.xr0c0.q probes and .ic lines would
       point at missing nets.
     - high
     - The whole-macro decks instantiate the controller, decoder, array and
       the 16 columns (write driver and sense amplifier) at deck level from
       the generator that also writes the top-level netlist, so every probe
       starts with xarray or xcol. Tried first with the overshoot bench at ss
       (run D1), whose .ic lines were renamed to xarray.xr0c0_q.
     - function, bitline_split, bitline_overshoot and read_energy rows on the
       extracted array, whose state checks read every cell.
   * - R16
     - The write bench checked its first saved point against 0.9 VDD with its
       wordline already open, which alone forced the oversized pull-down.
     - high
     - The bench saves from 0 and checks 0.9 VDD before the wordline rises.
       At the start of the sweep only the polarity is checked.
     - write_margin row; the tests of a sweep that starts flipped and of a
       read bump with the wordline open.
   * - R17
     - The extracted wiring is fixed capacitance, so the wcs and bcs corners
       no longer move the array's wiring.
     - low
     - In one ss run the extracted wiring capacitance was scaled by 1.1 by
       hand, and the split moved from 1.788 to 1.799 ns (crossings table,
       section 3). The other wiring crossings change only the kit's
       resistors and capacitors outside the array.
     - Crossings table.

5 Review at the third turn
--------------------------

The project as landed with every row met was rerun from a clean clone, and
the plan's sections on layout, CPU time and the order of work were read by a
reviewer who had no part in them. The CPU budget of the whole of CI, 17,000
CPU s with 12,600 as the goal, follows from R18 and R22. Runs K and L are
named in the runs and studies document, section 12.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Run I spent about 9 CPU hours, and a clean-clone rerun 30,807 CPU s
       in 5231 s of wall time, so on a 2-core machine CI would take over
       four hours against its limit of 7200 s.
     - high
     - Repeated points removed, the whole-macro decks of own rows merged
       into one, trials at the limits in place of the input searches,
       sense searches that stop each step at its decision, a cheaper
       pattern run and model bench, and run limits of 1.5 times the
       measured time with patience gone.
     - CPU table of run L1 from make cpu, and the wall time of the 2-core
       run L2, in the README.
   * - R19
     - The bitline bench ran ss at each temperature twice, once at the
       locked split row's 1.08 V and once at the ss corner's own supply,
       which signoff keys apart, and the model bench at fs also ran the
       whole-macro read that only the tt agreement row judges.
     - medium
     - Each own row on those runs is split into an ss row with the locked
       row's conditions and a row at tt, ff, sf and fs with the temperature
       ends only. The fs offset row reads a block-only model bench,
       model_blocks, which leaves the whole-macro read out.
     - Run L1: eleven runs of the bitline bench, the model bench at tt only
       and model_blocks at fs only.
   * - R20
     - The array is drawn through KLayout's Python module, while the
       specification asks for Magic.
     - medium
     - The array script moves to Magic with the same cells and floorplan.
     - Run S1: the array's configuration on the Magic layout of
       scripts/draw_array.tcl, with zero DRC errors, an LVS match, the
       figures of the KLayout layout and the planted tie fault caught, and
       the same configuration in CI in run L3. The column is drawn by
       scripts/draw_column.tcl, and no Python script draws layout.
   * - R21
     - Once the column takes its layout key, faults that patch only the
       xschem leaf change nothing that a bench simulates, and the layout
       fault patches the Python script that the Magic port removes.
     - high
     - Each circuit fault patches the layout script and the schematic
       together, and the narrow input pair aims at the column's own
       offset row.
     - Runs L3 and L4: the narrow pair, which patches scripts/draw_column.tcl and
       the xschem leaf, caught by column_sense_offset in the column's
       configuration (24.6 mV); the latch length, patched the same way,
       caught by model_sense_offset_fs, which the macro judges on the
       column's schematic while the column stands in the pending list
       (column_in_macro); the dropped ties, which patch
       scripts/draw_array.tcl, caught by LVS.
   * - R22
     - The first CPU budget added up to 12,800 CPU s against 12,600, had no
       line for the build, the tests or the column's configuration, and
       took the planted faults' wall time as their CPU time.
     - high
     - The budget is split again from measured CPU seconds with those lines
       in it. Every run's CPU time is taken from its own folder by make
       cpu, faults included, and the latch fault aims at the cheapest row
       that catches it, model_sense_offset_fs on the block-only bench.
     - CPU table of run L1, by bench, corner and planted fault.
   * - R23
     - A setup trial placed by its source offset put the input's and CLK's
       50 % crossings 0.04 ns further apart than the offset at the pins, so
       a WE that needs 0.72 ns passed a trial at 0.7 ns.
     - medium
     - The trials are placed by the pin-to-pin time of a reference run,
       measured again in the trial on every pin of the kind, and a trial
       over 0.7 ns (setup) or 0.5 ns (hold) counts as failed. One reference
       run a point, and every input of a kind moves together.
     - input_setup and input_hold rows at every corner and both ends (runs
       K7 and L1); a trial aimed at 0.72 ns counted as failed on its pin
       time, and a WE setup at 0.3 ns on its nodes (run K10).
   * - R24
     - The array mirrors its odd columns, so a column cell stepped at
       3.28 um lands its BL on BLB1, and the pattern rows cannot see it.
     - low
     - The column row mirrors its odd columns, and the layout rule script
       counts the columns whose bitlines miss the array's.
     - column_bitline_landing in the column's configuration, 0 columns in
       runs N1 and L3; its test counts 8 on a row tiled by plain steps.
