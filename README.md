# flebit

flebit is a 256-bit synchronous single-port 6T SRAM macro (16 words of 16 bits) on IHP SG13G2, built for the scratchpad of a low-power microcontroller. It writes and reads in one 10 ns cycle at 100 MHz from 1.08 to 1.32 V and -40 to 85 C, with no trim. Cell margins are signed off as mean minus three sigma of mismatch at 1.08 V on every process corner and at both temperature ends.

The datasheet, `doc/datasheet.rst`, gives the pins, function, timing, power, margins and area of the macro, with the run that made each figure, and its curves.

## 1 Block diagram

The rising clock edge registers the inputs, releases precharge and opens the selected wordline. The falling edge closes the wordline and fires the sense amplifiers with a short SAE pulse, which ends only after precharge is back on, so that their reset cannot lift the floating bitlines above the supply. There is no column multiplexing, so each of the 16 columns has its own precharge, write driver and sense amplifier.

```
            CLK RST_N CE WE A[3:0] D[15:0]
                      |
              +---------------+  A_R[3:0]  +-----------------+ WL[15:0]
              |  flebit_ctrl  |----------->|  flebit_decoder |--------+
              |  (sg13g2 std  |  WL_EN     |  2 predecoders  |        |
              |   cells)      |----------->|  16 row drivers |        v
              +---------------+            +-----------------+  +------------------+
                |   |   |   |  PRE_B                            |  flebit_array    |
                |   |   |   +---------------------------------->|  precharge row   |
                |   |   |                                       |  16 x 16 6T cells|
                |   |   | D_R[15:0], WEN_COL                    +------------------+
                |   |   +--------> 16 x flebit_write_driver ------> BL/BLB[15:0]
                |   | SAE                                              |
                |   +------------> 16 x flebit_sense_amp <-------------+
                |                          |
                +--- RST_N                 v
                                        Q[15:0]
```

## 2 Results

The table gives the specification's rows and the project's own rows as they stood after run I, a run of `.ci/run` on a clean clone of commit dd9012c with an empty HOME, made on 2026-12-25 (exit status 0, SIGNOFF PASS on `signoff/flebit_array.toml` and on `signoff/flebit.toml`, 5026 s of wall time on 8 cores). Run H, the same on commit 447e9da, gave the same figure for every row but the phase rows, which moved by at most 2.2 ps with the 10 ps step limit of the phase testbench, and the input timing rows, which moved by less than 0.1 ps when that testbench left the array out and released RST_N earlier (section 9). Run C was the same on commit b90d3be, before the routed controller, the model, the flow, the reset test and the input timing testbench. "Worst" is the worst value over the row's corners, temperatures and samples. The whole-macro rows simulate the array extracted from its layout and the routed controller with its extracted wire loads, with the other blocks as schematics, and are marked "extracted array". The cell, sense and write-driver rows simulate schematics alone, and the phase rows the routed controller with estimated loads for the blocks it drives. The input timing rows simulate the routed controller with the schematics of the blocks that load it (section 8).

| Row | Limit | Worst | Where | Status (run I) |
|---|---|---|---|---|
| function_typical, pattern errors | 0 bits | 0 | tt | met, extracted array |
| function_corners, pattern errors | 0 bits | 0 | all five corners | met, extracted array |
| bitline_split, 100 mV split on row 15 | at most 3 ns | 2.01 ns | ss, 1.08 V, 85 C | met, extracted array |
| sense_offset, sigma of 30 samples | at most 15 mV | 11.8 mV | fs | met, schematic |
| read_snm, mean - 3 sigma of 30 samples | at least 60 mV | 109.5 mV | ff, 1.08 V, 85 C | met, schematic |
| write_margin, mean - 3 sigma of 30 samples | at least 120 mV | 212.6 mV | sf, 1.08 V, -40 C | met, schematic |
| standby_leakage, array and precharge row | at most 1 uA | 0.414 uA | ff, 1.32 V, 85 C | met, extracted array |
| read_energy, whole macro per read | at most 2 pJ | 1.834 pJ | tt | met, extracted array |
| model_agreement, falling CLK to Q, model against transistors | at most 15 % | 0.84 % | tt | met, extracted array |
| logic_bench, failed checks of the testbench around the model | 0 | 0 of 128 | tt | met, model |
| logic_reset, controller outputs unknown after reset | 0 | 0 | RTL and synthesised netlist | met, Icarus |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.079 ns, 0.058 ns | slow and fast Liberty, 5 % derate | met, routed controller |
| flow_violations, detailed route | 0 | 0 | | met, routed controller |
| function_low_voltage (stretch) | 0 bits | 0 | tt, 0.9 V | met, extracted array |
| bitline_split_typical (stretch) | at most 2 ns | 1.28 ns | tt | met, extracted array |
| bitline_restore (own), precharge residue at a read edge | at most 10 mV | 0.0004 mV | ss, 1.08 V, 85 C | met, extracted array |
| bitline_overshoot (own), bitlines above VDD before the wordline opens | at most 100 mV | 35.4 mV | ff, -40 C | met, extracted array |
| sense_reset_kick (own), bitlines above VDD from the falling edge to the next rising edge | at most 100 mV | 46.9 mV | ff, -40 C | met, extracted array |
| clock_to_q (own), falling CLK to the slowest Q at 50 % | at most 1.5 ns | 1.233 ns | ss, 1.08 V, 85 C | met, extracted array |
| phase_sense_decided (own), StrongARM decided before precharge turns on | at least 0.2 ns | 0.288 ns | ff, -40 C | met, extracted array |
| clock_shape (own), read errors with CLK 4 ns high and 4 ns low | 0 bits | 0 | all corners, both ends | met, extracted array |
| input_setup (own), A, D, WE and CE | at most 0.7 ns | 0.642 ns (WE) | ss, -40 C (0.641 ns at 85 C) | met, routed controller with its loads |
| input_hold (own), A, D, WE and CE | at most 0.5 ns | 0.272 ns (CE) | ff, -40 C and 85 C | met, routed controller with its loads |
| sense_offset_q1 (own), sigma after a Q = 1 decision | at most 15 mV | 11.9 mV | fs | met, schematic |
| write_driver_flips (own), missed writes of a mismatched cell | 0 | 0 | sf and ss, 1.08 V, both ends, 30 samples | met, schematic |
| model_sense_offset (own), offset without mismatch | within 10 mV | -1.08 mV | tt (-0.86 mV at fs) | met, schematic |
| phase_precharge_off (own) | at least 0.2 ns | 0.51 ns | ff, -40 C | met, routed controller |
| phase_address (own) | at least 0.2 ns | 0.24 ns | ff, -40 C | met, routed controller |
| phase_wordline_off (own) | at least 0.2 ns | 0.43 ns | ff, -40 C | met, routed controller |
| phase_sense_reset (own), precharge on before SAE falls | at least 0.1 ns | 0.22 ns | ff, -40 C | met, routed controller |
| phase_sense_settled (own), SAE low before the next rising edge | at least 0.2 ns | 3.00 ns | ss, 85 C | met, routed controller |
| phase_sae_on_write, phase_write_on_read, phase_reset, phase_idle, phase_registers (own) | 0 | 0 | all corners, both ends | met, routed controller |
| reset_values (own), outputs at the wrong level in and after reset | 0 | 0 | RTL and synthesised netlist | met, Icarus |
| flow_phase_chain (own), phase gates and delay cells changed by the flow | 0 | 0 | | met, routed controller |
| array_standby_leakage (array configuration) | at most 1 uA | 0.414 uA | ff, 1.32 V, 85 C | met, extracted |
| latchup_tie_distance (own, array configuration), LU.b | at most 20 um | 12.5 um | drawn array | met |
| wide_metal_spacing (own, array configuration) | 0 places | 0 | drawn array | met |

