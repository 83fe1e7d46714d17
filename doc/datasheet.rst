.. ==============================================================================
.. datasheet.rst  flebit 16 x 16 SRAM macro datasheet
.. ==============================================================================

flebit 256-bit SRAM macro
=========================

1 Description
-------------

flebit is a synchronous single-port SRAM of 16 words by 16 bits on IHP SG13G2,
built from sg13_lv devices on one 1.2 V supply. Each access takes one clock
cycle. The rising edge of CLK registers the inputs, releases precharge and
opens the selected wordline, and the falling edge fires the sense amplifiers,
so Q is valid a short time after the falling edge. The array has 16 rows of 6T
cells and no column multiplexing, so each column has its own precharge, write
driver and sense amplifier. The write driver and sense amplifier of a column
are one block (flebit_column), with a supply pin for each of the two. The
controller is built from kit standard cells and routed by the kit's stock
OpenROAD flow. The cell array with its precharge row and the column periphery
are drawn in Magic (section 8.1). Every figure marked "extracted" was
simulated on the array extracted from its layout, with the column's
schematic, since the extracted column's read energy is over its limit
(section 9). The column's own figures come from its extracted layout. The array is drawn in
Magic since run S1. The figures of run L1 come from the KLayout drawing that
it replaced, which has the same devices, pitches and ports and the same
707.7 fF of extracted wiring.

Figures are given with the run that made them. Runs are named in section 11,
and each figure says whether it comes from the transistors (with the array
extracted or as schematic) or from the real-number model.

2 Pins
------

The macro has the pins listed below. Every input is registered on the rising
edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 15 8 77

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - Clock, 100 MHz at most, high and low phases of at least 4 ns
   * - RST_N
     - in
     - Asynchronous reset, active low. Clears the control registers and Q.
   * - CE
     - in
     - Access enable. A cycle with CE low is idle.
   * - WE
     - in
     - Write enable, 1 writes D to word A, 0 reads word A to Q
   * - A[3:0]
     - in
     - Word address
   * - D[15:0]
     - in
     - Write data
   * - Q[15:0]
     - out
     - Read data, valid after the falling edge of a read cycle and held until
       the next read, 10 fF load assumed
   * - VDD, VSS
     - power
     - Supply, 1.08 to 1.32 V

3 Function
----------

The access in each cycle is set by CE and WE at the rising edge, as the
following table shows.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - CE
     - WE
     - Cycle
   * - 0
     - x
     - Idle. No wordline opens, precharge stays on, Q holds.
   * - 1
     - 1
     - Write. D is written to word A while CLK is high, Q holds.
   * - 1
     - 0
     - Read. Word A is sensed at the falling edge and appears on Q.

Standby is entered by clocking in one idle cycle and then stopping CLK low.
The idle cycle clears the read state, so the sense enable falls and every
wordline stays low with precharge on. While RST_N is low, no wordline, write
enable or sense enable can rise, and Q is held at 0.

A read cycle runs as follows. At the rising edge the controller releases
precharge and registers A, then raises the wordline enable, so the selected
wordline opens after the address has reached the row drivers. The cell
discharges one bitline of each column. At the falling edge the wordline
closes and the sense enable (SAE) pulses. Each sense amplifier is a
StrongARM latch followed by a set-reset latch that drives Q. Precharge turns
back on after the latches have decided, and SAE falls only after that, so the
reset of the sense amplifiers cannot lift the floating bitlines above the
supply. A write uses the same window, with the write drivers pulling the
low-side bitline of every column to VSS while the wordline is open.

4 Operating conditions and corners
----------------------------------

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     -
     - 100 MHz

Every figure is simulated at the process corners in the next table. The cell
margins run at 1.08 V and at both temperature ends on every corner, and the
whole-macro ordering rows run at both temperature ends on every corner.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 48

   * - Corner
     - Process
     - VDD
     - Temp
     - Passives
     - Used for
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typ
     - nominal figures, energy, model agreement
   * - ss
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - access time, bitline split
   * - ff
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - races, hold, overshoot
   * - sf
     - sf
     - 1.08 V
     - -40 C
     - typ
     - write margin
   * - fs
     - fs
     - 1.08 V
     - 85 C
     - typ
     - read stability, sense offset

5 Timing
--------

Every input is sampled by the rising edge of CLK, and Q changes only after the
falling edge of a read cycle. The timing parameters are given in the table
below. The transistor figures are the worst over the five corners at both
temperature ends, with the extracted array and the routed controller with its
extracted wire loads (run L1). The model figures come from the real-number
model with the parameters that its command bench extracted at tt (run L1).

