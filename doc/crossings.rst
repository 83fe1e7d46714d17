.. ==============================================================================
.. crossings.rst  corner crossings of the supply and temperature ranges
.. ==============================================================================

Corner crossings
================

The supply range (1.08 to 1.32 V) and the temperature range (-40 to 85 C) hold
at every process corner, while the locked corners tie ss and ff to one end of
each and to one wiring corner. The shortest testbench of each block was run
once more at the crossings that the locked rows do not reach, and every figure
below comes from those runs.

1 Conditions
------------

The crossings are listed in the table below. The corners ss_bcs and ff_wcs are
defined in ``scripts/crossings.toml``, which includes ``signoff/flebit.toml``
(or ``signoff/flebit_array.toml`` with ``-D config=flebit_array``) and adds
only these two corners, so CI never runs them. Each run takes the supply and
temperature that its bench's rows fix, and otherwise the corner's own. The
wiring crossings are therefore run at -40 C, except the leakage bench, whose row
fixes 1.32 V and 85 C. The bitcell, write-driver and bitline benches run at
1.08 V at ff_wcs too.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 40

   * - Crossing
     - Process
     - Wiring (res, cap, hbt)
     - Supply and temperature
   * - Slow and cold
     - ss
     - wcs
     - 1.08 V, -40 C
   * - Fast and hot at low supply
     - ff
     - bcs
     - 1.08 V, 85 C
   * - Slow transistors, best wiring (ss_bcs)
     - ss
     - bcs
     - 1.08 V, -40 C
   * - Fast transistors, worst wiring (ff_wcs)
     - ff
     - wcs
     - 1.32 V, -40 C

The slow and cold crossing is the locked ss corner itself, which every row of
these benches already runs at 1.08 V and -40 C. Only the array leakage bench,
whose row is set at ff alone, was run there.

The whole-macro benches (overshoot, bitline) simulate the array extracted by
``signoff`` with the other cells as schematics. The bitcell, write-driver,
sense and controller benches are schematics, and the mismatch benches use
signoff's fixed seeds with 30 samples.

The sense, overshoot, bitline and controller crossings were run again on
commit b90d3be, after the sense amplifier's reset PMOS were made weak (design
failure 2.7), and the table gives those runs. The bitcell, write-driver and
leakage crossings simulate no sense amplifier and were not repeated. The
scaled-wiring run of section 3 was made with the former reset PMOS.

The overshoot bench of these runs is now part of the bitline bench, whose one
deck a point prints the split, the excursions, clock to Q and the short-clock
errors, and ``make crossings`` runs that bench in its place. The crossings
were not run again with the merged deck.

2 Results
---------

Every run was made with the command below. The snm, write, write_driver and
sense runs add ``--samples 30``, and the leakage runs add
``-D config=flebit_array``. ``make crossings`` repeats all of them except the
run of section 3.

.. code-block:: sh

   signoff sim scripts/crossings.toml BENCH --corner C --at temp=T --at vdd=V \
       --out build/signoff/crossings_NAME -j 3

