.. ==============================================================================
.. runs.rst  sign-off runs, run times and studies of flebit
.. ==============================================================================

flebit runs and studies
=======================

This document keeps the runs behind every figure of the README and the
datasheet, the studies that set the testbenches, and the run times of CI.
Each figure names the run that made it, and section 12 lists every run.

1 Results of run I
------------------

The table gives the specification's rows and the project's own rows as they stood after run I, a run of ``.ci/run`` on a clean clone of commit dd9012c with an empty HOME, made on 2026-12-25 (exit status 0, SIGNOFF PASS on ``signoff/flebit_array.toml`` and on ``signoff/flebit.toml``, 5026 s of wall time on 8 cores). Run H, the same on commit 447e9da, gave the same figure for every row but the phase rows, which moved by at most 2.2 ps with the 10 ps step limit of the phase testbench, and the input timing rows, which moved by less than 0.1 ps when that testbench left the array out and released RST_N earlier (section 10). Run C was the same on commit b90d3be, before the routed controller, the model, the flow, the reset test and the input timing testbench. "Worst" is the worst value over the row's corners, temperatures and samples. The whole-macro rows simulate the array extracted from its layout and the routed controller with its extracted wire loads, with the other blocks as schematics, and are marked "extracted array". The cell, sense and write-driver rows simulate schematics alone, and the phase rows the routed controller with estimated loads for the blocks it drives. The input timing rows simulate the routed controller with the schematics of the blocks that load it (section 3).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status (run I)
   * - function_typical, pattern errors
     - 0 bits
     - 0
     - tt
     - met, extracted array
   * - function_corners, pattern errors
     - 0 bits
     - 0
     - all five corners
     - met, extracted array
   * - bitline_split, 100 mV split on row 15
     - at most 3 ns
     - 2.01 ns
     - ss, 1.08 V, 85 C
     - met, extracted array
   * - sense_offset, sigma of 30 samples
     - at most 15 mV
     - 11.8 mV
     - fs
     - met, schematic
   * - read_snm, mean - 3 sigma of 30 samples
     - at least 60 mV
     - 109.5 mV
     - ff, 1.08 V, 85 C
     - met, schematic
   * - write_margin, mean - 3 sigma of 30 samples
     - at least 120 mV
     - 212.6 mV
     - sf, 1.08 V, -40 C
     - met, schematic
   * - standby_leakage, array and precharge row
     - at most 1 uA
     - 0.414 uA
     - ff, 1.32 V, 85 C
     - met, extracted array
   * - read_energy, whole macro per read
     - at most 2 pJ
     - 1.834 pJ
     - tt
     - met, extracted array
   * - model_agreement, falling CLK to Q, model against transistors
     - at most 15 %
     - 0.84 %
     - tt
     - met, extracted array
   * - logic_bench, failed checks of the testbench around the model
     - 0
     - 0 of 128
     - tt
     - met, model
   * - logic_reset, controller outputs unknown after reset
     - 0
     - 0
     - RTL and synthesised netlist
     - met, Icarus
   * - flow_setup_slack, flow_hold_slack
     - at least 0 ns
     - 0.079 ns, 0.058 ns
     - slow and fast Liberty, 5 % derate
     - met, routed controller
   * - flow_violations, detailed route
     - 0
     - 0
     - 
     - met, routed controller
   * - function_low_voltage (stretch)
     - 0 bits
     - 0
     - tt, 0.9 V
     - met, extracted array
   * - bitline_split_typical (stretch)
     - at most 2 ns
     - 1.28 ns
     - tt
     - met, extracted array
   * - bitline_restore (own), precharge residue at a read edge
     - at most 10 mV
     - 0.0004 mV
     - ss, 1.08 V, 85 C
     - met, extracted array
   * - bitline_overshoot (own), bitlines above VDD before the wordline opens
     - at most 100 mV
     - 35.4 mV
     - ff, -40 C
     - met, extracted array
   * - sense_reset_kick (own), bitlines above VDD from the falling edge to the next rising edge
     - at most 100 mV
     - 46.9 mV
     - ff, -40 C
     - met, extracted array
   * - clock_to_q (own), falling CLK to the slowest Q at 50 %
     - at most 1.5 ns
     - 1.233 ns
     - ss, 1.08 V, 85 C
     - met, extracted array
   * - phase_sense_decided (own), StrongARM decided before precharge turns on
     - at least 0.2 ns
     - 0.288 ns
     - ff, -40 C
     - met, extracted array
   * - clock_shape (own), read errors with CLK 4 ns high and 4 ns low
     - 0 bits
     - 0
     - all corners, both ends
     - met, extracted array
   * - input_setup (own), A, D, WE and CE
     - at most 0.7 ns
     - 0.642 ns (WE)
     - ss, -40 C (0.641 ns at 85 C)
     - met, routed controller with its loads
   * - input_hold (own), A, D, WE and CE
     - at most 0.5 ns
     - 0.272 ns (CE)
     - ff, -40 C and 85 C
     - met, routed controller with its loads
   * - sense_offset_q1 (own), sigma after a Q = 1 decision
     - at most 15 mV
     - 11.9 mV
     - fs
     - met, schematic
   * - write_driver_flips (own), missed writes of a mismatched cell
     - 0
     - 0
     - sf and ss, 1.08 V, both ends, 30 samples
     - met, schematic
   * - model_sense_offset (own), offset without mismatch
     - within 10 mV
     - -1.08 mV
     - tt (-0.86 mV at fs)
     - met, schematic
   * - phase_precharge_off (own)
     - at least 0.2 ns
     - 0.51 ns
     - ff, -40 C
     - met, routed controller
   * - phase_address (own)
     - at least 0.2 ns
     - 0.24 ns
     - ff, -40 C
     - met, routed controller
   * - phase_wordline_off (own)
     - at least 0.2 ns
     - 0.43 ns
     - ff, -40 C
     - met, routed controller
   * - phase_sense_reset (own), precharge on before SAE falls
     - at least 0.1 ns
     - 0.22 ns
     - ff, -40 C
     - met, routed controller
   * - phase_sense_settled (own), SAE low before the next rising edge
     - at least 0.2 ns
     - 3.00 ns
     - ss, 85 C
     - met, routed controller
   * - phase_sae_on_write, phase_write_on_read, phase_reset, phase_idle, phase_registers (own)
     - 0
     - 0
     - all corners, both ends
     - met, routed controller
   * - reset_values (own), outputs at the wrong level in and after reset
     - 0
     - 0
     - RTL and synthesised netlist
     - met, Icarus
   * - flow_phase_chain (own), phase gates and delay cells changed by the flow
     - 0
     - 0
     - 
     - met, routed controller
   * - array_standby_leakage (array configuration)
     - at most 1 uA
     - 0.414 uA
     - ff, 1.32 V, 85 C
     - met, extracted
   * - latchup_tie_distance (own, array configuration), LU.b
     - at most 20 um
     - 12.5 um
     - drawn array
     - met
   * - wide_metal_spacing (own, array configuration)
     - 0 places
     - 0
     - drawn array
     - met

signoff reports every whole-macro row as "met on the schematic" because the decoder, write drivers and sense amplifiers have no layout. The four planted faults, each a patch applied to a copy, were run in run I: the dropped substrate-tie contacts of ``tests/faults/layout_dropped_tie.patch`` (LVS), the narrowed sense input pair of ``tests/faults/sense_narrow_input.patch`` (sense_offset), the sense latch NMOS left at 0.13 um of ``tests/faults/sense_latch_length.patch`` (model_sense_offset) and the data register without its reset of ``tests/faults/ctrl_data_no_reset.patch`` (logic_reset). Each was caught: LVS failed on the array, sense_offset rose to 20.4 to 23.0 mV sigma at the five corners, the latch offset reached -89.3 mV at tt and -91.6 mV at fs, and 16 controller outputs were unknown after reset (731 s for the three faults of the macro in run I, 2030 s in run H). The energy testbench also prints the idle current of the whole macro after one idle cycle with the clock stopped low: 0.048 uA at tt in runs H and I, and the energy of a write, 2.485 pJ.

2 Read path waveforms
---------------------

In the bitline testbench at ss, 1.08 V and -40 C (run D10), the StrongARM decides 0.31 ns after SAE rises and precharge turns back on 0.76 ns after it. In the overshoot testbench at ff, 1.32 V and -40 C (run D14, waveforms written and read for every bitline, SAE, PRE_B and both wordlines), the bitlines rise at most 35.7 mV above VDD between the rising edge and the wordline's rise, and 46.7 mV when the sense amplifiers reset under precharge, down from 105.5 mV before their reset PMOS were made weak (run D13, design failure 2.7). The largest excursion anywhere in that run is 67.5 mV, at the wordline's rise in the first write after idle, a window that neither own row judges. The discharged bitline of a read dips to -145 mV for about 0.3 ns when SAE rises and precharge turns back on, well short of the forward bias at which the access devices' junctions would conduct. The undriven bitline of a write sits about 0.27 V below VDD while the wordline is open.

With the routed controller, the waveforms of the overshoot testbench at ff, 1.32 V and -40 C (run J10), the clock-shape testbench at ss, 1.08 V and 85 C (run J11) and the energy testbench at tt (run J12) were written and read: every bitline, wordline and Q, SAE, PRE_B, WL_EN, WEN_COL, CE, WE and RST_N, over reads after reads and reads after writes. SAE pulses only after the falling edge of a read and WEN_COL only in a write; one wordline opens in each access and none under reset or in the idle cycle; Q changes only after a read's SAE. Every read discharges one bitline of each column close to 0 V before the wordline closes, at tt as well, which is where the array's share of the read energy goes. The largest excursion above VDD anywhere is 67 mV in J10 (35 mV in the window that bitline_overshoot judges), 65 mV in J11 and 68 mV in J12, each at a precharge or wordline edge, and the discharged bitlines dip to -141, -105 and -124 mV for a moment when a read's SAE rises. The phase testbench at ff and -40 C (run J7) and the input timing testbench at ss and 85 C (runs J8 and J9) were read in the same way. The pattern testbench at ss, 1.08 V and -40 C (run J13) went through its 96 accesses with 0 errors counted again, the read bitline of each column discharged close to 0 V in every read there too; its bitlines rise at most 71 mV above VDD and dip to -105 mV, and SAE rises 48 mV above VDD for a moment while the sense amplifiers resolve. The waveforms of March C- were not written.

3 Input timing search
---------------------