signoff reports every whole-macro row as "met on the schematic" because the decoder, write drivers and sense amplifiers have no layout. The four planted faults, each a patch applied to a copy, were run in run I: the dropped substrate-tie contacts of `tests/faults/layout_dropped_tie.patch` (LVS), the narrowed sense input pair of `tests/faults/sense_narrow_input.patch` (sense_offset), the sense latch NMOS left at 0.13 um of `tests/faults/sense_latch_length.patch` (model_sense_offset) and the data register without its reset of `tests/faults/ctrl_data_no_reset.patch` (logic_reset). Each was caught: LVS failed on the array, sense_offset rose to 20.4 to 23.0 mV sigma at the five corners, the latch offset reached -89.3 mV at tt and -91.6 mV at fs, and 16 controller outputs were unknown after reset (731 s for the three faults of the macro in run I, 2030 s in run H). The energy testbench also prints the idle current of the whole macro after one idle cycle with the clock stopped low: 0.048 uA at tt in runs H and I, and the energy of a write, 2.485 pJ.

In the bitline testbench at ss, 1.08 V and -40 C (run D10), the StrongARM decides 0.31 ns after SAE rises and precharge turns back on 0.76 ns after it. In the overshoot testbench at ff, 1.32 V and -40 C (run D14, waveforms written and read for every bitline, SAE, PRE_B and both wordlines), the bitlines rise at most 35.7 mV above VDD between the rising edge and the wordline's rise, and 46.7 mV when the sense amplifiers reset under precharge, down from 105.5 mV before their reset PMOS were made weak (run D13, design failure 2.7). The largest excursion anywhere in that run is 67.5 mV, at the wordline's rise in the first write after idle, a window that neither own row judges. The discharged bitline of a read dips to -145 mV for about 0.3 ns when SAE rises and precharge turns back on, well short of the forward bias at which the access devices' junctions would conduct. The undriven bitline of a write sits about 0.27 V below VDD while the wordline is open.

With the routed controller, the waveforms of the overshoot testbench at ff, 1.32 V and -40 C (run J10), the clock-shape testbench at ss, 1.08 V and 85 C (run J11) and the energy testbench at tt (run J12) were written and read: every bitline, wordline and Q, SAE, PRE_B, WL_EN, WEN_COL, CE, WE and RST_N, over reads after reads and reads after writes. SAE pulses only after the falling edge of a read and WEN_COL only in a write; one wordline opens in each access and none under reset or in the idle cycle; Q changes only after a read's SAE. Every read discharges one bitline of each column close to 0 V before the wordline closes, at tt as well, which is where the array's share of the read energy goes. The largest excursion above VDD anywhere is 67 mV in J10 (35 mV in the window that bitline_overshoot judges), 65 mV in J11 and 68 mV in J12, each at a precharge or wordline edge, and the discharged bitlines dip to -141, -105 and -124 mV for a moment when a read's SAE rises. The phase testbench at ff and -40 C (run J7) and the input timing testbench at ss and 85 C (runs J8 and J9) were read in the same way. The pattern testbench at ss, 1.08 V and -40 C (run J13) went through its 96 accesses with 0 errors counted again, the read bitline of each column discharged close to 0 V in every read there too; its bitlines rise at most 71 mV above VDD and dip to -105 mV, and SAE rises 48 mV above VDD for a moment while the sense amplifiers resolve. The waveforms of March C- were not written.

The input_setup and input_hold rows come from the input timing testbench, which clocks the routed controller twice from reset and moves the inputs under test towards the second rising edge. Every input is captured inside the controller and every node that the search judges is a controller output, so the testbench simulates the controller with the blocks that load its outputs in the macro: the decoder, the write drivers, the sense amplifiers and the array's precharge row, as schematics. The 256 cells and the array's wire capacitors are left out; each bitline carries 17 fF (the column capacitance that the model bench measured at tt in run H), each wordline 10 fF, and the sense amplifiers read a fixed 100 mV split from ideal sources. RST_N rises 2.5 ns ahead of the first edge, as in the whole-macro decks; until run J8 it rose 1.0 ns ahead, and at ss and 85 C the read and write registers then stayed in reset through the first edge, a cycle that no search judges (design failure 4.12). Runs D22 to D28 and run H simulated the whole macro with the extracted array. At ss, 1.08 V and 85 C the present testbench passed and failed the same trials as run H, and its figures agree with run H's within 0.2 ps (run J4). A trial fails when a register or phase output has the wrong level 4.6 ns after the edge, changes where it should not, or crosses more than 1.1 times later than with the input 1.0 ns from the edge, and when SAE misses the pulse of a read or pulses on another access. Each search runs its inputs at 1.0 ns first and then bisects a window below it, 0 to 0.8 ns for setup and -0.1 to 0.7 ns for hold. The address and data search takes three bisections (0.1 ns), the CE and WE setup searches take two (0.2 ns), and the CE and WE hold searches take one, a single trial at 0.3 ns. A figure is the time between the VDD/2 crossings of the input and of CLK at their pins on the closest passing trial, so it lies at or above the input's true edge. The table gives the figures of runs D23 (ss, -40 C) and D24 (ff, -40 C), and of run D22, a search in 0.094 ns steps from -0.5 to 1.0 ns at ss and -40 C, for comparison (ns).