The table gives each figure against the limit of its row in
``signoff/flebit.limits.toml``, ``signoff/flebit.toml`` or
``signoff/flebit_array.limits.toml``. A mean - 3 sigma figure is the lower end
of the mean ± 3 sigma that signoff prints, and the sigma is over 30 samples.
A flip count is the largest of 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 10 9 17 20 9 9 12 14

   * - Block
     - Bench
     - Crossing
     - Figure
     - Value
     - Limit
     - Result
     - Run folder
   * - Bitcell
     - snm
     - ss, 1.08 V, -40 C, bcs
     - read_snm_mv, mean - 3 sigma
     - 186.4 mV
     - at least 60 mV
     - met
     - crossings_cell_ss_bcs
   * - Bitcell
     - write
     - ss, 1.08 V, -40 C, bcs
     - write_margin_mv, mean - 3 sigma
     - 217.8 mV
     - at least 120 mV
     - met
     - crossings_cell_ss_bcs
   * - Bitcell
     - snm
     - ff, 1.08 V, -40 C, wcs
     - read_snm_mv, mean - 3 sigma
     - 143.4 mV
     - at least 60 mV
     - met
     - crossings_cell_ff_wcs
   * - Bitcell
     - write
     - ff, 1.08 V, -40 C, wcs
     - write_margin_mv, mean - 3 sigma
     - 307.7 mV
     - at least 120 mV
     - met
     - crossings_cell_ff_wcs
   * - Write driver and row driver
     - write_driver
     - ff, 1.08 V, 85 C, bcs
     - flips_missed
     - 0
     - at most 0
     - met
     - crossings_write_driver_ff_hot
   * - Write driver and row driver
     - write_driver
     - ss, 1.08 V, -40 C, bcs
     - flips_missed
     - 0
     - at most 0
     - met
     - crossings_cell_ss_bcs
   * - Write driver and row driver
     - write_driver
     - ff, 1.08 V, -40 C, wcs
     - flips_missed
     - 0
     - at most 0
     - met
     - crossings_cell_ff_wcs
   * - Sense amplifier
     - sense
     - ff, 1.08 V, 85 C, bcs
     - offset_mv, sigma
     - 11.9 mV
     - at most 15 mV
     - met
     - crossings_sense_ff_hot
   * - Sense amplifier
     - sense
     - ff, 1.08 V, 85 C, bcs
     - offset_q1_mv, sigma
     - 12.0 mV
     - at most 15 mV (sense_offset_q1)
     - met
     - crossings_sense_ff_hot
   * - Sense amplifier
     - sense
     - ss, 1.08 V, -40 C, bcs
     - offset_mv, sigma
     - 9.3 mV
     - at most 15 mV
     - met
     - crossings_sense_ss_bcs
   * - Sense amplifier
     - sense
     - ss, 1.08 V, -40 C, bcs
     - offset_q1_mv, sigma
     - 9.3 mV
     - at most 15 mV (sense_offset_q1)
     - met
     - crossings_sense_ss_bcs
   * - Sense amplifier
     - sense
     - ff, 1.32 V, -40 C, wcs
     - offset_mv, sigma
     - 11.2 mV
     - at most 15 mV
     - met
     - crossings_sense_ff_wcs
   * - Sense amplifier
     - sense
     - ff, 1.32 V, -40 C, wcs
     - offset_q1_mv, sigma
     - 11.4 mV
     - at most 15 mV (sense_offset_q1)
     - met
     - crossings_sense_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - pre_margin_ns
     - 0.810 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - addr_margin_ns
     - 0.415 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - wl_off_margin_ns
     - 0.715 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - sae_reset_margin_ns
     - 0.361 ns
     - at least 0.1 ns
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - sae_end_margin_ns
     - 3.577 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ff, 1.08 V, 85 C, bcs
     - sae_on_write, wen_col_on_read, reset_outputs_on, idle_outputs_on,
       register_errors
     - 0 each
     - at most 0
     - met
     - crossings_macro_ff_hot
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - pre_margin_ns
     - 0.949 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - addr_margin_ns
     - 0.306 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - wl_off_margin_ns
     - 0.741 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - sae_reset_margin_ns
     - 0.396 ns
     - at least 0.1 ns
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - sae_end_margin_ns
     - 3.309 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ss, 1.08 V, -40 C, bcs
     - sae_on_write, wen_col_on_read, reset_outputs_on, idle_outputs_on,
       register_errors
     - 0 each
     - at most 0
     - met
     - crossings_macro_ss_bcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - pre_margin_ns
     - 0.494 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - addr_margin_ns
     - 0.232 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - wl_off_margin_ns
     - 0.427 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - sae_reset_margin_ns
     - 0.223 ns
     - at least 0.1 ns
     - met
     - crossings_macro_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - sae_end_margin_ns
     - 4.121 ns
     - at least 0.2 ns
     - met
     - crossings_macro_ff_wcs
   * - Controller
     - ctrl_phases
     - ff, 1.32 V, -40 C, wcs
     - sae_on_write, wen_col_on_read, reset_outputs_on, idle_outputs_on,
       register_errors
     - 0 each
     - at most 0
     - met
     - crossings_macro_ff_wcs
   * - Array and read path
     - overshoot
     - ff, 1.08 V, 85 C, bcs
     - overshoot_mv
     - 28.6 mV
     - at most 100 mV
     - met
     - crossings_macro_ff_hot
   * - Array and read path
     - overshoot
     - ss, 1.08 V, -40 C, bcs
     - overshoot_mv
     - 28.2 mV
     - at most 100 mV
     - met
     - crossings_macro_ss_bcs
   * - Array and read path
     - overshoot
     - ff, 1.32 V, -40 C, wcs
     - overshoot_mv
     - 35.7 mV
     - at most 100 mV
     - met
     - crossings_macro_ff_wcs
   * - Array and read path
     - overshoot
     - ff, 1.08 V, 85 C, bcs
     - reset_kick_mv
     - 33.0 mV
     - at most 100 mV
     - met
     - crossings_macro_ff_hot
   * - Array and read path
     - overshoot
     - ss, 1.08 V, -40 C, bcs
     - reset_kick_mv
     - 36.8 mV
     - at most 100 mV
     - met
     - crossings_macro_ss_bcs
   * - Array and read path
     - overshoot
     - ff, 1.32 V, -40 C, wcs
     - reset_kick_mv
     - 46.7 mV
     - at most 100 mV
     - met
     - crossings_macro_ff_wcs
   * - Array and read path
     - bitline
     - ff, 1.08 V, 85 C, bcs
     - split_ns
     - 1.315 ns
     - at most 3 ns
     - met
     - crossings_macro_ff_hot
   * - Array and read path
     - bitline
     - ff, 1.08 V, 85 C, bcs
     - restore_mv
     - 0.020 mV
     - at most 10 mV
     - met
     - crossings_macro_ff_hot
   * - Array and read path
     - bitline
     - ss, 1.08 V, -40 C, bcs
     - split_ns
     - 1.786 ns
     - at most 3 ns
     - met
     - crossings_macro_ss_bcs
   * - Array and read path
     - bitline
     - ss, 1.08 V, -40 C, bcs
     - restore_mv
     - 4.5e-6 mV
     - at most 10 mV
     - met
     - crossings_macro_ss_bcs
   * - Array and read path
     - bitline
     - ff, 1.08 V, -40 C, wcs
     - split_ns
     - 1.179 ns
     - at most 3 ns
     - met
     - crossings_bitline_ff_wcs
   * - Array and read path
     - bitline
     - ff, 1.08 V, -40 C, wcs
     - restore_mv
     - 7.2e-5 mV
     - at most 10 mV
     - met
     - crossings_bitline_ff_wcs
   * - Array and read path
     - bitline
     - ss, 1.08 V, -40 C, extracted wiring x 1.1
     - split_ns
     - 1.799 ns
     - at most 3 ns
     - met
     - crossings_bitline_ss_r17
   * - Array and read path
     - bitline
     - ss, 1.08 V, -40 C, extracted wiring x 1.1
     - restore_mv
     - 4.5e-6 mV
     - at most 10 mV
     - met
     - crossings_bitline_ss_r17
   * - Array standby leakage
     - leakage
     - ss, 1.08 V, -40 C, wcs
     - standby_ua
     - 0.000202 uA
     - at most 1 uA
     - met
     - crossings_leakage_ss_cold
   * - Array standby leakage
     - leakage
     - ff, 1.08 V, 85 C, bcs
     - standby_ua
     - 0.366 uA
     - at most 1 uA
     - met
     - crossings_leakage_ff_hot
   * - Array standby leakage
     - leakage
     - ss, 1.32 V, 85 C, bcs
     - standby_ua
     - 0.0052 uA
     - at most 1 uA
     - met
     - crossings_leakage_ss_bcs
   * - Array standby leakage
     - leakage
     - ff, 1.32 V, 85 C, wcs
     - standby_ua
     - 0.414 uA
     - at most 1 uA
     - met
     - crossings_leakage_ff_wcs