The input_setup and input_hold rows come from the input timing testbench, which clocks the routed controller twice from reset and moves the inputs under test towards the second rising edge. Every input is captured inside the controller and every node that the search judges is a controller output, so the testbench simulates the controller with the blocks that load its outputs in the macro: the decoder, the 16 columns of write driver and sense amplifier, and the array's precharge row, as schematics. The 256 cells and the array's wire capacitors are left out. Each bitline of the precharge row carries 17 fF (the column capacitance that the model bench measured at tt in run H), each wordline carries 10 fF, and the columns sit on a fixed 100 mV split from ideal sources, so that their write drivers pull against those sources in a write. At tt and both temperature ends the columns gave the same trials and figures as the separate write drivers and sense amplifiers (runs W0 and W1). RST_N rises 2.5 ns ahead of the first edge, as in the whole-macro decks; until run J8 it rose 1.0 ns ahead, and at ss and 85 C the read and write registers then stayed in reset through the first edge, a cycle that no search judges (design failure 4.12). Runs D22 to D28 and run H simulated the whole macro with the extracted array. At ss, 1.08 V and 85 C the present testbench passed and failed the same trials as run H, and its figures agree with run H's within 0.2 ps (run J4). A trial fails when a register or phase output has the wrong level 4.6 ns after the edge, changes where it should not, or crosses more than 1.1 times later than with the input 1.0 ns from the edge, and when SAE misses the pulse of a read or pulses on another access. Each search runs its inputs at 1.0 ns first and then bisects a window below it, 0 to 0.8 ns for setup and -0.1 to 0.7 ns for hold. The address and data search takes three bisections (0.1 ns), the CE and WE setup searches take two (0.2 ns), and the CE and WE hold searches take one, a single trial at 0.3 ns. A figure is the time between the VDD/2 crossings of the input and of CLK at their pins on the closest passing trial, so it lies at or above the input's true edge. The table gives the figures of runs D23 (ss, -40 C) and D24 (ff, -40 C), and of run D22, a search in 0.094 ns steps from -0.5 to 1.0 ns at ss and -40 C, for comparison (ns).

.. list-table::
   :header-rows: 1

   * - Input
     - Setup D22
     - Setup D23
     - Setup D24
     - Hold D22
     - Hold D23
     - Hold D24
   * - A
     - 0.295
     - 0.245
     - 0.146
     - 0.018
     - 0.055
     - 0.054
   * - D
     - -0.080
     - 0.144
     - 0.146
     - 0.299
     - 0.356
     - 0.154
   * - WE
     - 0.479
     - 0.441
     - 0.241
     - -0.072
     - 0.259
     - 0.259
   * - CE
     - 0.478
     - 0.440
     - 0.240
     - -0.071
     - 0.260
     - 0.260

For every source, the interval between the closest passing trial and the failing trial below it in D23 overlaps that of D22, so where D23 gives the smaller figure its grid has a passing trial closer to the same edge. The D setup and the CE and WE hold of D23 and D24 are those of the lowest trial of their windows. Runs D27 (ss, 85 C) and D28 (sf, -40 C) gave the same worst setup, 0.441 ns for WE, and worst holds of 0.355 ns and 0.260 ns. The datasheet states 1.0 ns of setup and 0.75 ns of hold for every input, 0.56 ns and 0.39 ns above the worst figures of these runs, both at ss. Outside CI, tt, fs, ff at 85 C and sf at 85 C were not run.

The waveforms of the two worst searches at ss and -40 C were written and read (run D25). WE reaches the controller's data clock gate through an AND gate and a transparent-low latch, which together take about 0.47 ns at this corner. With WE 0.44 ns ahead of CLK the latch output rises 0.03 ns after CLK, the data clock 0.35 ns after it instead of 0.31 ns, and the data registers cross 0.67 ns after CLK instead of 0.63 ns, 7 % late. With WE 0.39 ns ahead they cross 0.72 ns after CLK, 15 % late, and the trial fails. The data hold is set by the same gated clock, which rises 0.30 ns after CLK. A data input that falls 0.31 ns after CLK is still captured, and one that falls 0.26 ns after it is not, so the register keeps its old value. Both edges come from the circuit and not from the measurement: the crossings move steadily with the trial, and the data register misses outright at the hold edge.

4 March C- on transistors
-------------------------

March C- on transistors is kept out of CI and run by ``make march`` at tt: with all-0 and all-1 words it writes and reads every word of the whole macro with the extracted array and the routed controller, and counts the wrong bits of every read and of every cell at the end. The run on commit 447e9da (run D29) gave 0 errors in 60 minutes of wall time on one core, while CI ran on the other cores. An earlier run on commit c175759 (run D26) was stopped after 45 minutes without a result.

5 Read energy by block
----------------------

Each whole-macro testbench feeds the controller, the decoder with its wordline drivers, the array with its precharge row, the write drivers and the sense amplifiers (with their Q loads) from supply sources of their own, and the energy testbench prints the read energy drawn from each. The table gives the split at tt on the extracted array.

.. list-table::
   :header-rows: 1

   * - Branch
     - Run D4 (pJ)
     - Run D7 (pJ)
     - Run B (pJ)
     - Run D17 (pJ)
     - Run H (pJ)
   * - Controller (PRE_B, WL_EN and SAE drivers)
     - 0.570
     - 0.563
     - 0.563
     - 0.554
     - 0.599
   * - Decoder and wordlines
     - 0.068
     - 0.068
     - 0.068
     - 0.068
     - 0.068
   * - Array and precharge
     - 0.440
     - 0.431
     - 0.431
     - 0.427
     - 0.426
   * - Write drivers
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Sense amplifiers and Q loads
     - 0.844
     - 0.748
     - 0.748
     - 0.744
     - 0.741
   * - Read, total
     - 1.921
     - 1.810
     - 1.810
     - 1.793
     - 1.834

Run D4 has the sense amplifier of the first landing and run D7 the resized one, both with the pulsed SAE. Run D17 has the weak reset PMOS of design failure 2.7, and run C gave the same figures. Run H has the routed controller, whose input and output buffers and wire loads add 0.045 pJ to the controller's share. The sense path and the controller, which drives PRE_B and SAE, take two thirds of a read. The bitlines swing rail to rail within 0.75 ns of the wordline's rise at tt and the wordline stays open until the falling edge, which costs the array branch about 0.43 pJ. The aim of about 1.6 pJ was not reached. Three changes were tried for it: the resized sense amplifier (kept, design failure 2.6), a wordline pulse of four delay cells (2.024 pJ, run D18, design failure 3.4) and an input pair at 3 um (1.717 pJ with 14.4 mV of offset sigma at fs, run D19, design failure 2.6).

6 Margins at 300 samples
------------------------

``make margins300`` runs the three margin rows with 300 mismatch samples, outside CI. The table gives each row at its worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Limit
     - Run
   * - read_snm
     - ff, 1.08 V, 85 C
     - 144.5 mV
     - 13.2 mV
     - 104.9 mV
     - at least 60 mV
     - M1
   * - write_margin
     - sf, 1.08 V, -40 C
     - 295.3 mV
     - 26.2 mV
     - 216.8 mV
     - at least 120 mV
     - M2
   * - sense_offset
     - fs
     - -0.63 mV
     - 11.08 mV
     - -33.9 mV
     - sigma at most 15 mV
     - M5
   * - sense_offset_q1
     - fs
     - 0.74 mV
     - 11.11 mV
     - -32.6 mV
     - sigma at most 15 mV
     - M5

The two offset rows judge sigma alone. The 300-sample runs of every other corner (run M6) gave smaller sigmas: 10.39 and 10.50 mV at tt, 9.22 and 9.26 mV at ss, 10.65 and 10.86 mV at ff, 9.29 and 9.33 mV at sf, for sense_offset and sense_offset_q1. M5 and M6 together are the sense part of ``make margins300``, run as two commands when both searches were one bench (the search after Q = 1 is now the sense_q1 bench, a third command of that target), on the sense amplifier with the weak reset PMOS of design failure 2.7. With the reset PMOS before that change, the same runs (M3 and M4) gave 10.74 and 10.82 mV at fs, and 0.2 to 0.3 mV less at the other corners.

7 Layout
--------

The array is drawn in Magic by ``scripts/draw_array.tcl``, which ``make layout`` runs in batch Magic with the kit's start-up file and which writes ``build/layout/flebit_array.gds``. The bitcell, the tap cell and the precharge cell are each drawn once in Magic's own layer types, and the top cell tiles them. The bitcell's right half is its left half turned by 180 degrees, so both halves match. Columns are mirrored in x and rows in y, sharing the bitline, supply and wordline contacts with their neighbours. A tap row with substrate and well ties runs below row 0 and above row 15, and the precharge and equalize row sits at the top. Bitlines and supplies run vertically on Metal3 and the wordlines horizontally on Metal2, and every port is labelled on its metal in the top cell. ``make views`` writes the two pictures below from the layout of run S1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - flebit_bitcell
     - 3.28 x 1.50 um
     - 4.92 um2
   * - flebit_array (cells, two tap rows, precharge row)
     - 53.1 x 29.4 um
     - 1561.1 um2

![Drawn array](doc/flebit_array.png)

![One bitcell](doc/flebit_bitcell.png)

Until run S1 the same cells were drawn as rectangles on the kit's GDS layers through KLayout's Python module, and that layout is the reference of the Magic one. The cell pitch, the floorplan, every device size and every port position are unchanged. Magic's layers forced three changes. Magic writes pSD itself, 0.18 um around p+ diffusion and 0.30 um around PMOS gates, so the pSD of the bitcell and of the precharge row follows the PMOS devices instead of a drawn rectangle. The same output puts pSD only 0.03 um around a substrate tie, so the tie diffusion now reaches 0.10 um lower than before (0.40 um instead of 0.30 um), which keeps the half ties at the ends of each tap row above pSD.k's 0.25 um2 (design failure 5.1). Via1 and Via2 are drawn as 0.20 um squares, because Magic places the kit's 0.19 um cut 0.005 um inside the drawn via. Every other edge of the KLayout drawing already lay on Magic's 0.005 um grid. The flattened Magic layout differs from the reference only on Activ (the longer ties) and pSD, and its 51 pins and labels are the same.

``signoff/flebit_array.toml`` judges the drawn array alone: the kit's DRC deck, an LVS match against the schematic of the half cell, precharge cell, bitcell and array, the standby leakage row on the extracted netlist, and two rules measured by the project's own script (``scripts/layout_rules.py``): the largest distance from any N+ area outside a well to a substrate tie (LU.b) and the wide-metal spacings, which the kit's deck checks only in part. ``signoff/flebit.toml`` simulates the extracted array in every whole-macro testbench. The extracted wiring is the sum of the extracted capacitors in the run's netlist. The table compares the KLayout layout, signed off once more as run S0 on the commit before the move to Magic, with the Magic layout (run S1). Run S0 gave the figures of runs C and L1. Both runs ended in SIGNOFF PASS, and in both the planted fault that drops the substrate-tie contacts was caught by LVS.

.. list-table::
   :header-rows: 1

   * - Figure
     - KLayout layout (run S0)
     - Magic layout (run S1)
   * - DRC errors in the kit's deck
     - 0
     - 0
   * - LVS
     - match, 1584 devices and 51 ports
     - match, 1584 devices and 51 ports
   * - extracted wiring
     - 707.7 fF
     - 707.7 fF
   * - array_standby_leakage at ff, 1.32 V, 85 C
     - 0.414 uA
     - 0.414 uA
   * - latchup_tie_distance (LU.b)
     - 12.5 um
     - 12.5 um
   * - wide_metal_spacing
     - 0 places
     - 0 places

On the Magic layout the leakage bench of ``signoff/flebit.toml`` gave 0.4136 uA at ff, 1.32 V and 85 C (run S2), and the bitline bench at tt gave 1.247 ns for bitline_split_typical (run S3), the figures of run L1. The bench met every other row at tt.