| Input | Setup D22 | Setup D23 | Setup D24 | Hold D22 | Hold D23 | Hold D24 |
|---|---|---|---|---|---|---|
| A | 0.295 | 0.245 | 0.146 | 0.018 | 0.055 | 0.054 |
| D | -0.080 | 0.144 | 0.146 | 0.299 | 0.356 | 0.154 |
| WE | 0.479 | 0.441 | 0.241 | -0.072 | 0.259 | 0.259 |
| CE | 0.478 | 0.440 | 0.240 | -0.071 | 0.260 | 0.260 |

For every source, the interval between the closest passing trial and the failing trial below it in D23 overlaps that of D22, so where D23 gives the smaller figure its grid has a passing trial closer to the same edge. The D setup and the CE and WE hold of D23 and D24 are those of the lowest trial of their windows. Runs D27 (ss, 85 C) and D28 (sf, -40 C) gave the same worst setup, 0.441 ns for WE, and worst holds of 0.355 ns and 0.260 ns. The datasheet states 1.0 ns of setup and 0.75 ns of hold for every input, 0.56 ns and 0.39 ns above the worst figures of these runs, both at ss. Outside CI, tt, fs, ff at 85 C and sf at 85 C were not run.

The waveforms of the two worst searches at ss and -40 C were written and read (run D25). WE reaches the controller's data clock gate through an AND gate and a transparent-low latch, which together take about 0.47 ns at this corner. With WE 0.44 ns ahead of CLK the latch output rises 0.03 ns after CLK, the data clock 0.35 ns after it instead of 0.31 ns, and the data registers cross 0.67 ns after CLK instead of 0.63 ns, 7 % late. With WE 0.39 ns ahead they cross 0.72 ns after CLK, 15 % late, and the trial fails. The data hold is set by the same gated clock, which rises 0.30 ns after CLK. A data input that falls 0.31 ns after CLK is still captured, and one that falls 0.26 ns after it is not, so the register keeps its old value. Both edges come from the circuit and not from the measurement: the crossings move steadily with the trial, and the data register misses outright at the hold edge.

March C- on transistors is kept out of CI and run by `make march` at tt: with all-0 and all-1 words it writes and reads every word of the whole macro with the extracted array and the routed controller, and counts the wrong bits of every read and of every cell at the end. The run on commit 447e9da (run D29) gave 0 errors in 60 minutes of wall time on one core, while CI ran on the other cores. An earlier run on commit c175759 (run D26) was stopped after 45 minutes without a result.

Every item still open is listed in `signoff/pending`, which CI prints.

## 3 Read energy by block

Each whole-macro testbench feeds the controller, the decoder with its wordline drivers, the array with its precharge row, the write drivers and the sense amplifiers (with their Q loads) from supply sources of their own, and the energy testbench prints the read energy drawn from each. The table gives the split at tt on the extracted array.

| Branch | Run D4 (pJ) | Run D7 (pJ) | Run B (pJ) | Run D17 (pJ) | Run H (pJ) |
|---|---|---|---|---|---|
| Controller (PRE_B, WL_EN and SAE drivers) | 0.570 | 0.563 | 0.563 | 0.554 | 0.599 |
| Decoder and wordlines | 0.068 | 0.068 | 0.068 | 0.068 | 0.068 |
| Array and precharge | 0.440 | 0.431 | 0.431 | 0.427 | 0.426 |
| Write drivers | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| Sense amplifiers and Q loads | 0.844 | 0.748 | 0.748 | 0.744 | 0.741 |
| Read, total | 1.921 | 1.810 | 1.810 | 1.793 | 1.834 |

Run D4 has the sense amplifier of the first landing and run D7 the resized one, both with the pulsed SAE. Run D17 has the weak reset PMOS of design failure 2.7, and run C gave the same figures. Run H has the routed controller, whose input and output buffers and wire loads add 0.045 pJ to the controller's share. The sense path and the controller, which drives PRE_B and SAE, take two thirds of a read. The bitlines swing rail to rail within 0.75 ns of the wordline's rise at tt and the wordline stays open until the falling edge, which costs the array branch about 0.43 pJ. The aim of about 1.6 pJ was not reached. Three changes were tried for it: the resized sense amplifier (kept, design failure 2.6), a wordline pulse of four delay cells (2.024 pJ, run D18, design failure 3.4) and an input pair at 3 um (1.717 pJ with 14.4 mV of offset sigma at fs, run D19, design failure 2.6).

## 4 Margins at 300 samples

`make margins300` runs the three margin rows with 300 mismatch samples, outside CI. The table gives each row at its worst corner.

| Row | Worst corner | Mean | Sigma | Mean - 3 sigma | Limit | Run |
|---|---|---|---|---|---|---|
| read_snm | ff, 1.08 V, 85 C | 144.5 mV | 13.2 mV | 104.9 mV | at least 60 mV | M1 |
| write_margin | sf, 1.08 V, -40 C | 295.3 mV | 26.2 mV | 216.8 mV | at least 120 mV | M2 |
| sense_offset | fs | -0.63 mV | 11.08 mV | -33.9 mV | sigma at most 15 mV | M5 |
| sense_offset_q1 | fs | 0.74 mV | 11.11 mV | -32.6 mV | sigma at most 15 mV | M5 |

