# flebit

flebit is a 256-bit synchronous single-port 6T SRAM macro (16 words of 16 bits) on IHP SG13G2, built for the scratchpad of a low-power microcontroller. It writes and reads in one 10 ns cycle at 100 MHz from 1.08 to 1.32 V and -40 to 85 C, with no trim. Cell margins are signed off as mean minus three sigma of mismatch at 1.08 V on every process corner and at both temperature ends.

The datasheet gives the pins, function, timing, power, margins and area, with the run that made each figure, and its curves. The runs behind every figure, the studies that set the testbenches and the run times of CI are kept in "flebit runs and studies". Both are in `doc/`, with the design review table and the design failures.

## 1 Block diagram

The rising clock edge registers the inputs, releases precharge and opens the selected wordline. The falling edge closes the wordline and fires the sense amplifiers with a short SAE pulse, which ends only after precharge is back on, so that their reset cannot lift the floating bitlines above the supply. There is no column multiplexing, so each of the 16 columns has its own precharge, write driver and sense amplifier. The write driver and sense amplifier of a column form one block, flebit_column, with a supply pin for each so that the read energy stays split by block.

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
                |   |   |      +----------------------+                   |
                |   |   +----->|  16 x flebit_column  |   BL/BLB[15:0]    |
                |   | SAE      |  write driver and    |<----------------->+
                |   +--------->|  sense amplifier     |
                | RST_N        |                      |
                +------------->|                      |
                               +----------------------+
                                          |
                                          v
                                       Q[15:0]