.. list-table::
   :header-rows: 1
   :widths: 12 44 11 11 22

   * - Symbol
     - Parameter
     - Min
     - Max
     - Source
   * - tCYC
     - Clock period
     - 10 ns
     -
     - pattern rows, every corner
   * - tCH
     - CLK high
     - 4 ns
     -
     - clock_shape row, every corner
   * - tCL
     - CLK low
     - 4 ns
     -
     - clock_shape row, every corner
   * - tCQ
     - Falling CLK to Q valid, 10 fF load
     -
     - 1.5 ns
     - clock_to_q row, every corner
   * - tS
     - A, D, WE and CE valid before rising CLK
     - 1.0 ns
     -
     - input_setup row (trials at 0.7 ns), every corner
   * - tH
     - A, D, WE and CE held after rising CLK
     - 0.75 ns
     -
     - input_hold row (trials at 0.5 ns), every corner
   * - tREC
     - RST_N high before the first rising CLK
     - 2.5 ns
     -
     - every testbench; 1.0 ns fell short at ss, 85 C (run J8)

The datasheet limits above hold margin over the simulated figures, which are
listed in the next table with the condition at which each was worst and the
limit of its row (run L1, extracted array, routed controller). The input
setup and hold figures come from the search that ``make input_timing`` now
runs outside CI, as it ran in CI in run I on commit dd9012c, on the routed
controller with the blocks that load it. In CI the input_setup and
input_hold rows judge trials in which every input of a kind changes 0.7 ns
ahead of or 0.5 ns after the rising edge, measured between the 50 % crossings
at the pins, and every trial passed at every corner and both temperature
ends (run L1).

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 22

   * - Figure
     - Worst
     - Worst at
     - Row limit
   * - Falling CLK to Q, slowest bit at 50 %
     - 1.199 ns
     - ss, 1.08 V, -40 C (0.732 ns at tt)
     - 1.5 ns, clock_to_q
   * - Rising CLK to 100 mV split on row 15
     - 1.945 ns
     - ss, 1.08 V, 85 C (1.247 ns at tt)
     - 3 ns, bitline_split
   * - Sense decision ahead of precharge
     - 0.280 ns
     - ff, 1.32 V, -40 C
     - at least 0.2 ns, phase_sense_decided
   * - Input setup (WE; A 0.342, D 0.445, CE 0.629 ns), search of run H
     - 0.641 ns
     - ss, 1.08 V, 85 C (0.642 ns at -40 C, run I)
     - 0.7 ns, input_setup trials
   * - Input hold (CE; WE 0.259 ns, A and D below 0 ns), search of run H
     - 0.272 ns
     - ff, 1.32 V, 85 C
     - 0.5 ns, input_hold trials
   * - Read errors with CLK 4 ns high and 4 ns low
     - 0
     - every corner, both ends
     - 0, clock_shape

The read access time from the rising edge is tCH plus tCQ, so Q is valid
6.20 ns after the rising edge at 100 MHz and 50 % duty cycle in the worst
case (run L1). The figures of run L1 come from a read path testbench that
integrates each read at reltol 1e-4, and are about 3 % shorter than those of
run H (1.233 ns to Q, 2.013 ns to the split), whose testbenches ran at 1e-3
and came out late against a tight reference. The input search passes the trial closest to each failing edge
on a grid of 0.1 ns for A and D and 0.2 ns for CE and WE setup, and the
hold of CE and WE is a single trial with the input changing 0.3 ns after
the edge, so each figure lies at or above the true edge. Run H searched on
the whole macro. The input timing testbench now simulates the routed
controller with the decoder, write drivers, sense amplifiers and precharge
row that load it, and at ss, 1.08 V and 85 C it passed and failed the same
trials and gave the same figures within 0.2 ps (run J4). Q holds its value from one read to the next, through writes and
idle cycles.