The two offset rows judge sigma alone. The 300-sample runs of every other corner (run M6) gave smaller sigmas: 10.39 and 10.50 mV at tt, 9.22 and 9.26 mV at ss, 10.65 and 10.86 mV at ff, 9.29 and 9.33 mV at sf, for sense_offset and sense_offset_q1. M5 and M6 together are the sense part of `make margins300`, run as two commands when both searches were one bench (the search after Q = 1 is now the sense_q1 bench, a third command of that target), on the sense amplifier with the weak reset PMOS of design failure 2.7. With the reset PMOS before that change, the same runs (M3 and M4) gave 10.74 and 10.82 mV at fs, and 0.2 to 0.3 mV less at the other corners.

## 5 Layout

The array is drawn by `scripts/draw_array.py` (KLayout's Python module) and written to `build/layout/flebit_array.gds` by `make layout`. The bitcell's right half is its left half turned by 180 degrees, so both halves match. Columns are mirrored in x and rows in y, sharing the bitline, supply and wordline contacts with their neighbours. A tap row with substrate and well ties runs below row 0 and above row 15, and the precharge and equalize row sits at the top. Bitlines and supplies run vertically on Metal3 and the wordlines horizontally on Metal2, and every port is labelled on its metal in the top cell. `make views` writes the two pictures below.

| Cell | Size | Area |
|---|---|---|
| flebit_bitcell | 3.28 x 1.50 um | 4.92 um2 |
| flebit_array (cells, two tap rows, precharge row) | 53.1 x 29.4 um | 1561.1 um2 |

![Drawn array](doc/flebit_array.png)

![One bitcell](doc/flebit_bitcell.png)

`signoff/flebit_array.toml` judges the drawn array alone: the kit's DRC deck, an LVS match against the schematic of the half cell, precharge cell, bitcell and array, the standby leakage row on the extracted netlist, and two rules measured by the project's own script (`scripts/layout_rules.py`): the largest distance from any N+ area outside a well to a substrate tie (LU.b) and the wide-metal spacings, which the kit's deck checks only in part. `signoff/flebit.toml` simulates the extracted array in every whole-macro testbench. In run C, as in run B, the array had zero DRC errors, matched in LVS, carried 707.7 fF of extracted wiring (the sum of the extracted capacitors in the run's netlist), and met its rows with 0.414 uA of standby leakage, 12.5 um to the farthest substrate tie and no wide-metal spacing violation (SIGNOFF PASS).

## 6 Routed controller

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2). Its settings, constraints and Tcl hooks are in `flow/flebit_ctrl/`, and `python3 -m flebit.flow` runs the flow in `build/flow/orfs` and judges its result. The clock phases are kept as synthesised. The nets between the phase gates and delay cells are marked do-not-touch from the floorplan on, CLK feeds the phase gates and the six registers clocked every cycle directly, and the data clock is split by hand into two leaf buffers ahead of the tree builder, which then builds nothing (design failures 3.5 and 3.8). The flow's hold repair puts one delay cell on each D input, because the data register is clocked late through its clock gate.

The script times the routed database with the flow's extracted SPEF at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, and compares each phase gate and delay cell and its connections with the flow's own synthesised netlist. A latch that borrows is judged by what is left of its largest borrow (design failure 3.7). It printed the figures below in run F1 and again in run F2.

| Figure | Value | Where |
|---|---|---|
| flow.setup_slack_ns | 0.0787 | D_R[12], slow corner |
| flow.hold_slack_ns | 0.0582 | u_data_gate_and, fast corner |
| flow.route_violations | 0 | detailed route and antenna check |
| flow.phase_chain_changes | 0 | 15 phase gates and delay cells |

`make flow`, part of `make all`, runs the same script as `python3 -m flebit.flow spice` and writes `build/flow/flebit_ctrl_routed.spice`. This subcircuit has the port order of `build/ctrl/flebit_ctrl.spice`, every routed cell but the fill cells with its pins in the kit's order, and one capacitor from each net to VSS that holds the net's extracted wire capacitance, coupling included. Both commands reuse the flow's result while the RTL and `flow/flebit_ctrl/` are unchanged (their digest is kept in `build/flow/orfs.inputs`), so CI runs the flow once, in `make all`. The flow took 45 s on 2 cores in run F1 and 119 s in the `make -j2 all` ahead of run F2, on a machine shared with other jobs. Run F2 reused that result, as its log states, and took 3.5 s of wall time for the timing and the netlist checks. A second flow run from the same inputs gave the same netlist (run F1).

The routed controller holds 84 cells and 667 fill cells. The cells take 1872 um2 of a 4226 um2 core (44 % utilisation) on a 10255 um2 die, as the flow's final report gives them for the result of run F2.

The flow's final report counts one max-fanout violation, at the CLK port, which drives 11 loads as in the synthesised netlist (design failure 3.8, runs F1 and F2).

The phase testbench was run at tt on a copy of its deck that includes the routed netlist in place of the synthesised one (run F3), and on the deck as committed (run F4). The routed netlist has the same `.subckt flebit_ctrl` ports in the same order and simulates without error. The table below compares the two runs. With the extracted wire loads WL_EN rises about 0.04 ns later, so the address and precharge margins grow although A_R is valid about 0.02 ns later. Every count row is 0 on both netlists.

| Row | Limit | Synthesised, -40 C | Routed, -40 C | Synthesised, 85 C | Routed, 85 C |
|---|---|---|---|---|---|
| phase_precharge_off | at least 0.2 ns | 0.657 ns | 0.675 ns | 0.801 ns | 0.821 ns |
| phase_address | at least 0.2 ns | 0.263 ns | 0.273 ns | 0.388 ns | 0.401 ns |
| phase_wordline_off | at least 0.2 ns | 0.540 ns | 0.547 ns | 0.689 ns | 0.696 ns |
| phase_sense_reset | at least 0.1 ns | 0.288 ns | 0.287 ns | 0.359 ns | 0.358 ns |
| phase_sense_settled | at least 0.2 ns | 3.832 ns | 3.805 ns | 3.598 ns | 3.570 ns |