```

The controller is synthesised from SystemVerilog onto the kit's standard cells and routed by the kit's stock OpenROAD flow. The array with its precharge row and the column periphery (the write driver and sense amplifier of each column, tiled 16 times) are drawn in Magic. The whole-macro testbenches simulate the array extracted from its layout with the routed controller and its extracted wire loads, and the column's own configuration judges the column extracted from its layout. The macro's testbenches still simulate the column's schematic, because on the extracted column the read energy is 2.17 pJ against its 2 pJ limit (run L3, pending item column_in_macro). The decoder is simulated as a schematic.

The drawn blocks have the sizes below (runs S1 and N1). The decoder is not drawn yet, so the macro's area is not given. The array and one column are shown in `doc/flebit_array.png` and `doc/flebit_column.png`.

| Block | Size | Area |
|---|---|---|
| bitcell | 3.28 x 1.50 um | 4.92 um2 |
| array with two tap rows and the precharge row | 53.1 x 29.4 um | 1561.1 um2 |
| flebit_column, one column at the bitcell's pitch | 3.28 x 26.31 um | 86.3 um2 |
| row of 16 columns above the precharge row | 52.48 x 26.31 um | 1380.7 um2 |

## 2 Results

The table gives every row of the specification and the project's own rows as they stood after run L1, a run of `.ci/run` on a clean clone of commit 0790fad with an empty HOME on 2026-12-26 (exit status 0, SIGNOFF PASS on `signoff/flebit_array.toml` and `signoff/flebit.toml`, 37.4 minutes of wall time and 14,584 CPU s on 8 cores). "Worst" is the worst value over the row's corners, temperatures and samples. The whole-macro rows simulate the extracted array and the routed controller with its extracted wire loads, with the other blocks as schematics ("extracted array"). The cell, sense and write-driver rows simulate schematics, the phase rows the routed controller with estimated loads for the blocks it drives, and the input rows the routed controller with the schematics of the blocks that load it. Where a row is split into an ss row at the split row's 1.08 V and a row at the other corners, the worse of the two is given.

| Row | Limit | Worst | Where | Status (run L1) |
|---|---|---|---|---|
| function_typical, pattern errors | 0 bits | 0 | tt | met, extracted array |
| function_corners, pattern errors | 0 bits | 0 | all five corners | met, extracted array |
| bitline_split, 100 mV split on row 15 | at most 3 ns | 1.945 ns | ss, 1.08 V, 85 C | met, extracted array |
| sense_offset, sigma of 30 samples | at most 15 mV | 11.85 mV | fs | met, schematic |
| read_snm, mean - 3 sigma of 30 samples | at least 60 mV | 109.5 mV | ff, 1.08 V, 85 C | met, schematic |
| write_margin, mean - 3 sigma of 30 samples | at least 120 mV | 212.6 mV | sf, 1.08 V, -40 C | met, schematic |
| standby_leakage, array and precharge row | at most 1 uA | 0.414 uA | ff, 1.32 V, 85 C | met, extracted array |
| read_energy, whole macro per read | at most 2 pJ | 1.834 pJ | tt | met, extracted array |
| model_agreement, falling CLK to Q, model against transistors | at most 15 % | 0.97 % | tt | met, extracted array |
| logic_bench, failed checks of the testbench around the model | 0 | 0 of 128 | tt | met, model |
| logic_reset, controller outputs unknown after reset | 0 | 0 | RTL and synthesised netlist | met, Icarus |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.079 ns, 0.058 ns | slow and fast Liberty, 5 % derate | met, routed controller |
| flow_violations, detailed route | 0 | 0 | | met, routed controller |
| function_low_voltage (stretch) | 0 bits | 0 | tt, 0.9 V | met, extracted array |
| bitline_split_typical (stretch) | at most 2 ns | 1.247 ns | tt | met, extracted array |
| bitline_restore (own), precharge residue at a read edge | at most 10 mV | 0.0004 mV | ss, 1.08 V, 85 C | met, extracted array |
| bitline_overshoot (own), bitlines above VDD before the wordline opens | at most 100 mV | 36.7 mV | ff, -40 C | met, extracted array |
| sense_reset_kick (own), bitlines above VDD from the falling edge to the next rising edge | at most 100 mV | 45.0 mV | ff, -40 C | met, extracted array |
| clock_to_q (own), falling CLK to the slowest Q at 50 % | at most 1.5 ns | 1.199 ns | ss, 1.08 V, -40 C | met, extracted array |
| phase_sense_decided (own), every StrongARM decided before precharge turns on | at least 0.2 ns | 0.280 ns | ff, -40 C | met, extracted array |
| clock_shape (own), read errors with CLK 4 ns high and 4 ns low | 0 bits | 0 | all corners, both ends | met, extracted array |
| input_setup (own), failed trials with A, D, WE or CE 0.7 ns ahead at the pins | 0 trials | 0 of 8 | all corners, both ends | met, routed controller with its loads |
| input_hold (own), failed trials with A, D, WE or CE 0.5 ns after at the pins | 0 trials | 0 of 8 | all corners, both ends | met, routed controller with its loads |
| sense_offset_q1 (own), sigma after a Q = 1 decision | at most 15 mV | 11.92 mV | fs | met, schematic |
| write_driver_flips (own), missed writes of a mismatched cell | 0 | 0 | sf and ss, 1.08 V, both ends, 30 samples | met, schematic |
| model_sense_offset (own), offset without mismatch | within 10 mV | -1.15 mV | tt (-0.90 mV at fs, model_sense_offset_fs) | met, schematic |
| phase_precharge_off (own) | at least 0.2 ns | 0.51 ns | ff, -40 C | met, routed controller |
| phase_address (own) | at least 0.2 ns | 0.24 ns | ff, -40 C | met, routed controller |
| phase_wordline_off (own) | at least 0.2 ns | 0.43 ns | ff, -40 C | met, routed controller |
| phase_sense_reset (own), precharge on before SAE falls | at least 0.1 ns | 0.22 ns | ff, -40 C | met, routed controller |
| phase_sense_settled (own), SAE low before the next rising edge | at least 0.2 ns | 2.99 ns | ss, 85 C | met, routed controller |
| phase_sae_on_write, phase_write_on_read, phase_reset, phase_idle, phase_registers (own) | 0 | 0 | all corners, both ends | met, routed controller |
| reset_values (own), outputs at the wrong level in and after reset | 0 | 0 | RTL and synthesised netlist | met, Icarus |
| flow_phase_chain (own), phase gates and delay cells changed by the flow | 0 | 0 | | met, routed controller |
| array_standby_leakage (array configuration) | at most 1 uA | 0.414 uA | ff, 1.32 V, 85 C | met, extracted |
| latchup_tie_distance (own, array configuration), LU.b | at most 20 um | 12.5 um | drawn array | met |
| wide_metal_spacing (own, array configuration) | 0 places | 0 | drawn array | met |
| column_sense_offset (column configuration), sigma of 30 samples | at most 15 mV | 12.47 mV | fs | met, extracted column (runs N1 and Z5) |
| column_latchup_tie_distance (own, column configuration), LU.b | at most 20 um | 9.23 um | drawn column | met (runs N1 and Z5) |
| column_wide_metal_spacing (own, column configuration) | 0 places | 0 | drawn column | met (runs N1 and Z5) |
| column_bitline_landing (own, column configuration), columns whose BL and BLB miss the array's | 0 columns | 0 | row of 16 columns | met (runs N1 and Z5) |

signoff reports the whole-macro rows as "met on the schematic" because the decoder, write drivers and sense amplifiers have no layout. The split and clock to Q are about 3 % shorter than in run I (2.01 and 1.233 ns there) and the sense margin 8 ps smaller (0.288 ns), because the read path testbench now integrates each long read at reltol 1e-4. At run I's tolerance every timed figure of that testbench came out 3 to 4 % late against a tight reference (design failure 4.13). The four planted faults, each a patch applied to a copy, were caught in run L1: the dropped substrate-tie contacts by LVS on the array, the narrowed sense input pair by sense_offset (20.4 to 23.0 mV of sigma), the sense latch NMOS left at 0.13 um by model_sense_offset_fs (-92.7 mV at fs) and the data register without its reset by logic_reset (16 outputs unknown). The items still open are listed in `signoff/pending`, which CI prints: the read energy aim of about 1.6 pJ, the CI time aims below, the pattern testbench's timing against a tight reference, and the extracted column in the macro (column_in_macro), whose read energy was 2.17 pJ against the 2 pJ limit in run L3, so that the macro's testbenches still simulate the column's schematic. Since run L1 the array has been drawn in Magic instead of KLayout's Python module, with the same cells, pitches and ports, and its configuration gave the array's figures above again on the new layout (run S1, "flebit runs and studies", section 7).

## 3 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout with a Python that has its module (`$PYTHON_EXE`), Icarus Verilog, Python 3 with pip, and the sign-off command `signoff`, which is installed on the build machines and is not part of this repository.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

`make` builds every netlist, deck, the array layout and the routed controller from source, and `make test` runs the Python tests and then `signoff run` on each configuration. CI runs `.ci/run`, which installs what it uses, checks that the committed generated files equal their generators' output, prints the pending list, calls `make test` and prints the CPU table of `make cpu`.

## 4 Sign-off

`signoff` is the project's sign-off command. It judges what the project builds, and its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in the pending list. `signoff/flebit_array.toml` (kind analog) judges the drawn array alone: the kit's DRC deck, LVS, its extraction, the standby leakage row and two rules measured by the project's own script, the LU.b tie distance and the wide-metal spacings. `signoff/flebit_column.toml` (kind analog) judges the drawn column periphery alone: the kit's DRC deck, LVS, the column_sense_offset row on the extracted column, and three rules of the same script, LU.b, the wide-metal spacings and the landing of the row of 16 columns on the array's bitlines. `signoff/flebit.toml` (kind models) holds every other row and simulates the extracted array in every whole-macro testbench. Each includes its locked limits in `signoff/`, which equal the shared lock, and lists its planted faults.

CI has a budget of 17,000 CPU s for the whole of `.ci/run` and a goal of 12,600, at which it would also finish within its 2-hour limit on a 2-core machine. `make cpu` prints the CPU seconds of every run of the last sign-off by bench, corner and planted fault, and CI prints it at the end. The table gives run L1's sums by part; the split of the budget and the earlier figures are in "flebit runs and studies", section 11.7.

| Part | Runs | CPU s (run L1) |
|---|---|---|
| pattern, five corners and 0.9 V | 6 | 6,215 |
| read path testbench and energy testbench | 12 | 3,199 |
| input setup and hold trials | 10 | 1,599 |
| sense offset searches, both histories | 300 samples | 1,523 |
| cell margins, write driver and leakage | 721 | 1,147 |
| phase testbench | 10 | 464 |
| model bench at tt and block bench at fs | 2 | 346 |
| logic, reset, flow and the array's configuration | 14 | 52 |
| planted faults | 4 | 806 |
| whole of `.ci/run` by `/usr/bin/time` (user plus system) | | 14,584 |

Run L1 took 37.4 minutes of wall time on 8 cores, of which the rows of `signoff/flebit.toml` took 30 minutes and its planted faults 5. The pattern runs take about 18 minutes each, and the one at 0.9 V starts 10 minutes after the other five in signoff's run order. Run L2, the same run on 2 cores (`taskset -c 0,1`), passed in 2 hours 13 minutes of wall time and 15,169 CPU s, over the CI limit of 2 hours, as expected of a run above the CPU goal. Run L4, with the column's configuration added, took 37.0 minutes and 14,414 CPU s on 8 cores, and failed on the pattern run at ss (design failure 5.12); no whole CI run was made on the final commit ("flebit runs and studies", section 11.7). On the slower machine of 2026-12-27, which took 300 s for the block bench command of run Z1 against 189 s (run Z7), run L6, with every run limit tripled in the clone alone, passed in 61.0 minutes of wall time and 24,196 CPU s on 8 cores, and each bench's run limit is now 1.5 times its slowest run there, rounded up to a whole minute (design failure 4.19). The aim of 30 minutes and the goal of 12,600 CPU s are not met, nor on the machine of L6 the budget of 17,000 CPU s, and ci_wall_time stands in the pending list with these figures.

## 5 Targets outside CI

Longer runs are make targets, and their results are recorded in the datasheet or in "flebit runs and studies" with their runs.

| Target | What it runs |
|---|---|
| `make margins300` | read SNM, write margin and both sense offsets with 300 mismatch samples |
| `make march` | March C- with all-0 and all-1 words on the whole macro at tt |
| `make crossings` | each block's shortest bench at the corner crossings of the specification's ranges |
| `make clock_sweep` | shortest clock high and low of error-free access at ss and ff |
| `make input_timing` | the setup and hold search of every input at ss and ff, both temperature ends |
| `make model-typical` | the model bench at tt, keeping its parameter files for the logic testbench |
| `make views` | the layout pictures |
| `make cpu` | the CPU seconds of every run of the last sign-off |

## 6 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics (half cell, precharge, write driver, sense amplifier, predecoder, row driver) |
| spice/ | SPICE above the leaves: bitcell, array (written by scripts/make_array.py), column, decoder, top level (written by flebit/top.py) |
| rtl/, synth/ | controller SystemVerilog and its Yosys script; rtl/model/ holds the real-number model and its typical parameter files (generated by `make model-typical`) |
| flow/flebit_ctrl/ | settings, constraints and Tcl hooks of the controller's stock OpenROAD flow |
| scripts/ | array netlist writer, controller netlist writer with the kit's pin order, array and column layout scripts for Magic, layout pictures, own layout rule script, datasheet plots, configurations of the runs outside CI |
| flebit/ | Python package: top level and whole-macro deck generators, flow script and routed netlist writer, model bench, reset test, input timing trials and search, the two sense offset decks, butterfly and write-margin extraction, error count, CPU table |
| benches/ | ngspice testbenches, most generated by the flebit package, and the SystemVerilog testbenches of the model and the reset test |
| signoff/ | sign-off configurations of the macro, of the drawn array and of the drawn column, locked limits and the pending list |
| doc/ | datasheet and its plots, runs and studies, design review table, design failures, corner crossings, layout pictures |
| tests/ | pytest tests; tests/cases holds inputs written for them and tests/faults the planted faults |