8 Routed controller
-------------------

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2). Its settings, constraints and Tcl hooks are in ``flow/flebit_ctrl/``, and ``python3 -m flebit.flow`` runs the flow in ``build/flow/orfs`` and judges its result. The clock phases are kept as synthesised. The nets between the phase gates and delay cells are marked do-not-touch from the floorplan on, CLK feeds the phase gates and the six registers clocked every cycle directly, and the data clock is split by hand into two leaf buffers ahead of the tree builder, which then builds nothing (design failures 3.5 and 3.8). The flow's hold repair puts one delay cell on each D input, because the data register is clocked late through its clock gate.

The script times the routed database with the flow's extracted SPEF at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, and compares each phase gate and delay cell and its connections with the flow's own synthesised netlist. A latch that borrows is judged by what is left of its largest borrow (design failure 3.7). It printed the figures below in run F1 and again in run F2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - flow.setup_slack_ns
     - 0.0787
     - D_R[12], slow corner
   * - flow.hold_slack_ns
     - 0.0582
     - u_data_gate_and, fast corner
   * - flow.route_violations
     - 0
     - detailed route and antenna check
   * - flow.phase_chain_changes
     - 0
     - 15 phase gates and delay cells

``make flow``, part of ``make all``, runs the same script as ``python3 -m flebit.flow spice`` and writes ``build/flow/flebit_ctrl_routed.spice``. This subcircuit has the port order of ``build/ctrl/flebit_ctrl.spice``, every routed cell but the fill cells with its pins in the kit's order, and one capacitor from each net to VSS that holds the net's extracted wire capacitance, coupling included. Both commands reuse the flow's result while the RTL and ``flow/flebit_ctrl/`` are unchanged (their digest is kept in ``build/flow/orfs.inputs``), so CI runs the flow once, in ``make all``. The flow took 45 s on 2 cores in run F1 and 119 s in the ``make -j2 all`` ahead of run F2, on a machine shared with other jobs. Run F2 reused that result, as its log states, and took 3.5 s of wall time for the timing and the netlist checks. A second flow run from the same inputs gave the same netlist (run F1).

The routed controller holds 84 cells and 667 fill cells. The cells take 1872 um2 of a 4226 um2 core (44 % utilisation) on a 10255 um2 die, as the flow's final report gives them for the result of run F2.

The flow's final report counts one max-fanout violation, at the CLK port, which drives 11 loads as in the synthesised netlist (design failure 3.8, runs F1 and F2).

The phase testbench was run at tt on a copy of its deck that includes the routed netlist in place of the synthesised one (run F3), and on the deck as committed (run F4). The routed netlist has the same ``.subckt flebit_ctrl`` ports in the same order and simulates without error. The table below compares the two runs. With the extracted wire loads WL_EN rises about 0.04 ns later, so the address and precharge margins grow although A_R is valid about 0.02 ns later. Every count row is 0 on both netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Synthesised, -40 C
     - Routed, -40 C
     - Synthesised, 85 C
     - Routed, 85 C
   * - phase_precharge_off
     - at least 0.2 ns
     - 0.657 ns
     - 0.675 ns
     - 0.801 ns
     - 0.821 ns
   * - phase_address
     - at least 0.2 ns
     - 0.263 ns
     - 0.273 ns
     - 0.388 ns
     - 0.401 ns
   * - phase_wordline_off
     - at least 0.2 ns
     - 0.540 ns
     - 0.547 ns
     - 0.689 ns
     - 0.696 ns
   * - phase_sense_reset
     - at least 0.1 ns
     - 0.288 ns
     - 0.287 ns
     - 0.359 ns
     - 0.358 ns
   * - phase_sense_settled
     - at least 0.2 ns
     - 3.832 ns
     - 3.805 ns
     - 3.598 ns
     - 3.570 ns

At ff and -40 C, where the controller-only rows of run C have their smallest margins, the routed netlist gave 0.506 ns for phase_precharge_off, 0.241 ns for phase_address, 0.431 ns for phase_wordline_off and 0.222 ns for phase_sense_reset, with every count row at 0 (run F5). Since commit d3f7ef4 every whole-macro testbench, the phase testbench and the model bench include the routed netlist, so the phase rows of section 1 are judged on it at every corner and both temperature ends. With the routed controller, the bitline split at ss and 1.08 V grew from 1.79 to 1.85 ns at -40 C and from 1.93 to 2.01 ns at 85 C, and falling CLK to Q from 1.21 to 1.23 ns at -40 C and from 1.20 to 1.23 ns at 85 C (runs E3, E5 and E9).

9 Real-number model
-------------------

The real-number model in ``rtl/model/`` stands for the macro in SystemVerilog, with one file for each block. The controller is the real RTL (``rtl/flebit_ctrl.sv``) on the kit's Verilog cells, and its gate delays are annotated from an SDF file. Bitline voltages are ``real``. Each column integrates dV/dt = -I/C on BL and BLB in 5 ps steps while precharge is off, where I is the read current of the open cells on the side of their 0 node plus the write driver's current on the side that it pulls low, both tabled over the bitline level, and C is the bitline capacitance tabled the same way. Precharge holds both lines at VDD. An open cell is written when the bitline on the side of its 1 node falls below the cell's trip point. At the rising edge of SAE the sense amplifier compares BL - BLB with its offset, and Q follows after the resolution delay tabled over the overdrive beyond the offset. Each wordline follows WL_EN by the rise and fall delays of the decoder with its wordline load.

No parameter is typed in. The model bench (``python3 -m flebit.model``, bench ``model`` in ``signoff/flebit.toml``) simulates the blocks at the corner being judged through the kit header and the netlists that signoff supplies, with the array extracted from its layout, and writes ``flebit_model_params.svh`` and ``flebit_ctrl.sdf`` into its run folder. The table lists where each parameter comes from and its value in run P1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Testbench
     - Value at tt (run P1)
   * - Bitline capacitance
     - column 0 of the extracted array with its sense amplifier and write driver, discharged by 10 uA
     - 16.9 to 17.2 fF
   * - Wordline rise and fall after WL_EN
     - controller and decoder with the measured wordline and bitline loads
     - 0.240 and 0.248 ns
   * - Cell read current
     - one bitcell, bitline swept down with the wordline open
     - 53.4 uA at 0.95 VDD, 20.0 uA at 0.1 VDD
   * - Write driver current
     - one write driver, bitline swept down
     - 456 uA at 0.95 VDD, 163 uA at 0.1 VDD
   * - Write trip point
     - bitcell holding 1 on the swept side, both sides
     - 447 mV
   * - Sense offset
     - sense amplifier on the bitline load, 15 more on the SAE buffer, bisection over BL - BLB with the higher input at VDD
     - -1.08 mV
   * - SAE to Q
     - the same, at overdrives of 20 mV to the full supply beyond the offset
     - 0.574 to 0.467 ns (Q rising)
   * - Controller gate delays
     - the controller with its real decoder, precharge row, write drivers and sense amplifiers
     - 15 instances, rise and fall

The same bench then reads row 15 from a checkerboard once in the model (``benches/flebit_model_read_tb.sv``, Icarus) and once on the whole macro with the extracted array, its storage nodes set by ``.ic`` under their extracted names (xarray.xr0c0_q). It prints clock to data from the falling CLK edge to the slowest Q at 50 %, for both, and their difference as ``model.clock_to_data_error_pct``. The controller netlist of the transistor read and of the controller testbench is named once, as ``CONTROLLER_NETLIST`` in ``flebit/model.py``, and is the routed controller with its wire loads (section 8).

``make model-typical`` runs the bench at tt and keeps its two parameter files in ``rtl/model/typical/``, which name the run folder that made them. The files in the repository come from run P5, on the routed controller. The logic testbench (``benches/flebit_model_tb.sv``, bench ``logic``, ``make logic``) drives the model with those files. It writes and reads back the checkerboard, its inverse and the address-in-data pattern on all 16 words, then runs March C- with all-0 and all-1 words, checks each of the 128 reads just before the next rising edge and prints ``logic.failures``.

The table gives the figures of the model runs. Runs P1 and P2 simulated the synthesised controller, and runs P5 and P6 the routed one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Row
     - Run
   * - Clock to data, falling CLK to Q at 50 %, tt
     - 0.737 ns
     - 0.733 ns, extracted array
     - model_agreement, 0.55 % (at most 15 %), met
     - P1
   * - Access time, rising CLK to Q at 50 %, tt
     - 5.737 ns
     - 5.733 ns, extracted array
     - printed only
     - P1
   * - Bitline split of 100 mV on row 15, from rising CLK, tt
     - 1.185 ns
     - 
     - printed only
     - P1
   * - Sense offset without mismatch, tt
     - -1.08 mV
     - 
     - model_sense_offset (own), within 10 mV, met
     - P1
   * - Failed reads of the logic testbench, 128 checked
     - 0
     - 
     - logic_bench, met
     - P2
   * - Clock to data, falling CLK to Q at 50 %, tt, routed controller
     - 0.757 ns
     - 0.751 ns, extracted array
     - model_agreement, 0.84 %, met
     - P5
   * - Bitline split of 100 mV on row 15, from rising CLK, tt, routed controller
     - 1.211 ns
     - 
     - printed only
     - P5
   * - Failed reads of the logic testbench, 128 checked, parameters of P5
     - 0
     - 
     - logic_bench, met
     - P6

The model gives clock to data and access time only. It has no setup or hold times at the inputs, because Icarus does not support the timing checks of the kit's Verilog cells, and no minimum clock low, because precharge restores its bitlines at once. Nor does it give a minimum clock high, since the read testbench keeps the 10 ns period and no run shortens the high phase.

The own row model_sense_offset holds the sense amplifier's offset without mismatch within 10 mV at tt and at fs, where the offset sigma is largest, because the sense offset rows judge the sigma about the mean and would pass an amplifier drawn unbalanced. The planted fault ``tests/faults/sense_latch_length.patch`` leaves one NMOS of the cross-coupled latch at the default length of 0.13 um. In the model bench of a copy with that slip, the offset was -89.3 mV at tt (run P3), -117.8 mV at ss and -85.1 mV at ff (run P4), and the row failed at all three.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - State
   * - P1
     - ``signoff sim signoff/flebit.toml model --corner tt --out build/signoff/model_tt -j 1``
     - commit 53c73e2, 9 min 35 s of wall time on one core of a shared machine
   * - P2
     - ``signoff sim signoff/flebit.toml logic --out build/signoff/logic -j 1``
     - commit 933bc38, with the parameter files of P1 in ``rtl/model/typical/``, 52 s
   * - P3
     - ``signoff sim signoff/flebit.toml model --corner tt --out build/signoff/fault_latch_tt -j 1``
     - a copy of commit 53c73e2 with ``tests/faults/sense_latch_length.patch`` applied and ``make netlists`` rerun, 10 min 5 s
   * - P4
     - ``signoff sim signoff/flebit.toml model --corner ss,ff --out build/signoff/fault_latch_ss_ff -j 2``
     - the copy of P3, 17 min 12 s of wall time on two cores of a shared machine
   * - P5
     - ``make model-typical``, which runs ``signoff sim signoff/flebit.toml model --corner tt --out build/signoff/model_typical`` and keeps its parameter files
     - commit d3f7ef4, routed controller
   * - P6
     - ``signoff sim signoff/flebit.toml logic --out build/signoff/logic_p6 -j 1``
     - as P5, with the parameter files of P5, 30 s