At ff and -40 C, where the controller-only rows of run C have their smallest margins, the routed netlist gave 0.506 ns for phase_precharge_off, 0.241 ns for phase_address, 0.431 ns for phase_wordline_off and 0.222 ns for phase_sense_reset, with every count row at 0 (run F5). Since commit d3f7ef4 every whole-macro testbench, the phase testbench and the model bench include the routed netlist, so the phase rows of section 2 are judged on it at every corner and both temperature ends. With the routed controller, the bitline split at ss and 1.08 V grew from 1.79 to 1.85 ns at -40 C and from 1.93 to 2.01 ns at 85 C, and falling CLK to Q from 1.21 to 1.23 ns at -40 C and from 1.20 to 1.23 ns at 85 C (runs E3, E5 and E9).

## 7 Real-number model

The real-number model in `rtl/model/` stands for the macro in SystemVerilog, with one file for each block. The controller is the real RTL (`rtl/flebit_ctrl.sv`) on the kit's Verilog cells, and its gate delays are annotated from an SDF file. Bitline voltages are `real`. Each column integrates dV/dt = -I/C on BL and BLB in 5 ps steps while precharge is off, where I is the read current of the open cells on the side of their 0 node plus the write driver's current on the side that it pulls low, both tabled over the bitline level, and C is the bitline capacitance tabled the same way. Precharge holds both lines at VDD. An open cell is written when the bitline on the side of its 1 node falls below the cell's trip point. At the rising edge of SAE the sense amplifier compares BL - BLB with its offset, and Q follows after the resolution delay tabled over the overdrive beyond the offset. Each wordline follows WL_EN by the rise and fall delays of the decoder with its wordline load.

No parameter is typed in. The model bench (`python3 -m flebit.model`, bench `model` in `signoff/flebit.toml`) simulates the blocks at the corner being judged through the kit header and the netlists that signoff supplies, with the array extracted from its layout, and writes `flebit_model_params.svh` and `flebit_ctrl.sdf` into its run folder. The table lists where each parameter comes from and its value in run P1.

| Parameter | Testbench | Value at tt (run P1) |
|---|---|---|
| Bitline capacitance | column 0 of the extracted array with its sense amplifier and write driver, discharged by 10 uA | 16.9 to 17.2 fF |
| Wordline rise and fall after WL_EN | controller and decoder with the measured wordline and bitline loads | 0.240 and 0.248 ns |
| Cell read current | one bitcell, bitline swept down with the wordline open | 53.4 uA at 0.95 VDD, 20.0 uA at 0.1 VDD |
| Write driver current | one write driver, bitline swept down | 456 uA at 0.95 VDD, 163 uA at 0.1 VDD |
| Write trip point | bitcell holding 1 on the swept side, both sides | 447 mV |
| Sense offset | sense amplifier on the bitline load, 15 more on the SAE buffer, bisection over BL - BLB with the higher input at VDD | -1.08 mV |
| SAE to Q | the same, at overdrives of 20 mV to the full supply beyond the offset | 0.574 to 0.467 ns (Q rising) |
| Controller gate delays | the controller with its real decoder, precharge row, write drivers and sense amplifiers | 15 instances, rise and fall |

The same bench then reads row 15 from a checkerboard once in the model (`benches/flebit_model_read_tb.sv`, Icarus) and once on the whole macro with the extracted array, its storage nodes set by `.ic` under their extracted names (xarray.xr0c0_q). It prints clock to data from the falling CLK edge to the slowest Q at 50 %, for both, and their difference as `model.clock_to_data_error_pct`. The controller netlist of the transistor read and of the controller testbench is named once, as `CONTROLLER_NETLIST` in `flebit/model.py`, and is the routed controller with its wire loads (section 6).

`make model-typical` runs the bench at tt and keeps its two parameter files in `rtl/model/typical/`, which name the run folder that made them. The files in the repository come from run P5, on the routed controller. The logic testbench (`benches/flebit_model_tb.sv`, bench `logic`, `make logic`) drives the model with those files. It writes and reads back the checkerboard, its inverse and the address-in-data pattern on all 16 words, then runs March C- with all-0 and all-1 words, checks each of the 128 reads just before the next rising edge and prints `logic.failures`.

The table gives the figures of the model runs. Runs P1 and P2 simulated the synthesised controller, and runs P5 and P6 the routed one.

| Figure | Model | Transistors | Row | Run |
|---|---|---|---|---|
| Clock to data, falling CLK to Q at 50 %, tt | 0.737 ns | 0.733 ns, extracted array | model_agreement, 0.55 % (at most 15 %), met | P1 |
| Access time, rising CLK to Q at 50 %, tt | 5.737 ns | 5.733 ns, extracted array | printed only | P1 |
| Bitline split of 100 mV on row 15, from rising CLK, tt | 1.185 ns | | printed only | P1 |
| Sense offset without mismatch, tt | -1.08 mV | | model_sense_offset (own), within 10 mV, met | P1 |
| Failed reads of the logic testbench, 128 checked | 0 | | logic_bench, met | P2 |
| Clock to data, falling CLK to Q at 50 %, tt, routed controller | 0.757 ns | 0.751 ns, extracted array | model_agreement, 0.84 %, met | P5 |
| Bitline split of 100 mV on row 15, from rising CLK, tt, routed controller | 1.211 ns | | printed only | P5 |
| Failed reads of the logic testbench, 128 checked, parameters of P5 | 0 | | logic_bench, met | P6 |

The model gives clock to data and access time only. It has no setup or hold times at the inputs, because Icarus does not support the timing checks of the kit's Verilog cells, and no minimum clock low, because precharge restores its bitlines at once. Nor does it give a minimum clock high, since the read testbench keeps the 10 ns period and no run shortens the high phase.

The own row model_sense_offset holds the sense amplifier's offset without mismatch within 10 mV at tt and at fs, where the offset sigma is largest, because the sense offset rows judge the sigma about the mean and would pass an amplifier drawn unbalanced. The planted fault `tests/faults/sense_latch_length.patch` leaves one NMOS of the cross-coupled latch at the default length of 0.13 um. In the model bench of a copy with that slip, the offset was -89.3 mV at tt (run P3), -117.8 mV at ss and -85.1 mV at ff (run P4), and the row failed at all three.