The clock_shape row runs a clock of 4 ns high and 4 ns low (8 ns period)
through writes and reads of rows 15 and 14 with the data flipped in between,
and checks every Q read, at every corner and both temperature ends.
``make clock_sweep``, outside CI, runs the same accesses with one phase
shortened and the other held at 5 ns, from 4 ns down in steps of 0.5 ns to
2 ns and of 0.25 ns below, at ss and ff and both temperature ends (run J14,
routed controller, extracted array). At ss, 1.08 V every read was right with
CLK 1.75 ns high and with CLK 1.75 ns low, at -40 C and at 85 C, and 1.5 ns
gave 16 wrong bits high and 24 (-40 C) or 32 (85 C) low. At ff, 1.32 V every
step passed, down to the last one of 1.0 ns. The 4 ns minimums of the timing
table hold 2.25 ns over the slow corner's figures; sf and fs and a shortened
phase with the other below 5 ns were not swept.

The falling CLK to Q delay at tt agrees with the transistors within
0.97 % in the model: 0.758 ns against 0.751 ns on the transistors with the
extracted array (model_agreement row, run L1). Access time from the rising
edge is 5.758 ns in the model and 5.751 ns on the transistors at tt (run K5).

6 Power
-------

The figures below were simulated at tt, 1.2 V and 27 C on the whole macro with
the extracted array and the routed controller (run H). A read is the read of a
word whose every bit differs from the previous read, and a write writes the
inverse of the word last read.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Read energy per access
     - 1.834 pJ
     - 2 pJ (read_energy row)
   * - Write energy per access
     - 2.485 pJ
     - none
   * - Supply current with CLK stopped low after an idle cycle, whole macro
     - 0.048 uA
     - none

Standby leakage of the array and precharge row is worst at ff, 1.32 V and
85 C, where it is 0.414 uA against a limit of 1 uA (standby_leakage
row, extracted array, run H). The read energy splits between the blocks as
follows (run H). The write driver and sense amplifier rows are the two supply
pins of the columns.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - Read energy
   * - Controller (PRE_B, WL_EN and SAE drivers, registers)
     - 0.599 pJ
   * - Decoder and wordlines
     - 0.068 pJ
   * - Array and precharge row
     - 0.426 pJ
   * - Write drivers
     - 0.000 pJ
   * - Sense amplifiers and Q loads
     - 0.741 pJ

7 Margins
---------

The cell and sense margins are simulated on the schematics with the kit's
mismatch models. The read and write margin rows judge the mean less three
standard deviations of their samples at 1.08 V and both temperature ends on
every corner, and the offset rows judge the standard deviation at each
corner's own supply and temperature. The table gives the worst
corner of each at 30 samples (run H) and at 300 samples (runs M1, M2 and M5,
made by ``make margins300`` outside CI).

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 14 24

   * - Margin
     - Worst corner
     - 30 samples
     - 300 samples
     - Limit
   * - Read static noise margin, mean - 3 sigma
     - ff, 1.08 V, 85 C
     - 109.5 mV
     - 104.9 mV
     - at least 60 mV
   * - Write margin, mean - 3 sigma
     - sf, 1.08 V, -40 C
     - 212.6 mV
     - 216.8 mV
     - at least 120 mV
   * - Sense offset, sigma
     - fs, 1.08 V, 85 C
     - 11.85 mV
     - 11.08 mV
     - at most 15 mV
   * - Sense offset after Q = 1, sigma
     - fs, 1.08 V, 85 C
     - 11.92 mV
     - 11.11 mV
     - at most 15 mV

The nominal cell has a read static noise margin of 158.7 mV at fs, 1.08 V and
85 C, and its worst sample of 30 there has 123.3 mV (run E7, section 10). The
sense amplifier's offset without mismatch is -1.15 mV at tt and -0.90 mV at
fs (model_sense_offset rows, run L1).

The drawn column is judged on its extracted netlist by its own configuration
(column_sense_offset). Its offset sigma at fs is 12.47 mV over 30 samples
(run N1) and 10.94 mV over 300 (run N7), against 11.85 and 11.08 mV on the
schematic. A sigma of 30 samples moves by some 13 % from one set of draws to
another, and the extracted netlist hands the draws to its devices in an order
of its own, so the 300-sample figures are the ones to compare. With the
0.6 um set and clear PMOS of design failure 5.8 the sigma over 30 samples is
10.63 mV (run Y8), and 300 samples were not run on that column. The
extracted column's offset without mismatch is -0.23 mV at tt (run Y5).

8 Area
------

