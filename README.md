# flebit

flebit is a 256-bit synchronous single-port 6T SRAM macro (16 words of 16 bits) on IHP SG13G2, built for the scratchpad of a low-power microcontroller. It writes and reads in one 10 ns cycle at 100 MHz from 1.08 to 1.32 V and -40 to 85 C, with no trim. Cell margins are signed off as mean minus three sigma of mismatch at 1.08 V on every process corner and at both temperature ends.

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

@RESULTS@

## 3 Read energy by block

Each whole-macro testbench feeds the controller, the decoder with its wordline drivers, the array with its precharge row, the write drivers and the sense amplifiers (with their Q loads) from supply sources of their own, and the energy testbench prints the read energy drawn from each. The table gives the split at tt on the extracted array.

| Branch | Run D4 (pJ) | Run D7 (pJ) | @RUNB@ (pJ) |
|---|---|---|---|
@SPLIT@

Run D4 has the sense amplifier of the first landing and run D7 the resized one, both with the pulsed SAE. The sense path and the controller, which drives PRE_B and SAE, take two thirds of a read. The bitlines swing nearly rail to rail on every read because the wordline stays open until the falling edge, which costs the array branch about 0.43 pJ. The aim of about 1.6 pJ was not reached (design failure 2.6 in doc/failures.rst).

## 4 Margins at 300 samples

`make margins300` runs the three margin rows with 300 mismatch samples, outside CI. The table gives each row at its worst corner.

| Row | Worst corner | Mean | Sigma | Mean - 3 sigma | Limit | Run |
|---|---|---|---|---|---|---|
| read_snm | ff, 1.08 V, 85 C | 144.5 mV | 13.2 mV | 104.9 mV | at least 60 mV | M1 |
| write_margin | sf, 1.08 V, -40 C | 295.3 mV | 26.2 mV | 216.8 mV | at least 120 mV | M2 |
| sense_offset | fs | -0.62 mV | 10.74 mV | -32.8 mV | sigma at most 15 mV | M3 |
| sense_offset_q1 | fs | 0.82 mV | 10.82 mV | -31.6 mV | sigma at most 15 mV | M3 |

The two offset rows judge sigma alone. They were run with 300 samples at fs only, the worst corner of the 30-sample runs, because each sample runs two offset searches (about 21 s), so all five corners would take about nine hours of CPU time. `make margins300` runs every corner of all three rows.

## 5 Layout

The array is drawn by `scripts/draw_array.py` (KLayout's Python module) and written to `build/layout/flebit_array.gds` by `make layout`. The bitcell's right half is its left half turned by 180 degrees, so both halves match. Columns are mirrored in x and rows in y, sharing the bitline, supply and wordline contacts with their neighbours. A tap row with substrate and well ties runs below row 0 and above row 15, and the precharge and equalize row sits at the top. Bitlines and supplies run vertically on Metal3 and the wordlines horizontally on Metal2, and every port is labelled on its metal in the top cell. `make views` writes the two pictures below.

| Cell | Size | Area |
|---|---|---|
| flebit_bitcell | 3.28 x 1.50 um | 4.92 um2 |
| flebit_array (cells, two tap rows, precharge row) | 53.1 x 29.4 um | @AREA@ um2 |

![Drawn array](doc/flebit_array.png)

![One bitcell](doc/flebit_bitcell.png)

`signoff/flebit_array.toml` judges the drawn array alone: the kit's DRC deck, an LVS match against the schematic of the half cell, precharge cell, bitcell and array, the standby leakage row on the extracted netlist, and two rules measured by the project's own script (`scripts/layout_rules.py`): the largest distance from any N+ area outside a well to a substrate tie (LU.b) and the wide-metal spacings, which the kit's deck checks only in part. `signoff/flebit.toml` simulates the extracted array in every whole-macro testbench. @ARRAYRUN@

## 6 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Magic, Netgen, KLayout with a Python that has its module (`$PYTHON_EXE`), Python 3 with pip, and the sign-off command `signoff`, which is installed on the build machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

```
python3 -m pip install numpy scipy pytest matplotlib
make test
```

`make` builds every netlist, deck and the array layout from source, `make sim` runs the pattern testbench at the typical corner, and `make test` runs the Python tests and then `signoff run` on `signoff/flebit_array.toml` and `signoff/flebit.toml`. `make views` draws the layout pictures and `make crossings` repeats the corner crossings. `make margins300` runs the margin rows with 300 mismatch samples, outside CI. CI runs `.ci/run`, which installs the Python packages (and the klayout module where `$PYTHON_EXE` lacks it), checks that the committed generated files (array and top-level netlists and whole-macro decks) equal their generators' output, prints the pending list and calls `make test`.

## 7 Run time

@RUNTIME@

## 8 Runs

Every figure above names the run that made it. Runs D and M are `signoff sim` runs of one bench, made on 2026-12-25 while commit f142244 was built, in the state named.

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
| M3 | `signoff sim signoff/flebit.toml sense --corner fs --samples 300 -j 4` | commit f142244 |

The corner crossings are recorded with their own runs in doc/crossings.rst.

## 9 Layout of the repository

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