| Run | Command | State |
|---|---|---|
| P1 | `signoff sim signoff/flebit.toml model --corner tt --out build/signoff/model_tt -j 1` | commit 53c73e2, 9 min 35 s of wall time on one core of a shared machine |
| P2 | `signoff sim signoff/flebit.toml logic --out build/signoff/logic -j 1` | commit 933bc38, with the parameter files of P1 in `rtl/model/typical/`, 52 s |
| P3 | `signoff sim signoff/flebit.toml model --corner tt --out build/signoff/fault_latch_tt -j 1` | a copy of commit 53c73e2 with `tests/faults/sense_latch_length.patch` applied and `make netlists` rerun, 10 min 5 s |
| P4 | `signoff sim signoff/flebit.toml model --corner ss,ff --out build/signoff/fault_latch_ss_ff -j 2` | the copy of P3, 17 min 12 s of wall time on two cores of a shared machine |
| P5 | `make model-typical`, which runs `signoff sim signoff/flebit.toml model --corner tt --out build/signoff/model_typical` and keeps its parameter files | commit d3f7ef4, routed controller |
| P6 | `signoff sim signoff/flebit.toml logic --out build/signoff/logic_p6 -j 1` | as P5, with the parameter files of P5, 30 s |

Runs P1 to P6 were made on 2026-12-25. P1 gave the same figures and the same parameter files as an earlier run of the bench on commit 05f7f6e.

## 8 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout with a Python that has its module (`$PYTHON_EXE`), Python 3 with pip, and the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

`make` builds every netlist, deck, the array layout and the routed controller from source, `make sim` runs the pattern testbench at the typical corner, and `make test` runs the Python tests and then `signoff run` on `signoff/flebit_array.toml` and `signoff/flebit.toml`. `make views` draws the layout pictures and `make crossings` repeats the corner crossings. `make margins300` runs the margin rows with 300 mismatch samples, outside CI. CI runs `.ci/run`, which installs the Python packages (and the klayout module where `$PYTHON_EXE` lacks it), checks that the committed generated files (array and top-level netlists and whole-macro decks) equal their generators' output, prints the pending list and calls `make test`.

## 9 Run time

In run C the five pattern runs at tt, ss, ff, sf and fs started together and took 16 to 18 minutes of wall time each (07:32 to 07:49 to 07:51), and the run at 0.9 V, which started when a core came free, took 13 minutes. Each ran on one core while eight simulations ran together, so its wall time is close to its CPU time. With the extracted array and the former 0.1 ns step limit, the run at tt had taken 23 minutes (run D6). The step limit is now 0.3 ns, which took 14 % off a bitline run and changed its split by 1 ps against 0.1 ns, both 24 ps from a run with a 10 ps step at reltol 1e-4 (run D8). The run limit is 30 minutes, 1.5 times the slowest run at 20 minutes.

The input timing testbench makes 24 runs. On the whole macro they took about 37 s each, and the search at ss and 85 C took about 21 minutes in run H; on the controller with its loads the same search took 7 minutes (run J4). A search with the same rows in 45 runs (run D22) took 29 minutes of wall time at ss and -40 C, and the committed search took 14 min 53 s (run D23) there and 14 min 49 s at ff (run D24), each on one core while five or six other simulations ran on the machine, and 11 min 15 s and 12 min 25 s in runs D27 and D28. The bench's run limit is 30 minutes.

Run C took 2092 s (35 minutes) of wall time, of which `signoff/flebit_array.toml` took under one minute, the rows of `signoff/flebit.toml` 1797 s and the planted sense fault 265 s. Run B had taken 2501 s, with 2093 s for the rows and 378 s for the fault. The saving comes from the sense testbench, whose offset searches now limit their steps to 7.5 ps instead of 5 ps, a quarter less CPU time a sample, with no offset moved by more than 0.08 mV over 30 samples at fs and ss (run D21). On a pattern deck cut to 205 ns, 88 % of the CPU time is device evaluation at about 4.5 Newton iterations a time point, and no solver option saved time without moving the wordline timing by 60 ps or more (run D20), so the pattern options stand. This is still more than 30 minutes, because the sixth pattern run starts only after one of the first five finishes, in signoff's run order, and it stands in the pending list.

Run G, the first CI run on the routed controller (commit a9b1e92), was stopped after the five pattern runs had passed their 30-minute limit with no result (design failure 4.9). With every run limit tripled, run H took 8412 s (140 minutes) of wall time: the five pattern runs took 34 to 36 minutes, the rows of `signoff/flebit.toml` 6239 s in all, and the input timing runs about 20 minutes each. This is more than the 30 minutes at which the benches must be made cheaper, and it stands in the pending list.

The CI run of commit 558c322 on the CI machine was stopped at its limit of 7200 s while the planted faults ran (design failure 4.11). In run H, summed over their runs on one core each, the input timing runs had taken 13000 s, the pattern runs 12700 s, the phase runs 4300 s and the sense runs 4100 s, and the planted sense fault ran its 150 samples on two cores for 2029 s after the rows. Three benches were made cheaper, with no row, corner, sample or search step removed:

- The input timing testbench simulates the controller with the blocks that load it, in place of the whole macro (section 8): 7 minutes in place of 21 at ss and 85 C, the same trials passed and failed (run J4).
- The phase testbench limits its time step to 10 ps. Without a limit ngspice followed the 5 ps print step. The 10 ps limit moved no phase time or margin by more than 2.7 ps at tt and 85 C (run J3) or by more than 2.4 ps at ff and -40 C (run J5), against run H.
- The offset search after a Q = 1 decision is a bench of its own, sense_q1, so that a run of the sense_offset row alone, as in the planted sense fault, simulates only the search from Q = 0 and the reads at 100 mV. A sample of the sense bench took 10 to 12 s and one of sense_q1 13 to 15 s at fs on a shared machine, with the same offset as run H in every sample compared (run J6).

The routed controller makes a pattern run at tt 24 % longer than the synthesised one: 11505 time points against 10230, with 1068 transistors in the controller against 824 (runs J1 and J2, 27.7 and 22.3 minutes with five to six simulations on the machine). The rest of the increase from run C to run H came with the load on the machine.

Run I, `.ci/run` on a clean clone of commit dd9012c with an empty HOME, took 5026 s (84 minutes) of wall time: about 140 s to build, run the tests and sign off the array, the rows of `signoff/flebit.toml` 4159 s and its three planted faults 731 s. Summed over their runs, the pattern runs took 11432 s (34 minutes at most), the input timing runs 5230 s (10 minutes at most), the phase runs 1920 s and the two sense benches 3411 s. This is within the CI machine's 7200 s and still more than the 30 minutes at which the benches must be made cheaper, so ci_wall_time stays in the pending list.