The array (run S1) and the column periphery are drawn in Magic, and the
controller is placed and routed by the kit's stock OpenROAD flow (run F2).
Their sizes are given below. The decoder has a schematic but no layout yet,
so the macro's total area is not given.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Size
     - Area
   * - Bitcell
     - 3.28 x 1.50 um
     - 4.92 um2
   * - Array with two tap rows and the precharge row
     - 53.1 x 29.4 um
     - 1561.1 um2
   * - Column periphery, one column at the bitcell's pitch
     - 3.28 x 26.31 um
     - 86.3 um2
   * - Row of 16 columns above the precharge row
     - 52.48 x 26.31 um
     - 1380.7 um2
   * - Controller core, 84 cells at 44 % utilisation (routed die of the
       stock flow 101.3 x 101.3 um)
     - 65.0 x 65.0 um
     - 4226 um2

8.1 Column layout
~~~~~~~~~~~~~~~~~

The column in the repository is its first layout (runs N1 and Z5). The
changes of design failures 5.8 to 5.10, whose figures are given below with
their runs Y, were taken back after run L4 (design failure 5.12).

``scripts/draw_column.tcl`` draws flebit_column in Magic at the bitcell's
3.28 um pitch. The row of 16 stands above the precharge row with every odd
column mirrored about its own centre line, as the array mirrors its odd
columns, so that each column's BL meets the array's BL. The wells run
0.2 um past the outer edges of the row, which the areas above leave out.
From the array's side up, a column holds the write driver, MTAIL, the input
quad, the StrongARM latch with its reset devices, the SR latch, the Q buffer
and the data inverter. BL and BLB come up on Metal3 at 0.45 and 2.83 um, the
array's tracks, into the write driver's drains and the input gates. SAE,
RST_N, WEN_COL, VDD_SENSE, VDD_WRITE and VSS run across the row on Metal2, and
VSS also runs on Metal3 at both column edges. SAE is drawn as two rails, one at
MTAIL and one at the reset devices, which the level above the row joins.
D enters on Metal4 and Q leaves on Metal3 at the top edge.

The input pair is a common-centroid quad in two rows of four fingers, A B B A
over B A A B, where A is MINL and B is MINR. Row 2 and all its wiring are
row 1 turned 180 degrees about the quad's centre, which carries every BL net
onto its BLB partner. The latch and reset devices are mirrored about the
column's centre line, and VSS shields keep the two cross-coupling lines and
the two far gate straps off the blocks on either side. The extracted wiring of
each pair of nodes is given below (run Y5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Nodes
     - BL side
     - BLB side
     - Difference
   * - BL, BLB
     - 5.820 fF
     - 5.807 fF
     - 0.22 %
   * - drain_bl, drain_blb
     - 4.270 fF
     - 4.270 fF
     - 0.00 %
   * - set_n, clear_n
     - 2.347 fF
     - 2.335 fF
     - 0.51 %

The column carries 38.56 fF of extracted wiring in all, of which 2.24 fF is
on state_n and 0.99 fF on state. The SR latch's set and clear PMOS (MSETP1
and MCLRP1) are 0.6 um wide, so that the wiring of state costs less of the
read (design failure 5.8). The read from SAE to Q in the sense bench takes
0.556 ns at tt and 0.969 ns at ss, 1.08 V and -40 C on the extracted column
(run Y5), against 0.47 ns at tt (run N3) and 0.801 ns at ss (run Y1) on the
schematic column with 0.3 um set and clear PMOS. The offset without mismatch
is -0.23 mV at tt (run Y5).

The whole macro with the extracted array and the extracted column gives the
read figures below at -40 C (runs Y6 and Y7), where clock to Q and the
sense decision are at their worst. The 85 C points were not run on this
column.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss, 1.08 V
     - ff, 1.32 V
     - Row limit
   * - Falling CLK to Q, slowest bit
     - 1.434 ns
     - 0.554 ns
     - at most 1.5 ns
   * - Sense decision ahead of precharge
     - 0.202 ns
     - 0.225 ns
     - at least 0.2 ns
   * - Rising CLK to 100 mV split on row 15
     - 1.812 ns
     - 0.845 ns
     - at most 3 ns
   * - Bitline overshoot
     - 24.6 mV
     - 29.9 mV
     - at most 100 mV
   * - Bitline kick at sense reset
     - 26.5 mV
     - 38.9 mV
     - at most 100 mV

The sense decision at ss comes within 0.5 ps of that of the column drawn
before design failure 5.8 (0.2024 ns, run X1), because the set and clear
PMOS that speed the SR latch add load to set_n and clear_n, which the edge
runs of design failure 5.10 take off again.