No block stopped working and no figure missed its limit at any crossing. The
smallest margin is the address margin at ff, 1.32 V and -40 C (0.232 ns
against 0.2 ns).

3 Wiring of the extracted array
-------------------------------

The wiring corner reaches only the kit's passive devices. Of these benches,
only the write-driver testbench holds any (its bitline and wordline loads are
``cparasitic``). The controller bench loads its outputs with fixed capacitors,
and the extracted array's wiring is fixed capacitance, so wcs at ss judges the
array with nominal wiring (design review R17).

To bound this, one ss run scaled the extracted wiring by hand. The netlist
written by ``signoff extract signoff/flebit_array.toml flebit_array`` had every
capacitor multiplied by 1.1 with awk (707.7 fF in total before, 778.5 fF
after) into ``build/extracted_scaled/flebit_array.spice``. A scratch
configuration, ``build/extracted_scaled/r17.toml``, includes
``signoff/flebit.limits.toml``, lists the same cells and bitline bench as
``signoff/flebit.toml``, and gives the flebit_array cell
``extracted = "build/extracted_scaled/flebit_array.spice"``. signoff accepted
it. The run was made with:

.. code-block:: sh

   signoff sim build/extracted_scaled/r17.toml bitline --corner ss \
       --at temp=-40 --at vdd=1.08 --out build/signoff/crossings_bitline_ss_r17 -j 1

The bitline split grew from 1.788 ns (the first crossings_macro_ss_bcs run,
same transistors and nominal extracted wiring) to 1.799 ns, and the restore figure did not
change. Neither file under ``build/`` is kept in the repository.

4 Figures first left unjudged
-----------------------------

In the first runs signoff left two figures unjudged, reporting for each that it
seems not to be printed in its row's unit: restore_mv at ff, 1.08 V and 85 C
(0.020 mV) and standby_ua at ss, 1.08 V and -40 C (0.000202 uA). The bitline
bench in ``signoff/flebit.toml`` and the leakage benches now list these
figures in ``as_printed``, and both crossings were run again
(crossings_bitline_ff_hot and crossings_leakage_ss_cold), which gave the same
values and judged both as met. The later crossings_macro_ff_hot run judged
restore_mv as met too.

5 Not run
---------

The following were not run, for the reasons given:

- Slow and cold for every bench but leakage, because the locked ss corner
  already runs each of their rows at 1.08 V and -40 C.
- The snm and write benches at ff, 1.08 V and 85 C, because read_snm and
  write_margin already run ff at 1.08 V at both temperature ends.
- The wiring crossings at 85 C (and the leakage bench at -40 C), because each
  crossing was run once at the temperature named in section 1.
- The pattern and energy benches, which are not the shortest bench of any
  block.