## 10 Runs

Every figure above names the run that made it. Runs D and M are `signoff sim` runs of one bench, made on 2026-12-25 while commit f142244 was built, in the state named. Runs D22 to D29 were made on 2026-12-25 on the commits named.

| Run | Command | State |
|---|---|---|
| D1 | `signoff sim signoff/flebit.toml overshoot --corner ss --at temp=-40` | pulsed SAE, first-landing sense amplifier, extracted array |
| D2 | the same in a copy of the project | controller of commit eb1ab60 (SAE until the rising edge) |
| D4 | `signoff sim signoff/flebit.toml energy --corner tt` | as D1 |
| D6 | `signoff sim signoff/flebit.toml pattern --corner tt` | as D1, 0.1 ns step limit |
| D7 | `signoff sim signoff/flebit.toml energy --corner tt` | commit f142244 |
| D8 | bitline deck of a tt run, rerun by ngspice with step limits of 0.1, 0.2 and 0.3 ns and a 10 ps reference at reltol 1e-4 | commit f142244 |
| M1 | `signoff sim signoff/flebit.toml snm --samples 300 -j 2` | cell of commit eb1ab60, unchanged since |
| M2 | `signoff sim signoff/flebit.toml write --samples 300 -j 2` | as M1 |
| D9 | `signoff sim signoff/flebit.toml sense --corner ff,sf,fs --samples 30 -j 2` | commit f142244 |
| D10 | bitline deck of D9's state at ss, 1.08 V, -40 C, rerun by ngspice with SAE, PRE_B, wordlines and sense nodes saved | commit f142244 |
| D11 | `signoff sim signoff/flebit.toml pattern --corner ss` | commit f142244 with the 0.3 ns step limit |
| D12 | overshoot deck of run B at ff, -40 C, rerun by ngspice with its waveforms written; once more with a fourth delay cell before SAE falls | commit c2c9895 |
| M3 | `signoff sim signoff/flebit.toml sense --corner fs --samples 300 -j 4` | commit f142244 |
| M4 | `signoff sim signoff/flebit.toml sense --corner tt,ss,ff,sf --samples 300 -j 8` | commit 21c0ab2 |
| D13 | `signoff sim signoff/flebit.toml overshoot --corner ff --at temp=-40 --at vdd=1.32` | control-loop decks of commit f987732, reset PMOS 0.3/0.13 um |
| D14 | the same, rerun by ngspice with every bitline, SAE, PRE_B and both wordlines written | reset PMOS 0.15/0.26 um (commit 3b7e9f3) |
| D15 | overshoot deck of D14 moved to tt, ss, sf and fs and to 85 C at 1.32 V by exchanging the kit header, rerun by ngspice | as D14 |
| D16 | `signoff sim signoff/flebit.toml sense --corner C --samples 30 -j 3` at each of the five corners | as D14, 5 ps search steps |
| D17 | `signoff sim signoff/flebit.toml energy --corner tt` | as D14 |
| D18 | `signoff sim signoff/flebit.toml energy --corner tt` in a copy of the project | wordline closed four delay cells after it opens |
| D19 | `signoff sim signoff/flebit.toml energy --corner tt` and `sense --corner fs --samples 30` in a copy of the project | input pair at 3/0.13 um in three fingers |
| D20 | pattern deck of run D11 cut to 205 ns, rerun by ngspice with other solver options; the best candidate (trtol=14) also at full length | as D11 |
| D21 | `signoff sim signoff/flebit.toml sense --corner fs,ss --samples 30 -j 2` with 5, 7.5, 10 and 20 ps search steps | commit 945e99c |
| M5 | `signoff sim signoff/flebit.toml sense --corner fs --samples 300 -j 5` | commit 3ea9c47 |
| M6 | `signoff sim signoff/flebit.toml sense --corner tt,ss,ff,sf --samples 300 -j 7` | commit 3ea9c47 |
| F1 | `python3 -m flebit.flow` | the last flow run before commit 54dda6c, with the same figures as F2 |
| F2 | `signoff sim signoff/flebit.toml flow --out build/signoff/flow_check -j 1` | commit 54dda6c, after `make -j2 all` |
| F3 | `signoff sim signoff/flebit.toml ctrl_phases --corner tt --out build/signoff/ctrl_routed_tt -j 1` | as F2, deck including `build/flow/flebit_ctrl_routed.spice` (not committed) |
| F4 | `signoff sim signoff/flebit.toml ctrl_phases --corner tt --out build/signoff/ctrl_synth_tt -j 1` | as F2 |
| F5 | `signoff sim signoff/flebit.toml ctrl_phases --corner ff --out build/signoff/ctrl_routed_ff -j 1` | as F3 |
| D22 | `signoff sim signoff/flebit.toml input_timing --corner ss --at temp=-40 -j 1` | commit c175759 with each node held to its own crossing, four bisections from -0.5 to 1.0 ns |
| D23 | `signoff sim signoff/flebit.toml input_timing --corner ss --at temp=-40 -j 1` | commit ede9f24 |
| D24 | `signoff sim signoff/flebit.toml input_timing --corner ff --at temp=-40 -j 1` | commit ede9f24 |
| D25 | input timing deck of D23, rerun by ngspice with the WE setup rise search and the address and data search at offsets of 1.0, 0.4, 0.35 and 0.3 ns, waveforms written and read | commit ede9f24 |
| D26 | `make march` (`signoff sim scripts/march.toml march --corner tt -j 1`), stopped after 45 minutes | commit c175759 |
| D27 | `signoff sim signoff/flebit.toml input_timing --corner ss --at temp=85 -j 1` | commit ce307ad |
| D28 | `signoff sim signoff/flebit.toml input_timing --corner sf --at temp=-40 -j 1` | commit ce307ad |
| D29 | `make march` (`signoff sim scripts/march.toml march --corner tt -j 1 --out build/signoff/march`), 15:21 to 16:21 | commit 447e9da, routed controller |
| E3 | `signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40,85` | commit d41b8b5 with the first cut of the clock_to_q and phase_sense_decided rows, synthesised controller |
| E4 | `signoff sim signoff/flebit.toml bitline --corner ff --at temp=-40,85` | as E3 |
| E5 | `signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40` | the bitline deck of commit 5aa3439, synthesised controller |
| E6 | `signoff sim signoff/flebit.toml clock_shape --corner tt --at temp=-40,85` | commit 5aa3439, synthesised controller |
| E7 | `signoff sim signoff/flebit.toml snm --corner fs --at temp=85 --samples 0`, and the same with `--samples 30 -j 2` | commit 5aa3439, cell unchanged since commit eb1ab60 |
| E8 | `signoff sim signoff/flebit.toml pattern --corner ss,sf,fs --at vdd=0.9,1.32 -j 1` and `pattern --corner ff --at vdd=0.9,1.08 -j 1`, stopped during the sf run at 1.32 V | commit 5aa3439, synthesised controller, on a machine shared with five other simulations |
| E9 | `signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40,85 -j 1`, and the run at 85 C rerun by `scripts/datasheet_plots.py waves` with its waveforms written | commit d3f7ef4, routed controller |
| E10 | `signoff sim signoff/flebit.toml clock_shape --corner ss,ff --at temp=-40 -j 2` | commit d3f7ef4, routed controller |
| J1 | `signoff sim signoff/flebit.toml pattern --corner tt`, tt and tt at 0.9 V side by side, 28 min 40 s of wall time | commit 558c322 |
| J2 | pattern deck of J1 at tt, rerun by ngspice with `build/ctrl/flebit_ctrl.spice` (synthesised controller) in place of the routed one, 22 min 17 s | commit 558c322 |
| J3 | phase deck of run H at tt and 85 C, rerun by ngspice with the time step limited to 10 ps (2 min 18 s) and to 20 ps (1 min 29 s) | commit 558c322 |
| J4 | `signoff sim signoff/flebit.toml input_timing --corner ss --at temp=85 -j 1`, 6 min 58 s | commit 558c322 with the input timing deck on the controller and its loads |
| J5 | `signoff sim signoff/flebit.toml ctrl_phases --corner ff --at temp=-40 -j 1`, 2 min 21 s | commit 558c322 with the 10 ps step limit |
| J6 | `signoff sim signoff/flebit.toml sense --corner fs -j 3`, then `sense_q1 --corner fs -j 3` | commit 558c322 with the offset searches in two decks |
| J7 | phase deck of J5, rerun by ngspice with every node saved; CLK, RST_N, CE, WE, PRE_B, WL_EN, WEN_COL, SAE, A_R, D_R, the stand-in wordline and the data clock plotted and read | as J5 |
| J8 | input timing deck of J4, rerun by ngspice with the waveforms of all 24 trials written; CLK, the inputs under test, PRE_B, WL_EN, WEN_COL, SAE, two bitline pairs, four wordlines, A_R0, D_R0, D_R1 and Q0 plotted and read, and one search again with the read register, its reset net and the sense window (design failure 4.12) | as J4 |
| J9 | `signoff sim signoff/flebit.toml input_timing --corner ss,ff --at temp=85 -j 2`, and its ss deck rerun by ngspice with the waveforms of all 24 trials written and read, the read and write registers and their reset net among them | as J4, RST_N 2.5 ns ahead of the first edge |
| J10 | overshoot deck of run H at ff, 1.32 V, -40 C, rerun by ngspice with every bitline, wordline and Q, SAE, PRE_B, WL_EN, WEN_COL, CE, WE and RST_N written, plotted and read | commit 447e9da; the deck is unchanged since |
| J11 | the same for the clock-shape deck of run H at ss, 1.08 V, 85 C | as J10 |
| J12 | the same for the energy deck of run H at tt | as J10 |
| J13 | the same for the pattern deck of run H at ss, 1.08 V, -40 C | as J10 |
| J14 | `signoff sim scripts/clock_sweep.toml clock_sweep --corner ss,ff --at temp=-40,85 --out build/signoff/clock_sweep -j 4` (`make clock_sweep` with four cores), 72 minutes of wall time | commit 1fd87dc |
| G | `.ci/run` on a clean clone with an empty HOME, stopped after the pattern runs passed their limit | commit a9b1e92 |
| H | `.ci/run` on a clean clone with an empty HOME | commit 447e9da |
| I | `.ci/run` on a clean clone with an empty HOME, 19:53 to 21:17 UTC | commit dd9012c |