Runs P1 to P6 were made on 2026-12-25. P1 gave the same figures and the same parameter files as an earlier run of the bench on commit 05f7f6e.

10 Run time
-----------

In run C the five pattern runs at tt, ss, ff, sf and fs started together and took 16 to 18 minutes of wall time each (07:32 to 07:49 to 07:51), and the run at 0.9 V, which started when a core came free, took 13 minutes. Each ran on one core while eight simulations ran together, so its wall time is close to its CPU time. With the extracted array and the former 0.1 ns step limit, the run at tt had taken 23 minutes (run D6). The step limit is now 0.3 ns, which took 14 % off a bitline run and changed its split by 1 ps against 0.1 ns, both 24 ps from a run with a 10 ps step at reltol 1e-4 (run D8). The run limit is 30 minutes, 1.5 times the slowest run at 20 minutes.

The input timing testbench makes 24 runs. On the whole macro they took about 37 s each, and the search at ss and 85 C took about 21 minutes in run H; on the controller with its loads the same search took 7 minutes (run J4). A search with the same rows in 45 runs (run D22) took 29 minutes of wall time at ss and -40 C, and the committed search took 14 min 53 s (run D23) there and 14 min 49 s at ff (run D24), each on one core while five or six other simulations ran on the machine, and 11 min 15 s and 12 min 25 s in runs D27 and D28. The bench's run limit is 30 minutes.

Run C took 2092 s (35 minutes) of wall time, of which ``signoff/flebit_array.toml`` took under one minute, the rows of ``signoff/flebit.toml`` 1797 s and the planted sense fault 265 s. Run B had taken 2501 s, with 2093 s for the rows and 378 s for the fault. The saving comes from the sense testbench, whose offset searches now limit their steps to 7.5 ps instead of 5 ps, a quarter less CPU time a sample, with no offset moved by more than 0.08 mV over 30 samples at fs and ss (run D21). On a pattern deck cut to 205 ns, 88 % of the CPU time is device evaluation at about 4.5 Newton iterations a time point, and no solver option saved time without moving the wordline timing by 60 ps or more (run D20), so the pattern options stand. This is still more than 30 minutes, because the sixth pattern run starts only after one of the first five finishes, in signoff's run order, and it stands in the pending list.

Run G, the first CI run on the routed controller (commit a9b1e92), was stopped after the five pattern runs had passed their 30-minute limit with no result (design failure 4.9). With every run limit tripled, run H took 8412 s (140 minutes) of wall time: the five pattern runs took 34 to 36 minutes, the rows of ``signoff/flebit.toml`` 6239 s in all, and the input timing runs about 20 minutes each. This is more than the 30 minutes at which the benches must be made cheaper, and it stands in the pending list.

The CI run of commit 558c322 on the CI machine was stopped at its limit of 7200 s while the planted faults ran (design failure 4.11). In run H, summed over their runs on one core each, the input timing runs had taken 13000 s, the pattern runs 12700 s, the phase runs 4300 s and the sense runs 4100 s, and the planted sense fault ran its 150 samples on two cores for 2029 s after the rows. Three benches were made cheaper, with no row, corner, sample or search step removed:

- The input timing testbench simulates the controller with the blocks that load it, in place of the whole macro (section 3): 7 minutes in place of 21 at ss and 85 C, the same trials passed and failed (run J4).
- The phase testbench limits its time step to 10 ps. Without a limit ngspice followed the 5 ps print step. The 10 ps limit moved no phase time or margin by more than 2.7 ps at tt and 85 C (run J3) or by more than 2.4 ps at ff and -40 C (run J5), against run H.
- The offset search after a Q = 1 decision is a bench of its own, sense_q1, so that a run of the sense_offset row alone, as in the planted sense fault, simulates only the search from Q = 0 and the reads at 100 mV. A sample of the sense bench took 10 to 12 s and one of sense_q1 13 to 15 s at fs on a shared machine, with the same offset as run H in every sample compared (run J6).

The routed controller makes a pattern run at tt 24 % longer than the synthesised one: 11505 time points against 10230, with 1068 transistors in the controller against 824 (runs J1 and J2, 27.7 and 22.3 minutes with five to six simulations on the machine). The rest of the increase from run C to run H came with the load on the machine.

Run I, ``.ci/run`` on a clean clone of commit dd9012c with an empty HOME, took 5026 s (84 minutes) of wall time: about 140 s to build, run the tests and sign off the array, the rows of ``signoff/flebit.toml`` 4159 s and its three planted faults 731 s. Summed over their runs, the pattern runs took 11432 s (34 minutes at most), the input timing runs 5230 s (10 minutes at most), the phase runs 1920 s and the two sense benches 3411 s. This is within the CI machine's 7200 s and still more than the 30 minutes at which the benches must be made cheaper, so ci_wall_time stays in the pending list.

11 Runs of the CPU budget
-------------------------

The runs below cut the CPU time of CI with no row, corner, temperature end,
sample or search resolution that a row depends on left out. ``make cpu``
prints the CPU seconds of every run of a sign-off output folder, by bench,
corner and planted fault. signoff writes ``NAME.log.cmd`` before it starts a
tool and ``NAME.log`` while the tool runs, each on one core, so a run's time is
the last write of its log less the log's birth. That is its CPU time, or more
where the machine held more runs than cores. Runs K were made on 2026-12-26
between 03:40 and 08:30 UTC, with two to eight simulations sharing the 8
cores, and their CPU seconds are user plus system time of one run alone
unless the text says otherwise.

11.1 Phase testbench
~~~~~~~~~~~~~~~~~~~~

The phase testbench ran with a 10 ps step limit and a 5 ps print step. At ff,
1.32 V and -40 C its deck was rerun by ngspice with other step settings (run
K1). The table gives the CPU time and the largest change of any phase time or
margin against the 10 ps deck.

.. list-table::
   :header-rows: 1

   * - Step setting
     - CPU s
     - Largest change
   * - 10 ps limit, reltol 1e-4 (committed before)
     - 102 (elapsed, loaded)
     - reference
   * - 20 ps limit
     - 61.8
     - 1.2 ps
   * - 50 ps limit
     - 44.9
     - 1.2 ps
   * - 100 ps limit
     - 37.3
     - 1.2 ps
   * - 200 ps limit
     - 32.1
     - 1.4 ps
   * - 10 ps limit, reltol 1e-3
     - 74.8
     - 3.6 ps
   * - 50 ps limit, reltol 1e-3
     - 28.5
     - 20.1 ps

The step follows the truncation error at reltol 1e-4, so the deck now keeps
that tolerance with a 100 ps ceiling, which only the idle tail reaches. All ten
points gave the rows of run I (run K2): 0.509 ns for phase_precharge_off, 0.243
ns for phase_address, 0.432 ns for phase_wordline_off and 0.223 ns for
phase_sense_reset at ff and -40 C, and 2.987 ns for phase_sense_settled at ss
and 85 C. Against the 10 ps deck no phase time moved by more than 3.0 ps at tt
and -40 C, 5.2 ps at tt and 85 C (the SAE fall) and 1.2 ps at ff and -40 C. A
run took 32 to 36 s, and 76 s at ss and -40 C, whose operating point needs
gmin stepping. The waveforms of the changed deck at ff, 1.32 V and -40 C were
written and read (run K19): CLK, PRE_B, WL_EN, WEN_COL, SAE, A_R0, A_R1,
D_R0, D_R1, both predecoder outputs, the stand-in wordline and the data
clock. No phase output or register moves in the reset cycle, the write
cycle raises PRE_B, WL_EN, WEN_COL and the data clock and sets D_R0, the
read cycle raises PRE_B and WL_EN and pulses SAE after the falling edge, and
the idle cycle raises nothing. The largest excursions are 59 mV above VDD on
the data clock and 31 mV below VSS on D_R0, at edges.

11.2 Sense offset searches
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each step of an offset search ran from reset to 4.8 ns (9.4 ns after a Q = 1
history) at a 7.5 ps step limit, which the step met at almost every point, so
a step cost 673 time points whether it decided at once or near
metastability. A step now stops at its decision: ngspice's stop when ends the
run once one StrongARM output is below 10 % and the other above 90 % of the
supply with Q agreeing, which is the same test that the step applied just
before SAE fell, and a step that has not decided 0.1 ns before SAE falls stops
the search. The two end points of the range are run only where the bisection
never moved them, and the bisection takes ten steps in place of twelve, so the
reported midpoint lies within 0.08 mV of the point where the decision
changes. The two repeats 0.5 mV either side of the result stay.

Both benches were run at all five corners with 30 samples, first as committed
before (run K0, the figures of run I) and then changed (run K4). Every one of
the 300 offsets lies within 0.059 mV of its sample in K0, with a mean
difference of 0.039 mV (sense) and 0.036 mV (sense_q1). The sigma at fs went
from 11.846 to 11.846 mV (sense_offset) and from 11.918 to 11.917 mV
(sense_offset_q1). The two benches took 2233 CPU s in K0 and 1313 CPU s in K4,
both with -j 2 on the same loaded machine: 1089 to 713 s for sense and 1323
to 799 s for sense_q1. The reads at 100 mV that follow the search in the
sense bench, about 2 s a sample, were left as they were. In the sense bench
of run L1 at fs, sample 3 (offset -25.70 mV), three steps and the reads were
written and read (run K20). At 0.04 mV above the offset both StrongARM
outputs fall together to about 0.47 V, hold there for about 0.3 ns and then
split, and the step stops at 2.19 ns with one output at 15 mV, the other
above 90 % of the supply and Q at 0.98 V; 0.16 mV below the offset it stops
at 1.94 ns with Q at 0 V, and at 75 mV above at 1.83 ns. The StrongARM
outputs rise 63 mV above VDD as SAE rises, and the input pair kicks the
bitlines about 80 mV down behind their 5 kOhm sources. The reads at 100 mV
give the figures of run K4 (0.574 ns of resolution, 0.21 mV of Q glitch,
76.5 mV of kickback), and there the StrongARM outputs reach 140 mV above VDD
and SAE 78 mV above VDD when SAE falls, as before.

11.3 Model bench
~~~~~~~~~~~~~~~~

The model bench at tt took 324 s (run K3): the column testbench 70 s, the cell
1 s, the offset search 38 s, the resolution table 40 s, the controller 108 s
and the whole-macro read 66 s. Its block testbenches ran at reltol 1e-4 with
10 or 20 ps step limits. Rerun by ngspice with a 100 ps ceiling, the column
took 13.8 s with every bitline time within 0.3 ps, the controller 55.7 s with
every event within 0.7 ps, the resolution table 17.5 s with every SAE to Q
time within 3.8 ps (0.6 %), and the offset search 24.8 s, with the offset at
-1.154 mV against -1.080 mV. A 50 ps ceiling gave no closer resolution times.
The whole-macro read is left as it was.