The pitch forced the layout choices listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Choice
     - Reason
   * - Dummy gates of the input quad
     - Poly only, 0.07 um beyond each end of both rows, tied to VSS
     - A dummy gate on the diffusion with a contacted end of its own takes a
       row to 3.36 um.
   * - Gate contacts of the outer input fingers
     - Set 0.045 um outward of their gates
     - They clear the tail strips that pass between them by 0.18 um.
   * - PMOS latch gates
     - Stepped 0.33 um outward of the NMOS latch gates
     - The four reset devices, 0.30 um heads at a 0.51 um pitch, fit over the
       shared VDD diffusion between them.
   * - MCLRP3
     - In a second VDD_SENSE well beside MOUTP
     - A fifth gate in the SR latch's PMOS row does not fit with the set and
       clear devices mirrored.

9 Figures not met
-----------------

Every row of the specification and every own row was met in run L1, and the
two stretch rows as well, with the column's schematic in the macro. On the
extracted column the macro missed read_energy (run L3), so the macro keeps the
schematic and four items stand open in the pending list, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Item
     - Figure
     - Aim and reason
   * - read_energy_aim
     - 1.834 pJ per read at tt (run H)
     - About 1.6 pJ, kept for margin under the 2 pJ limit. What is left
       needs another sense circuit or a replica-timed wordline.
   * - ci_wall_time
     - 37.4 minutes of CI wall time and 14,584 CPU s on 8 cores (run L1;
       84 minutes in run I); 61.0 minutes and 24,196 CPU s on the slower
       machine of run L6
     - 30 minutes and 12,600 CPU s. The pattern runs take about 18 minutes
       each (run L1).
   * - pattern_step_accuracy
     - Wordline, SAE and Q crossings of the pattern testbench up to 87 ps
       late at ss against a 10 ps reference (run K16)
     - 10 ps. The settings that meet it cost at least 1.43 times the run,
       and the timing rows are judged by testbenches at reltol 1e-4.
   * - column_in_macro
     - 2.171 pJ per read at tt on the extracted column of run L3; the sense
       decision 0.2024 ns ahead of precharge at ss, 1.08 V, -40 C on the
       first column layout (run X1); that first layout, the one in the
       repository, is over the 2 pJ read energy limit as well
     - read_energy at most 2 pJ on the extracted column, with margin on the
       sense decision. The column's wiring (38.6 fF) costs the sense
       amplifiers 0.16 pJ a read and the controller 0.05 pJ.

10 Curves
---------

The curves below are drawn by ``scripts/datasheet_plots.py`` from the runs
named under each.

.. figure:: butterfly.png

   Read butterfly curves at fs, 1.08 V and 85 C, the corner of the smallest
   read margin at 30 samples. Nominal cell (158.7 mV) and the worst of 30
   mismatch samples (123.3 mV, sample 24), schematic, run E7.

.. figure:: bitline_ss.png

   One read of row 15 at ss, 1.08 V and 85 C, with the extracted array and
   the routed controller, run E9. The wordline opens 1.9 ns after CLK rises,
   once the address has reached the row drivers, and BLB0 is discharged
   before the falling edge. When SAE rises, the input pair of the sense
   amplifier kicks the floating bitlines down, BL0 by 0.23 V and BLB0 to
   -0.1 V, after the decision has been made. Precharge turns back on before
   SAE falls, and Q0 rises 1.23 ns after the falling edge.

.. figure:: shmoo.png

   Pattern errors against supply at the five corners, whole macro with the
   extracted array. The points at each corner's own supply and at tt and
   0.9 V come from run H, with the routed controller. The other points come
   from run E8, with the synthesised controller. Grey points gave no error
   count: at ff and 0.9 V ngspice stopped with a time step too small, and
   at ff and 1.08 V and at ss and 1.32 V the runs passed their 30-minute
   limit on a machine shared with five other simulations. The remaining
   points of the grid were not run.

.. figure:: flebit_array.png

   Drawn array, 53.1 x 29.4 um, layout of run S1.

.. figure:: flebit_column.png

   Drawn column periphery, 3.28 x 26.61 um, write driver at the bottom and
   data inverter at the top, run Y9.

11 Runs
-------