Runs E3 to E10 were made on 2026-12-25, and runs J1 to J14 on 2026-12-25 between 18:56 and 22:33 UTC. Runs F2 to F5 were made on 2026-12-25 between 12:31 and 13:07 UTC. Run F2 took 3.5 s of wall time, F3 12.5 minutes, F4 10.2 minutes and F5 13.6 minutes, each on one core.

The corner crossings are recorded with their own runs in doc/crossings.rst.

## 11 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics (half cell, precharge, write driver, sense amplifier, predecoder, row driver) |
| spice/ | SPICE above the leaves: bitcell, array (written by scripts/make_array.py), decoder, top level (written by flebit/top.py) |
| rtl/, synth/ | controller SystemVerilog and its Yosys script; rtl/model/ holds the real-number model and its typical parameter files (generated by `make model-typical`) |
| flow/flebit_ctrl/ | settings, constraints and Tcl hooks of the controller's stock OpenROAD flow |
| scripts/ | array netlist writer, controller netlist writer with the kit's pin order, array layout script, layout pictures, own layout rule script, datasheet plots, configurations of the corner crossings, clock sweep and March C- runs |
| flebit/ | Python package: top level and whole-macro deck generators, flow script and routed netlist writer, model bench, reset test, input timing search, the two sense offset decks, butterfly and write-margin extraction, error count |
| benches/ | ngspice testbenches, some generated by the flebit package, and the SystemVerilog testbenches of the model and the reset test |
| signoff/ | sign-off configurations of the macro and of the drawn array, locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design failures, corner crossings, layout pictures |
| tests/ | pytest tests; tests/cases holds inputs written for them and tests/faults the planted faults |