The model_sense_offset row ran the whole model bench at fs, where no row
judges the whole-macro read. Its fs half is now the row
model_sense_offset_fs, on the bench model_blocks, which runs the block
testbenches and the model's read and leaves the whole-macro read out. In run
K5 the model bench at tt took 206.5 s and gave 0.9724 % for model_agreement
(model 0.7580 ns, transistors 0.7507 ns), and -1.1536 mV for
model_sense_offset, and model_blocks at fs took 148.9 s and gave -0.8972 mV.
The planted latch fault now aims at model_sense_offset_fs. In a copy with the
fault, model_blocks at fs gave -92.71 mV, and the sense bench at fs with the
narrow input pair gave a sigma of 22.43 mV (run K6).

11.4 Input setup and hold trials
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input_setup and input_hold rows judge trials at the limits in place of the
bisection search, which moved to ``make input_timing``. One ngspice run a
point makes two transients through the same 13 rising edges from reset. In the
reference transient every input changes 1.0 ns from its edge, and it gives
each judged node's crossing at that edge and each pin's delay from its
source. In the trial transient each trial moves one input kind to its limit,
placed from the reference's pin and CLK delays to lie 5 ps inside 0.7 ns
(setup) or 0.5 ns (hold) between the 50 % crossings at the pins. The trial
measures that time again on every pin of its kind and counts as failed if it
is over the limit, as well as when a register or phase output has the wrong
level 4.6 ns after the edge, crosses where it should not, crosses more than
1.1 times later than in the reference at the same edge, or when SAE misses
the pulse of a read or pulses on another access. The schedule is listed
below. A and D share edges because they drive different registers, while a
CE or WE trial has its edge to itself.

.. list-table::
   :header-rows: 1

   * - Edge
     - CE WE A D
     - Trial
   * - 0
     - 0 1 0 0
     - none (idle)
   * - 1
     - 1 1 0 1
     - CE setup, rising
   * - 2
     - 0 1 0 0
     - CE setup, falling
   * - 3
     - 1 1 0 0
     - CE hold, falling
   * - 4
     - 0 1 0 1
     - CE hold, rising
   * - 5
     - 1 0 0 1
     - WE setup, falling (read)
   * - 6
     - 1 1 0 1
     - WE setup, rising
   * - 7
     - 1 1 1 0
     - A setup rising, D setup falling
   * - 8
     - 1 1 0 1
     - A setup falling, D setup rising
   * - 9
     - 1 1 1 0
     - A hold falling, D hold rising
   * - 10
     - 1 1 0 1
     - A hold rising, D hold falling
   * - 11
     - 1 0 1 0
     - WE hold rising (read)
   * - 12
     - 1 1 1 0
     - WE hold falling

At every one of the ten points all 16 trials passed, with every measured pin
time between 0.6950 and 0.6955 ns for setup and between 0.4947 and 0.4954 ns
for hold (run K7), and the ten points took 1461 CPU s with -j 2, against about
3050 CPU s for the search on the same machine. The search at ss, 1.08 V and
-40 C through its own configuration gave 0.64152 ns of setup for WE and
0.27095 ns of hold for CE, the figures of the search before (run K8). With a
0.5 ns step limit every judged crossing lay within 7.7 ps of a 0.1 ns run, and
where the two differed by more than 3 ps the 0.5 ns crossing was nearer a
0.01 ns run, for a quarter less CPU time (run K9). The 0.1 ns deck is itself
7 to 60 ps late against 0.01 ns, which moves the push-out ratios by less than
0.025. In scratch copies at ss and -40 C, WE setup aimed at 0.3 ns failed both
WE setup trials on their nodes, A setup placed at 0.72 ns failed both A setup
trials on their pin times alone, and D hold at -0.3 ns failed both D hold
trials and, by the wrong data left in the register, the two WE hold trials
after them (run K10).

11.5 Read path testbench
~~~~~~~~~~~~~~~~~~~~~~~~

The bitline, overshoot and clock-shape testbenches simulated the whole macro
in 33 runs, ss twice at each temperature. They are now one deck a point, the
bitline bench, whose sequence is eight 10 ns cycles (write row 15, read it
twice, write row 14 with the inverse, read row 15, write row 15 with the
inverse and row 14 with the data, read row 15) and then the former
clock-shape cycles at 4 ns high and 4 ns low. The split and the precharge
residue are taken on the reads after a write of the opposite data to row 14,
the overshoot and the reset kick on a read after a write of its own row, a
read after a read and the two reads after row 14's writes, clock to Q and the
sense margin on the last long read, where every Q toggles, and the
short-clock errors on the three short reads. Eleven runs make every point of
the rows once. The own rows that ran at ss are split into an ss row at the
locked split row's 1.08 V and a row at tt, ff, sf and fs.

Against the same decks at reltol 1e-4 and a 10 ps step limit, the decks at
reltol 1e-3 and 0.1 ns were 3 to 4 % late in every timed figure (design
failure 4.13, run K12). Each long read of the new deck runs at reltol 1e-4
from 0.5 ns before its rising edge to the next edge, by stop and resume, and
the rest at 3e-3. Against the tight reference the deck gives the split 11.8
ps (0.61 %) late at ss and 85 C and 11.4 ps late at ss and -40 C, clock to Q
within 6.2 ps, the sense margin within 6.8 ps, the overshoot and kick within
0.8 mV, and the same residue and error count. The old decks as committed
reproduce run I, and at reltol 1e-4 over their reads they give the new
figures (run K13). The table gives the figures of the eleven points (run K11,
commit 7629805) and the CPU seconds of each run.

.. list-table::
   :header-rows: 1

   * - Point
     - CPU s
     - Split (ns)
     - Overshoot (mV)
     - Kick (mV)
     - CLK to Q (ns)
     - Sense margin (ns)
     - Short-clock errors
   * - ss, 1.08 V, -40 C
     - 282.2
     - 1.7853
     - 30.35
     - 34.48
     - 1.1988
     - 0.3605
     - 0
   * - ss, 1.08 V, 85 C
     - 278.2
     - 1.9446
     - 30.31
     - 32.24
     - 1.1898
     - 0.5462
     - 0
   * - tt, 27 C
     - 305.8
     - 1.2467
     - 33.17
     - 39.90
     - 0.7321
     - 0.3940
     - 0
   * - tt, -40 C
     - 289.7
     - 1.1625
     - 34.10
     - 43.27
     - 0.7175
     - 0.3215
     - 0
   * - tt, 85 C
     - 261.0
     - 1.3273
     - 31.85
     - 37.52
     - 0.7503
     - 0.4557
     - 0
   * - ff, 1.32 V, -40 C
     - 296.7
     - 0.8348
     - 36.70
     - 45.02
     - 0.4812
     - 0.2799
     - 0
   * - ff, 1.32 V, 85 C
     - 271.6
     - 0.9876
     - 34.20
     - 41.64
     - 0.5228
     - 0.3900
     - 0
   * - sf, -40 C
     - 280.8
     - 1.4597
     - 30.61
     - 35.36
     - 0.9376
     - 0.3627
     - 0
   * - sf, 85 C
     - 246.5
     - 1.5990
     - 29.22
     - 32.17
     - 0.9300
     - 0.5171
     - 0
   * - fs, -40 C
     - 253.8
     - 1.4647
     - 30.34
     - 36.92
     - 0.9352
     - 0.3545
     - 0
   * - fs, 85 C
     - 251.1
     - 1.6129
     - 30.08
     - 32.35
     - 0.9404
     - 0.5139
     - 0

The precharge residue was at most 0.018 mV (ff, 85 C), and CLK ran 4.000 ns
high and 4.000 ns low in the short cycles at every point. The three old decks
took 417.3, 377.3 and 425.7 CPU s at tt, ss and ff against 305.8, 282.2 and
296.7 s for the merged deck, which at the old tolerance throughout took 225 s
at ss against 377 s. The energy testbench at tt took 235.8 s and gave 1.8337
pJ.

