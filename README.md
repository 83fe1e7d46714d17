# flebit

flebit is a 256-bit synchronous single-port 6T SRAM macro (16 words of 16 bits) on IHP SG13G2, built for the scratchpad of a low-power microcontroller. It writes and reads in one 10 ns cycle at 100 MHz from 1.08 to 1.32 V and -40 to 85 C, with no trim. Cell margins are signed off as mean minus three sigma of mismatch at 1.08 V on every process corner and at both temperature ends.

## 1 Block diagram

The rising clock edge registers the inputs and opens the selected wordline, and the falling edge fires the sense amplifiers. There is no column multiplexing, so each of the 16 columns has its own precharge, write driver and sense amplifier.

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

The table gives the specification's rows and the project's own rows as they stood after the sign-off run named in its last column. Every figure comes from the schematic: the array is not drawn yet, so the rows that the specification sets on the extracted array are judged on the schematic with estimated wire loads and stay in the pending list.

Run A is `signoff run signoff/flebit.toml` on the circuits, decks and rows of commit 5bd2b19, made on 2026-12-24 (SIGNOFF OPEN, every transistor row met, 1378 s wall on 8 cores). "Worst" is the worst value over the row's corners, temperatures and samples.

| Row | Limit | Worst | Where | Status (run A) |
|---|---|---|---|---|
| function_typical, pattern errors | 0 bits | 0 | tt | met, schematic |
| function_corners, pattern errors | 0 bits | 0 | all five corners | met, schematic |
| bitline_split, 100 mV split on row 15 | at most 3 ns | 1.85 ns | ss, 1.08 V, 85 C | met on the schematic, pending until the array is extracted |
| sense_offset, sigma of 30 samples | at most 15 mV | 12.1 mV | fs | met, schematic |
| read_snm, mean - 3 sigma of 30 samples | at least 60 mV | 178 mV | ff, 1.08 V, 85 C | met, schematic |
| write_margin, mean - 3 sigma of 30 samples | at least 120 mV | 174 mV | sf, 1.08 V, -40 C | met, schematic |
| standby_leakage, array and precharge row | at most 1 uA | 0.64 uA | ff, 1.32 V, 85 C | met on the schematic, pending until the array is extracted |
| read_energy, whole macro per read | at most 2 pJ | 1.91 pJ | tt | met on the schematic, pending until the array is extracted |
| model_agreement | at most 15 % | not measured | | pending, no model yet |
| logic_bench, logic_reset | 0 | not measured | | pending, not built yet |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not measured | | pending, not built yet |
| function_low_voltage (stretch) | 0 bits | 0 | tt, 0.9 V | met, schematic |
| bitline_split_typical (stretch) | at most 2 ns | 1.18 ns | tt | met, schematic |
| bitline_restore (own), precharge residue at a read edge | at most 10 mV | 0.0004 mV | ss, 1.08 V, 85 C | met, schematic |
| write_driver_flips (own), missed writes of a mismatched cell | 0 | 0 | sf and ss, 1.08 V, both ends, 30 samples | met, schematic |
| phase_precharge_off (own) | at least 0.2 ns | 0.49 ns | ff, -40 C | met, controller only |
| phase_address (own) | at least 0.2 ns | 0.23 ns | ff, -40 C | met, controller only |
| phase_wordline_off (own) | at least 0.2 ns | 0.42 ns | ff, -40 C | met, controller only |
| phase_sae_on_write, phase_write_on_read, phase_reset, phase_idle, phase_registers (own) | 0 | 0 | all corners, both ends | met, controller only |

The energy testbench also prints the idle current of the whole macro after one idle cycle with the clock stopped low: 0.068 uA at tt in run A. The phase rows simulate the synthesised controller with estimated loads and kit-gate stand-ins for the predecoder and wordline path; the routed controller is not built yet.

Every item still open is listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Python 3 with pip, and the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

`make` builds every netlist and deck from source, `make sim` runs the pattern testbench at the typical corner, and `make test` runs the Python tests and then `signoff run` on `signoff/flebit.toml`. `make margins300` runs the margin rows with 300 mismatch samples, outside CI. CI runs `.ci/run`, which installs the Python packages, checks that the committed generated files (array netlist and whole-macro decks) equal their generators' output, prints the pending list and calls `make test`.

## 4 Run time

In run A the pattern testbench (96 accesses, 975 ns) took 15 to 17 minutes of wall time for each run at tt, ss, ff, sf and fs and 14 minutes at 0.9 V, each run on one core while up to eight ran together. Its run limit is set to 26 minutes, 1.5 times the slowest of these. Its step control (gear, reltol 1e-3, KLU, 0.1 ns maximum step) was checked once against a 10 ps step at reltol 1e-4 over the first 40 ns of the bitline testbench at tt, where the wordline, bitline and precharge edges agreed within 40 ps.

The whole sign-off run A took 1378 s (23 minutes) of wall time on this 8-core machine. One run of `.ci/run` on a clean clone of commit 60a301e, with an empty HOME, took 1332 s (22 minutes) of wall time on the same machine and ended in SIGNOFF OPEN with exit status 0.

## 5 Layout of the repository

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics (half cell, precharge, write driver, sense amplifier, predecoder, row driver) |
| spice/ | SPICE above the leaves: bitcell, array (typed by scripts/make_array.py), decoder, top level |
| rtl/, synth/ | controller SystemVerilog and its Yosys script |
| scripts/ | array netlist writer, controller netlist writer with the kit's pin order |
| flebit/ | Python package: butterfly and write-margin extraction, whole-macro deck generators, error count |
| benches/ | ngspice testbenches, some generated by the flebit package |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design failures |
| tests/ | pytest tests; tests/cases holds inputs written for them |