Each figure above names one of the runs below. Runs H and L1 are runs of
``.ci/run`` on a clean clone with an empty HOME, run L6 the same with every
run limit of the macro's configuration tripled in the clone, and run S1 is
a run of ``signoff run`` on the array's configuration. The other runs are
``signoff sim`` runs of one bench or target, made on 2026-12-25 and
2026-12-26 and listed in "flebit runs and studies", section 12, where each
names its commit.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - State
   * - H
     - ``.ci/run`` on a clean clone, empty HOME
     - commit 447e9da, routed controller, extracted array
   * - L1
     - ``.ci/run`` on a clean clone, empty HOME
     - commit 0790fad, routed controller, extracted array
   * - L6
     - ``.ci/run`` on a clean clone, empty HOME, ``patience = 3`` in the
       clone's ``signoff/flebit.toml``
     - commit a560cf0, on the slower machine of 2026-12-27
   * - S1
     - ``signoff run signoff/flebit_array.toml``
     - commit 2c3e556, array drawn in Magic
   * - K5
     - ``signoff sim signoff/flebit.toml model model_blocks``
     - commit 7d4b930
   * - K16
     - pattern deck over ten accesses at ss and tt against a 10 ps reference
     - commits 48a3040 and dd47014
   * - E7
     - ``signoff sim signoff/flebit.toml snm --corner fs --at temp=85``, with
       ``--samples 0`` and with ``--samples 30``
     - commit 5aa3439, bitcell schematic
   * - E8
     - ``signoff sim signoff/flebit.toml pattern`` at the supplies of the
       shmoo, ``-j 1``
     - commit 5aa3439, synthesised controller
   * - E9
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at
       temp=-40,85``, waveforms written by ``scripts/datasheet_plots.py``
     - commit d3f7ef4, routed controller
   * - F2
     - ``signoff sim signoff/flebit.toml flow``
     - commit 54dda6c
   * - M1, M2, M5
     - ``make margins300`` (read_snm, write_margin and sense_offset rows at
       300 samples)
     - bitcell of commit eb1ab60, sense amplifier of commit 3ea9c47
   * - P5
     - ``make model-typical``
     - commit d3f7ef4, routed controller
   * - N1
     - ``signoff run signoff/flebit_column.toml -j 2``
     - commit e057186, extracted column
   * - N2
     - ``signoff sim signoff/flebit.toml sense --corner tt -j 2``
     - commit e057186, column schematic
   * - N3
     - ``signoff sim`` of the sense bench at tt, ``--samples 0``, on the
       schematic and on the column layouts before design failures 5.5 and 5.6
       were fixed
     - working tree before commit e057186
   * - N4
     - ``signoff sim signoff/flebit_column.toml sense --corner tt --samples 0``
     - commit e057186, extracted column
   * - N5
     - ``signoff sim signoff/flebit_column.toml sense --corner fs --samples
       30`` with the narrow-pair fault's first form (design failure 5.7)
     - working tree before commit e057186
   * - N6
     - ``make views`` (``scripts/layout_views.py --cell flebit_column``)
     - commit e057186
   * - N7
     - ``signoff sim signoff/flebit_column.toml sense --corner fs --samples
       300 -j 2``
     - commit e057186, extracted column
   * - Y1
     - ``signoff sim signoff/flebit_column.toml sense --corner ss --samples
       0``, on the extracted column and, through a copy of the configuration
       without the layout key, on the schematic; a copy of the sense deck that
       records the 50 % crossing of each stage, run by ngspice on both
       netlists, on copies with the wiring capacitors of one group of nets
       removed and on a copy of the layout with one strap erased
     - commit 70e526e
   * - Y2
     - ``signoff sim signoff/flebit.toml bitline --corner ss -j 2``
     - commit f917c55, extracted column
   * - Y3
     - ``signoff sim signoff/flebit_column.toml sense --samples 0`` at ss and
       tt, and the stage-crossing copy of the sense deck on its netlist with
       single capacitors removed or device widths changed
     - commit f917c55, extracted column
   * - Y4
     - ``signoff run signoff/flebit_column.toml -j 2``
     - commit f917c55, extracted column
   * - Y5
     - ``signoff sim signoff/flebit_column.toml sense --samples 0`` at ss and
       tt
     - commit a597219, extracted column
   * - Y6
     - ``signoff sim signoff/flebit.toml bitline --corner ss --at temp=-40 --at
       vdd=1.08``
     - commit a597219, extracted column
   * - Y7
     - ``signoff sim signoff/flebit.toml bitline --corner ff --at temp=-40``
     - commit a597219, extracted column
   * - Y8
     - ``signoff run signoff/flebit_column.toml -j 2``
     - commit a597219, extracted column
   * - Y9
     - ``scripts/layout_views.py --cell flebit_column``, the column's line of
       ``make views``
     - commit a597219