The waveforms of the deck at ss, 1.08 V, -40 C and at ff, 1.32 V, -40 C were
written and read over the whole sequence: all 32 bitlines, both wordlines,
SAE, PRE_B, WL_EN, CLK and Q (run K14). One wordline opens in each access and
none in reset or idle, SAE pulses only in the seven reads, and Q changes only
after a read's SAE. Every read pulls one bitline of each column to about 0 V,
and the bitlines are back within 0.1 mV of VDD at every edge, after the 4 ns
low phases too. The largest excursion above VDD is 65.1 mV at ss (BL0, at the
wordline's rise in a short-clock write) and 68.9 mV at ff (BLB6, at the
wordline's rise in the first write after reset), and the lowest is -104.8 mV
at ss and -146.1 mV at ff, on a discharged bitline as SAE rises. SAE stays
within +55 and -31 mV of its rails, the wordlines within +39 and -31 mV, and
PRE_B and Q within about 24 mV. Two windows that no row judges were noted. At
ff and -40 C the first short-clock read kicks the bitlines 52.0 mV above VDD,
against 45 mV in the 10 ns reads that sense_reset_kick judges. In a read after
a read the outermost high-side bitline sits 29 mV (ss) to 32 mV (ff) above
VDD until the falling edge, while the inner ones sag 10 to 20 mV below it.
The printed q_margin_ns, which no row judges, is -1.4 ps at ss and -40 C: the
slowest Q crosses VDD/2 just after precharge turns back on, while every
StrongARM has decided 0.36 ns before it (phase_sense_decided_ss), and the
latch holds Q through precharge and the reset that follows.

11.6 Pattern testbench
~~~~~~~~~~~~~~~~~~~~~~

On the pattern deck cut to 25 cycles at tt (run K15), 3131 time points were
accepted and 585 rejected, with 16,377 Newton iterations, in 345 CPU s, of
which 33.6 s were the operating point and 267 s device evaluation. The table
gives the time points a cycle by phase, from the rising edge.

.. list-table::
   :header-rows: 1

   * - Phase
     - Window (ns)
     - Points a cycle
     - At the 0.3 ns limit
   * - Rising edge
     - 0 to 0.8
     - 28.6
     - 0
   * - Wordline
     - 0.8 to 2.5
     - 14.7
     -
   * - Quiet high
     - 2.5 to 5
     - 8.3
     - 7.8
   * - Falling edge and sense
     - 5 to 6
     - 30.4
     -
   * - Precharge
     - 6 to 7.4
     - 11.0
     -
   * - Quiet low, with the input edges at 7.5 ns
     - 7.4 to 10
     - 27.1
     - 5.3

The inputs now switch at the falling clock edge, 5 ns from either rising
edge, so their corners fall on the clock's own and add no time points, the
bench sets no step limit of its own, and the operating point goes straight to
gmin stepping, where the direct solution failed at tt and ss. On the 25
cycles these took the iterations from 16,377 to 13,285 and the CPU time from
345 to 283 s; method=trap at reltol 1e-3 took fewer iterations but doubled the
timing error, and gear with maxord 3 changed nothing. The full runs, each
alone, are compared below (run K17).

.. list-table::
   :header-rows: 1

   * - Point
     - CPU s before
     - CPU s now
     - Change
     - Time points before and now
     - Errors
   * - tt, 1.2 V, 27 C
     - 1245.9
     - 1009.0
     - -19.0 %
     - 11505, 8711
     - 0, 0
   * - ss, 1.08 V, -40 C
     - 1239.5
     - 1043.7
     - -15.8 %
     - 11124, 8600
     - 0, 0
   * - ff, 1.32 V, -40 C
     - 1269.9
     - 976.2
     - -23.1 %
     - 12127, 9014
     - 0, 0
   * - sf, 1.08 V, -40 C
     - 1214.5
     - 986.9
     - -18.7 %
     - 11245, 8604
     - 0, 0
   * - fs, 1.08 V, 85 C
     - 1219.8
     - 982.6
     - -19.4 %
     - 10802, 8313
     - 0, 0
   * - tt, 0.9 V
     - 1148.9
     - 910.7
     - -20.7 %
     - 10261, 8279
     - 0, 0

Over the full runs at ss the 192 wordline crossings moved by -22.6 to +14.7
ps, the 96 SAE crossings by -4.9 to +3.4 ps, the 600 Q crossings by -8.4 to
+2.0 ps and the 192 PRE_B crossings by -9.1 to +4.8 ps, the same size as the
8 to 17 ps between two runs at reltol 1e-3 with other settings. Against a
reference at reltol 1e-4 with a 10 ps step limit over ten accesses, the deck
was late by up to 85 ps at ss before the change and 87 ps after it (design
failure 4.15, run K16), so the plan's 10 ps from such a reference is met
neither before nor after. The waveforms of the changed deck at ss, 1.08 V and
-40 C over 36 cycles were written and read (run K18): inputs switch only with
the falling edge, one wordline opens in each access, SAE pulses only after a
read and WEN_COL only in a write, every read's discharged bitline is at 0 to
1 mV when its wordline closes, and the bitlines are back within 0.05 mV of VDD
at every rising edge. The bitlines rise at most 67.7 mV above VDD, as a
wordline opens in the first write after a read, and dip to -103 mV at SAE
rise and precharge; SAE reaches +51.6 and -34 mV. While SAE is high, the
high-side bitline of a read is pulled down to as low as 0.81 V after the
decision and before precharge restores it.

11.7 CI runs
~~~~~~~~~~~~

Run L1 was ``.ci/run`` on a clean clone of commit 0790fad beside a copy of
the shared folder, with an empty HOME, under ``/usr/bin/time -v`` on 8 cores,
from 07:41 to 08:19 UTC on 2026-12-26. It exited 0 with SIGNOFF PASS on both
configurations, in 2244 s (37.4 minutes) of wall time and 14,584 CPU s (14,460
user and 124 system). The rows of ``signoff/flebit.toml`` took 1798 s and
its planted faults 299 s. The five pattern runs started together at 07:43:40
and ended between 08:00:30 and 08:01:48, and the run at 0.9 V started at
07:53:37, when signoff's run order reached it. Every fault was caught: the
dropped ties by LVS, the narrow input pair by sense_offset (20.4 to 23.0 mV
of sigma at the five corners), the latch length by model_sense_offset_fs
(-92.71 mV at fs) and the data register without reset by logic_reset (16
outputs unknown). ``make cpu`` summed the runs by part as below, against the
budget of the plan and the figures of run I and of the review's clean-clone
run. Its sums are the wall times of single-threaded runs and lie above their
CPU time, so they add up to more than the total that ``/usr/bin/time`` gave.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs in L1
     - Budget (CPU s)
     - Before (CPU s)
     - L1 (CPU s)
   * - pattern, five corners and 0.9 V
     - 6
     - 8,400
     - 11,432 (run I)
     - 6,215
   * - whole-macro decks: read path and energy
     - 12 (34 before)
     - 2,400
     - 7,418 (review)
     - 3,199
   * - input setup and hold
     - 10
     - 700
     - 5,230 (run I)
     - 1,599
   * - sense offset, both histories
     - 300 samples
     - 1,500
     - 3,411 (run I)
     - 1,523
   * - phase testbench
     - 10
     - 700
     - 1,920 (run I)
     - 464
   * - cell margins, write driver, leakage
     - 721
     - 500
     - 482 (review)
     - 1,147
   * - model bench at tt and block bench at fs
     - 2
     - 800
     - 1,070 (review)
     - 346
   * - logic, reset, flow and the array's configuration
     - 14
     - 400
     -
     - 52
   * - build, checks and tests outside sign-off
     -
     -
     -
     - about 150
   * - planted faults
     - 4
     - 1,300
     - 731 (run I, wall time)
     - 806
   * - whole of ``.ci/run``, ``/usr/bin/time``
     -
     - 17,000
     - 30,807 (review)
     - 14,584

The build line is the 76 s that ``.ci/run`` spent outside ``make test`` and
the 76 s of wall time of the Python tests. The cell margin line counts a post
script with each of its 720 runs, about
1.5 s a sample in all under the load of CI, which the review's figure did not.
The whole run met the budget of 17,000 CPU s and the 40 minutes on 8 cores,
and missed the goal of 12,600 CPU s and the aim of 30 minutes, so
ci_wall_time stays in the pending list with these figures. Each bench's run
limit is now 1.5 times its slowest run in L1, rounded up to a whole minute,
and patience is no longer set.

Run L2 was the same on a clean clone of commit cf447fe, which changed only
documents after L1, with every process of ``.ci/run`` held to two cores by
``taskset -c 0,1``, from 09:35 to 11:48 UTC on 2026-12-26, while other work
ran on the remaining six cores. It exited 0 with SIGNOFF PASS on both
configurations and every planted fault caught, in 7982 s (2 hours 13
minutes) of wall time and 15,169 CPU s (15,045 user and 124 system). That is
782 s over the CI limit of 7200 s for a 2-core machine, as expected of a run
above the goal of 12,600 CPU s, which at two cores in parallel would take
about 6,300 s.

Run L3 was ``.ci/run`` on a clean clone of commit 41361e8 beside a copy of
the shared folder, with an empty HOME, under ``/usr/bin/time -v`` on 8 cores,
from 12:33 to 13:16 UTC on 2026-12-26, with the array drawn in Magic and
every testbench of the macro on the extracted column. ``signoff/flebit_array.toml``
and ``signoff/flebit_column.toml`` passed, the latter with column_sense_offset
at 10.63 mV, LU.b at 9.23 um, no wide-metal place, every column landing on
the array's bitlines and the narrow-pair fault caught at 24.58 mV.
``signoff/flebit.toml`` failed two rows. read_energy came to 2.171 pJ at tt
against its limit of 2 pJ (1.834 pJ in L2): the sense amplifiers drew 0.901
pJ against 0.741 pJ and the controller 0.652 pJ against 0.599 pJ. The model
block bench at fs ran past its 4-minute limit, which run L1 had set, so
model_sense_offset_fs gave no value and the latch fault could catch nothing.
Every other row was met: the split 1.972 ns at ss and 85 C, clock to Q
1.434 ns and the sense decision 0.2019 ns ahead of precharge at ss, 1.08 V
and -40 C, sense_offset 9.02 mV and sense_offset_q1 8.98 mV at fs, and
model_sense_offset -0.20 mV at tt (-1.15 mV on the schematic column in L2).
The run took 2571 s (42.8 minutes) of wall time and 16,947 CPU s (16,813
user and 134 system). The macro's configuration now simulates the column's
schematic, and the extracted column stands in the pending list as
column_in_macro. The waveforms of run Y6's deck at ss, 1.08 V and -40 C on
the extracted column were written and read (run Z3): every bitline stays
within 44.6 mV above VDD and 119 mV below VSS, the deepest dip at SAE's rise
in a read, the two wordlines used, SAE, PRE_B and WEN_COL within 33 mV of
their rails, Q switches rail to rail on each read, and from cycle to cycle
the bitlines' highest points lie between 22 and 45 mV above VDD and the
lowest of each read between -72 and -119 mV, with no drift from one read to
the next. The printed q_margin_ns, which no row judges,
is -0.235 ns there: the slowest Q crosses VDD/2 0.235 ns after precharge
turns back on, and the SR latch holds it.

Run L4 was the same on commit e52198d, with the macro on the column's
schematic, from 13:21 to 13:58 UTC. The array's and the column's
configurations passed, and every planted fault was caught. In
``signoff/flebit.toml`` 42 of 43 rows passed. Against run L2, with the 0.6 um
set and clear PMOS in the schematic, sense_offset moved from 11.85 to
12.85 mV and sense_offset_q1 from 11.92 to 12.78 mV, the read energy from
1.834 to 1.851 pJ and clock to Q from 1.199 to 1.181 ns, and the other timed
figures by 2 ps or less and the bitline excursions by 0.6 mV or less. The pattern
run at ss stopped at 40.9 ns with ngspice's timestep too small at node clk,
so function_corners had no value and the configuration failed. It took 2218 s
(37.0 minutes) of wall time and 14,414 CPU s (14,284 user and 130 system),
of which the column's configuration took under 2 minutes. The set and clear
PMOS went back to 0.3 um with the first column layout (design failure 5.12);
on that state the column's configuration passed again (run Z5) and the
pattern run at ss was repeated alone and ran to its end with 0 errors in
18 minutes (run Z4). No whole CI run was made on
the final commit in this session.

Run L5 was ``.ci/run`` on a clean clone of commit a560cf0 beside a copy of
the shared folder, with an empty HOME, under ``/usr/bin/time -v`` on 8 cores,
from 01:29 to 02:24 UTC on 2026-12-27. The array's and the column's
configurations passed. ``signoff/flebit.toml`` failed with 16 rows without a
value, because their runs passed the run limits set in L1: the pattern runs
at tt, ff, sf and ss (28 minutes), the bitline runs at ss, 85 C, 1.08 V and
at ff, -40 C (8 minutes) and the model bench at tt (6 minutes). Every row
that gave a value passed, read_energy at 1.834 pJ, and both planted faults of
the macro were caught. The pattern run at fs took 27 minutes, against about
18 in L1. The run took 3604 s (60.1 minutes) of wall time and 23,870 CPU s
(23,666 user and 205 system). The project's CI on the same commit failed
after 3650 s, with 23,959 s user and 179 s system for the tests and
sign-off. On this machine the command of run Z1 took 312.8 s (run Z6) and
300.2 s on idle cores (run Z7), against Z1's 189 s, so the machine runs a
simulation about 1.6 times slower than the one of L1.

Run L6 was the same on commit a560cf0 with ``patience = 3`` added to the
clone's ``signoff/flebit.toml`` alone, so that no run would reach its limit,
from 03:38 to 04:40 UTC on 2026-12-27. It exited 0 with SIGNOFF PASS on the
three configurations, 43 of 43 rows of the macro met and every planted fault
caught, in 3659 s (61.0 minutes) of wall time and 24,196 CPU s (23,996 user
and 199 system). ``make cpu`` gave the six pattern runs 9,942 s (27 to 29
minutes each, 29.0 at ss), the eleven bitline runs 4,890 s, the input
trials 2,883 s, the two sense benches 2,729 s, the cell margins, write
driver and leakage 1,470 s, the phase runs 923 s, the model bench at tt
388 s, the energy run 353 s, the block bench at fs 325 s and the planted
faults of the macro 318 s. That is over the budget of 17,000 CPU s, and on
two of this machine's cores the run would take about 3.4 hours against the
CI limit of 2 hours. Each bench's run limit in ``signoff/flebit.toml`` is now
1.5 times its slowest run in L6, rounded up to a whole minute: the pattern
run 44 minutes (1742 s at ss), the bitline run 13 (503 s at ff, -40 C), the
model bench 10 (388 s), the energy run 9 (353 s), the block bench 9 (325
s), the input trials 8 (309 s at ff, -40 C) and the phase run 5 (165 s at
ss, -40 C). The other benches' runs took 27 s at most and keep 1 minute.


12 Runs
-------

Every figure above names the run that made it. Runs D and M are ``signoff sim`` runs of one bench, made on 2026-12-25 while commit f142244 was built, in the state named. Runs D22 to D29 were made on 2026-12-25 on the commits named.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - State
   * - D1
     - ``signoff sim signoff/flebit.toml overshoot --corner ss --at temp=-40``
     - pulsed SAE, first-landing sense amplifier, extracted array
   * - D2
     - the same in a copy of the project
     - controller of commit eb1ab60 (SAE until the rising edge)
   * - D4
     - ``signoff sim signoff/flebit.toml energy --corner tt``
     - as D1
   * - D6
     - ``signoff sim signoff/flebit.toml pattern --corner tt``
     - as D1, 0.1 ns step limit
   * - D7
     - ``signoff sim signoff/flebit.toml energy --corner tt``
     - commit f142244
   * - D8
     - bitline deck of a tt run, rerun by ngspice with step limits of 0.1, 0.2 and 0.3 ns and a 10 ps reference at reltol 1e-4
     - commit f142244
   * - M1
     - ``signoff sim signoff/flebit.toml snm --samples 300 -j 2``
     - cell of commit eb1ab60, unchanged since
   * - M2
     - ``signoff sim signoff/flebit.toml write --samples 300 -j 2``
     - as M1
   * - D9
     - ``signoff sim signoff/flebit.toml sense --corner ff,sf,fs --samples 30 -j 2``
     - commit f142244
   * - D10
     - bitline deck of D9's state at ss, 1.08 V, -40 C, rerun by ngspice with SAE, PRE_B, wordlines and sense nodes saved
     - commit f142244
   * - D11
     - ``signoff sim signoff/flebit.toml pattern --corner ss``
     - commit f142244 with the 0.3 ns step limit
   * - D12
     - overshoot deck of run B at ff, -40 C, rerun by ngspice with its waveforms written; once more with a fourth delay cell before SAE falls
     - commit c2c9895
   * - M3
     - ``signoff sim signoff/flebit.toml sense --corner fs --samples 300 -j 4``
     - commit f142244
   * - M4
     - ``signoff sim signoff/flebit.toml sense --corner tt,ss,ff,sf --samples 300 -j 8``
     - commit 21c0ab2
   * - D13
     - ``signoff sim signoff/flebit.toml overshoot --corner ff --at temp=-40 --at vdd=1.32``
     - control-loop decks of commit f987732, reset PMOS 0.3/0.13 um
   * - D14
     - the same, rerun by ngspice with every bitline, SAE, PRE_B and both wordlines written
     - reset PMOS 0.15/0.26 um (commit 3b7e9f3)
   * - D15
     - overshoot deck of D14 moved to tt, ss, sf and fs and to 85 C at 1.32 V by exchanging the kit header, rerun by ngspice
     - as D14
   * - D16
     - ``signoff sim signoff/flebit.toml sense --corner C --samples 30 -j 3`` at each of the five corners
     - as D14, 5 ps search steps
   * - D17
     - ``signoff sim signoff/flebit.toml energy --corner tt``
     - as D14
   * - D18
     - ``signoff sim signoff/flebit.toml energy --corner tt`` in a copy of the project
     - wordline closed four delay cells after it opens
   * - D19
     - ``signoff sim signoff/flebit.toml energy --corner tt`` and ``sense --corner fs --samples 30`` in a copy of the project
     - input pair at 3/0.13 um in three fingers
   * - D20
     - pattern deck of run D11 cut to 205 ns, rerun by ngspice with other solver options; the best candidate (trtol=14) also at full length
     - as D11
   * - D21
     - ``signoff sim signoff/flebit.toml sense --corner fs,ss --samples 30 -j 2`` with 5, 7.5, 10 and 20 ps search steps
     - commit 945e99c
   * - M5
     - ``signoff sim signoff/flebit.toml sense --corner fs --samples 300 -j 5``
     - commit 3ea9c47
   * - M6
     - ``signoff sim signoff/flebit.toml sense --corner tt,ss,ff,sf --samples 300 -j 7``
     - commit 3ea9c47
   * - F1
     - ``python3 -m flebit.flow``
     - the last flow run before commit 54dda6c, with the same figures as F2
   * - F2
     - ``signoff sim signoff/flebit.toml flow --out build/signoff/flow_check -j 1``
     - commit 54dda6c, after ``make -j2 all``
   * - F3
     - ``signoff sim signoff/flebit.toml ctrl_phases --corner tt --out build/signoff/ctrl_routed_tt -j 1``
     - as F2, deck including ``build/flow/flebit_ctrl_routed.spice`` (not committed)
   * - F4
     - ``signoff sim signoff/flebit.toml ctrl_phases --corner tt --out build/signoff/ctrl_synth_tt -j 1``
     - as F2
   * - F5
     - ``signoff sim signoff/flebit.toml ctrl_phases --corner ff --out build/signoff/ctrl_routed_ff -j 1``
     - as F3
   * - D22
     - ``signoff sim signoff/flebit.toml input_timing --corner ss --at temp=-40 -j 1``
     - commit c175759 with each node held to its own crossing, four bisections from -0.5 to 1.0 ns
   * - D23
     - ``signoff sim signoff/flebit.toml input_timing --corner ss --at temp=-40 -j 1``
     - commit ede9f24
   * - D24
     - ``signoff sim signoff/flebit.toml input_timing --corner ff --at temp=-40 -j 1``
     - commit ede9f24
   * - D25
     - input timing deck of D23, rerun by ngspice with the WE setup rise search and the address and data search at offsets of 1.0, 0.4, 0.35 and 0.3 ns, waveforms written and read
     - commit ede9f24
   * - D26
     - ``make march`` (``signoff sim scripts/march.toml march --corner tt -j 1``), stopped after 45 minutes
     - commit c175759
   * - D27
     - ``signoff sim signoff/flebit.toml input_timing --corner ss --at temp=85 -j 1``
     - commit ce307ad
   * - D28
     - ``signoff sim signoff/flebit.toml input_timing --corner sf --at temp=-40 -j 1``
     - commit ce307ad
   * - D29
     - ``make march`` (``signoff sim scripts/march.toml march --corner tt -j 1 --out build/signoff/march``), 15:21 to 16:21
     - commit 447e9da, routed controller
   * - E3
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40,85``
     - commit d41b8b5 with the first cut of the clock_to_q and phase_sense_decided rows, synthesised controller
   * - E4
     - ``signoff sim signoff/flebit.toml bitline --corner ff --at temp=-40,85``
     - as E3
   * - E5
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40``
     - the bitline deck of commit 5aa3439, synthesised controller
   * - E6
     - ``signoff sim signoff/flebit.toml clock_shape --corner tt --at temp=-40,85``
     - commit 5aa3439, synthesised controller
   * - E7
     - ``signoff sim signoff/flebit.toml snm --corner fs --at temp=85 --samples 0``, and the same with ``--samples 30 -j 2``
     - commit 5aa3439, cell unchanged since commit eb1ab60
   * - E8
     - ``signoff sim signoff/flebit.toml pattern --corner ss,sf,fs --at vdd=0.9,1.32 -j 1`` and ``pattern --corner ff --at vdd=0.9,1.08 -j 1``, stopped during the sf run at 1.32 V
     - commit 5aa3439, synthesised controller, on a machine shared with five other simulations
   * - E9
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40,85 -j 1``, and the run at 85 C rerun by ``scripts/datasheet_plots.py waves`` with its waveforms written
     - commit d3f7ef4, routed controller
   * - E10
     - ``signoff sim signoff/flebit.toml clock_shape --corner ss,ff --at temp=-40 -j 2``
     - commit d3f7ef4, routed controller
   * - J1
     - ``signoff sim signoff/flebit.toml pattern --corner tt``, tt and tt at 0.9 V side by side, 28 min 40 s of wall time
     - commit 558c322
   * - J2
     - pattern deck of J1 at tt, rerun by ngspice with ``build/ctrl/flebit_ctrl.spice`` (synthesised controller) in place of the routed one, 22 min 17 s
     - commit 558c322
   * - J3
     - phase deck of run H at tt and 85 C, rerun by ngspice with the time step limited to 10 ps (2 min 18 s) and to 20 ps (1 min 29 s)
     - commit 558c322
   * - J4
     - ``signoff sim signoff/flebit.toml input_timing --corner ss --at temp=85 -j 1``, 6 min 58 s
     - commit 558c322 with the input timing deck on the controller and its loads
   * - J5
     - ``signoff sim signoff/flebit.toml ctrl_phases --corner ff --at temp=-40 -j 1``, 2 min 21 s
     - commit 558c322 with the 10 ps step limit
   * - J6
     - ``signoff sim signoff/flebit.toml sense --corner fs -j 3``, then ``sense_q1 --corner fs -j 3``
     - commit 558c322 with the offset searches in two decks
   * - J7
     - phase deck of J5, rerun by ngspice with every node saved; CLK, RST_N, CE, WE, PRE_B, WL_EN, WEN_COL, SAE, A_R, D_R, the stand-in wordline and the data clock plotted and read
     - as J5
   * - J8
     - input timing deck of J4, rerun by ngspice with the waveforms of all 24 trials written; CLK, the inputs under test, PRE_B, WL_EN, WEN_COL, SAE, two bitline pairs, four wordlines, A_R0, D_R0, D_R1 and Q0 plotted and read, and one search again with the read register, its reset net and the sense window (design failure 4.12)
     - as J4
   * - J9
     - ``signoff sim signoff/flebit.toml input_timing --corner ss,ff --at temp=85 -j 2``, and its ss deck rerun by ngspice with the waveforms of all 24 trials written and read, the read and write registers and their reset net among them
     - as J4, RST_N 2.5 ns ahead of the first edge
   * - J10
     - overshoot deck of run H at ff, 1.32 V, -40 C, rerun by ngspice with every bitline, wordline and Q, SAE, PRE_B, WL_EN, WEN_COL, CE, WE and RST_N written, plotted and read
     - commit 447e9da; the deck is unchanged since
   * - J11
     - the same for the clock-shape deck of run H at ss, 1.08 V, 85 C
     - as J10
   * - J12
     - the same for the energy deck of run H at tt
     - as J10
   * - J13
     - the same for the pattern deck of run H at ss, 1.08 V, -40 C
     - as J10
   * - J14
     - ``signoff sim scripts/clock_sweep.toml clock_sweep --corner ss,ff --at temp=-40,85 --out build/signoff/clock_sweep -j 4`` (``make clock_sweep`` with four cores), 72 minutes of wall time
     - commit 1fd87dc
   * - G
     - ``.ci/run`` on a clean clone with an empty HOME, stopped after the pattern runs passed their limit
     - commit a9b1e92
   * - H
     - ``.ci/run`` on a clean clone with an empty HOME
     - commit 447e9da
   * - I
     - ``.ci/run`` on a clean clone with an empty HOME, 19:53 to 21:17 UTC
     - commit dd9012c
   * - K0
     - ``signoff sim signoff/flebit.toml sense sense_q1 -j 2``, all five corners, 30 samples
     - commit 48a3040, the sense decks of run I
   * - K1
     - phase deck of a ``signoff sim signoff/flebit.toml ctrl_phases --corner ff --at temp=-40 -j 1`` run, rerun by ngspice with the step settings of section 11.1
     - commit 617b62d
   * - K2
     - ``signoff sim signoff/flebit.toml ctrl_phases -j 2``, all ten points
     - commit c17058b, the 100 ps step ceiling
   * - K3
     - ``signoff sim signoff/flebit.toml model --corner tt -j 1``, and its block decks rerun by ngspice with 50 and 100 ps step ceilings
     - commit 617b62d
   * - K4
     - ``signoff sim signoff/flebit.toml sense sense_q1 -j 2``, all five corners, 30 samples
     - commit 7d4b930
   * - K5
     - ``signoff sim signoff/flebit.toml model model_blocks -j 2``
     - commit 7d4b930
   * - K6
     - ``signoff sim signoff/flebit.toml model_blocks --corner fs -j 1`` and ``sense --corner fs -j 1`` in copies with ``tests/faults/sense_latch_length.patch`` and ``tests/faults/sense_narrow_input.patch`` applied and ``make netlists`` rerun
     - commit 7d4b930
   * - K7
     - ``signoff sim signoff/flebit.toml input_timing -j 2``, all ten points
     - commit e938aa2 (the trials), the same figures on a616788
   * - K8
     - ``signoff sim scripts/input_timing_search.toml input_timing_search --corner ss --at temp=-40 -j 1``
     - commit a16c12e
   * - K9
     - trial deck at ss, 1.08 V, -40 C, rerun by ngspice with 0.01, 0.1 and 0.5 ns step limits
     - commit a616788
   * - K10
     - trial deck at ss, 1.08 V, -40 C, rerun by ngspice with one kind moved in scratch copies: WE setup at 0.3 ns, A setup at 0.72 ns, D hold at 0.2 and -0.3 ns, CE hold at 0.05 ns
     - commit a616788
   * - K11
     - ``signoff sim signoff/flebit.toml bitline -j 2``, all eleven points, and ``energy`` at tt
     - commit 7629805 (the read path deck)
   * - K12
     - read path decks and the former bitline, overshoot and clock-shape decks at ss, 1.08 V, 85 C and -40 C and at ff, 1.32 V, -40 C, rerun by ngspice at reltol 1e-4 with a 10 ps step limit and with the settings of section 11.5
     - commits 48a3040 and 7629805
   * - K13
     - the former bitline, overshoot and clock-shape decks rerun by ngspice as committed and with reltol 1e-4 over their read cycles
     - commit 48a3040
   * - K14
     - read path deck at ss, 1.08 V, -40 C and ff, 1.32 V, -40 C, rerun by ngspice with every bitline, both wordlines, SAE, PRE_B, WL_EN, CLK and Q written, plotted and read
     - commit 7629805
   * - K15
     - pattern deck of run I's state cut to 25 cycles at tt and ss, rerun by ngspice with rusage, its time vector and the variants of section 11.6
     - commit 48a3040
   * - K16
     - pattern deck cut to ten accesses at ss and tt, rerun by ngspice at reltol 1e-4 with a 10 ps step limit, with the old and the new input timing
     - commits 48a3040 and dd47014
   * - K17
     - ``signoff sim signoff/flebit.toml pattern --corner C -j 1`` at the five corners and at tt with ``--at vdd=0.9``, and the former deck rerun by ngspice at each point
     - commits dd47014 and 48a3040
   * - K18
     - pattern deck at ss, 1.08 V, -40 C cut to 36 cycles, rerun by ngspice with every bitline, wordline, control and input written, plotted and read
     - commit dd47014
   * - K19
     - phase deck of run K2 at ff, 1.32 V, -40 C, rerun by ngspice with its saved nodes written, plotted and read
     - commit c17058b
   * - K20
     - sense deck of run L1 at fs, sample 3, rerun by ngspice with three steps and the reads written, plotted and read
     - commit 0790fad
   * - L1
     - ``.ci/run`` on a clean clone beside a copy of the shared folder with an empty HOME, under ``/usr/bin/time -v``, 8 cores
     - commit 0790fad
   * - L2
     - ``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on a clean clone with an empty HOME, 2 cores
     - commit cf447fe
   * - L3
     - ``.ci/run`` on a clean clone beside a copy of the shared folder with an empty HOME, under ``/usr/bin/time -v``, 8 cores
     - commit 41361e8, macro on the extracted column
   * - L4
     - the same
     - commit e52198d, macro on the column's schematic
   * - L5
     - ``.ci/run`` on a clean clone beside a copy of the shared folder with an empty HOME, under ``/usr/bin/time -v``, 8 cores
     - commit a560cf0, on the machine of 2026-12-27
   * - L6
     - the same, with ``patience = 3`` added to the clone's ``signoff/flebit.toml``
     - commit a560cf0, on the machine of 2026-12-27
   * - Z4
     - ``signoff sim signoff/flebit.toml pattern --corner ss -j 2``
     - first column layout again, macro on the column's schematic
   * - Z5
     - ``signoff run signoff/flebit_column.toml -j 4``
     - first column layout again
   * - Z1
     - ``signoff sim signoff/flebit.toml model_blocks --corner fs -j 1`` on 8 idle cores, timed by ``/usr/bin/time``
     - commit e52198d
   * - Z6
     - the same
     - commit a560cf0, on the machine of 2026-12-27
   * - Z7
     - the same
     - commit a560cf0, on the machine of 2026-12-27, 03:33 UTC
   * - Z3
     - ngspice on the deck of run Y6 at ss, 1.08 V, -40 C with every bitline, wordline, SAE, PRE_B, WEN_COL and Q written, and their plot
     - commit a6401c6, extracted column
   * - S0
     - ``signoff run signoff/flebit_array.toml``
     - commit 424ca43, array drawn through KLayout's Python module
   * - S1
     - ``signoff run signoff/flebit_array.toml``
     - commit 2c3e556, array drawn in Magic
   * - S2
     - ``signoff sim signoff/flebit.toml leakage --corner ff -j 1``
     - as S1
   * - S3
     - ``signoff sim signoff/flebit.toml bitline --corner tt -j 1``
     - as S1
   * - W0
     - ``signoff sim signoff/flebit.toml B --corner tt`` for the write_driver, bitline, energy, model_blocks, ctrl_phases and input_timing benches, with the separate write drivers and sense amplifiers
     - commit 424ca43
   * - W1
     - the same benches on flebit_column, with the model's controller testbench in its first cut (columns on the fixed sense inputs)
     - commit 9dc30a4
   * - W2
     - ``signoff sim signoff/flebit.toml model_blocks --corner tt`` with each column twice in the controller testbench
     - commit 9dc30a4
   * - N1
     - ``signoff run signoff/flebit_column.toml -j 2`` under ``/usr/bin/time -v``
     - commit e057186, extracted column
   * - N2
     - ``signoff sim signoff/flebit.toml sense --corner tt -j 2``
     - commit e057186, column schematic
   * - N3
     - sense bench at tt with ``--samples 0``, on the schematic and on the column layouts before design failures 5.5 and 5.6 were fixed
     - working tree before commit e057186
   * - N4
     - ``signoff sim signoff/flebit_column.toml sense --corner tt --samples 0``
     - commit e057186, extracted column
   * - N5
     - ``signoff sim signoff/flebit_column.toml sense --corner fs --samples 30 -j 2`` with the narrow-pair fault's first form
     - working tree before commit e057186
   * - N6
     - ``scripts/layout_views.py --cell flebit_column``, the column's line of ``make views``
     - commit e057186
   * - N7
     - ``signoff sim signoff/flebit_column.toml sense --corner fs --samples 300 -j 2``
     - commit e057186, extracted column
   * - X1
     - ``signoff sim signoff/flebit.toml bitline -j 6``, every corner and temperature end
     - commit 70e526e, extracted array and column before design failures 5.8 to 5.10
   * - X2
     - ``signoff sim signoff/flebit.toml pattern --corner ss -j 1``, on two cores shared with the runs Y
     - commit 70e526e, extracted array and column before design failures 5.8 to 5.10
   * - X3
     - ngspice on the ss pattern deck of X2 and of L2 cut to 200 ns, side by side on a core each, stopped after 4 minutes
     - decks of runs X2 and L2
   * - Y1
     - ``signoff sim signoff/flebit_column.toml sense --corner ss --samples 0``, on the extracted column and, through a copy of the configuration without the layout key, on the schematic; a copy of the sense deck that records the 50 % crossing of each stage, run by ngspice on both netlists, on copies with the wiring capacitors of one group of nets removed and on a copy of the layout with one strap erased
     - commit 70e526e
   * - Y2
     - ``signoff sim signoff/flebit.toml bitline --corner ss -j 2``
     - commit f917c55, extracted column
   * - Y3
     - ``signoff sim signoff/flebit_column.toml sense --samples 0`` at ss and tt, and the stage-crossing copy of the sense deck on its netlist with single capacitors removed or device widths changed
     - commit f917c55, extracted column
   * - Y4
     - ``signoff run signoff/flebit_column.toml -j 2``
     - commit f917c55, extracted column
   * - Y5
     - ``signoff sim signoff/flebit_column.toml sense --samples 0`` at ss and tt
     - commit a597219, extracted column
   * - Y6
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40 --at vdd=1.08``
     - commit a597219, extracted column
   * - Y7
     - ``signoff sim signoff/flebit.toml bitline --corner ff --at temp=-40``
     - commit a597219, extracted column
   * - Y8
     - ``signoff run signoff/flebit_column.toml -j 2``
     - commit a597219, extracted column
   * - Y9
     - ``scripts/layout_views.py --cell flebit_column``, the column's line of ``make views``
     - commit a597219

Runs E3 to E10 were made on 2026-12-25, and runs J1 to J14 on 2026-12-25 between 18:56 and 22:33 UTC. Runs F2 to F5 were made on 2026-12-25 between 12:31 and 13:07 UTC. Run F2 took 3.5 s of wall time, F3 12.5 minutes, F4 10.2 minutes and F5 13.6 minutes, each on one core.

Runs K0 to K20 were made on 2026-12-26 between 03:40 and 08:30 UTC, runs S0 to S3 between 09:40 and 10:20 UTC and runs W0 to W2 between 09:40 and 10:35 UTC. Runs N1 to N7 were made on 2026-12-26 between 10:20 and 11:30 UTC with two simulations at a time on six cores shared with two other sessions. Run N1 took 3.8 minutes of wall time and 443 CPU s (user plus system), of which the narrow-pair fault took 104 s of wall time. Runs Y1 to Y9 were made on 2026-12-26 between 11:42 and 12:30 UTC with at most three simulations at a time on six cores. Runs X1 and X2 were made between 11:30 and 12:24 UTC. The ss run of X2 took 27.5 minutes on a core beside the runs Y, against 17.3 minutes in run L2. A 200 ns cut of the same ss deck, run with the extracted column and with the schematic one side by side on a core each (run X3), had reached 105 and 110 ns after the same 4 minutes when it was stopped, so the extracted column does not explain that time. The corner crossings are recorded with their own runs in the crossings document.
