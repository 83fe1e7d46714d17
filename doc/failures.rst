.. ==============================================================================
.. failures.rst  design failures met and how each was fixed
.. ==============================================================================

Design failures
===============

Each failure met while building the macro is kept here with its cause and fix.

1 Bitcell
---------

1.1 Read bump above the state check
    The first cut (0.30/0.13 pull-down) let the low storage node rise 130 to
    175 mV with the wordline open and both bitlines at VDD, so the cell held
    only 0.84 to 0.89 VDD between its nodes at 1.08 V and failed the
    0.9 VDD state check at every corner, worst at ff and 85 C. The pull-down
    was widened to 0.70 um, which brings the worst of 30 samples to 0.906 VDD.

1.2 Write margin lost to the wider pull-down
    The wider pull-down lowered the trip point of the opposite inverter, and
    the write margin at sf and -40 C fell to 110 mV (mean - 3 sigma) against
    the 120 mV limit. The pull-up was lengthened from 0.13 to 0.18 um so that
    the access device wins the write, giving 174 mV.

1.3 False margin on a cell with one stable state
    The first butterfly extraction took the largest gap on each side of the
    diagonal and reported a positive margin for curves that cross only once.
    The lobes are now split at the metastable crossing, and curves with no
    such crossing give a margin of zero.

2 Testbenches
-------------

2.1 Interpolated output off the rails
    With .options interp, ngspice 45 wrote clock and bitline samples tens of
    volts outside the rails on the whole macro, and the first bitline run
    measured a split before the clock edge. The option was removed from every
    whole-macro deck.

2.2 Clock threshold in a control section
    A measure written as ``when v(clk)={vdd/2}`` inside ``.control`` is not
    evaluated as a parameter and found the wrong edge. The threshold is now
    taken from the simulated supply vector.
