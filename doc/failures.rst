.. ==============================================================================
.. failures.rst  design failures met and how each was fixed
.. ==============================================================================

Design failures
===============

Each failure met while building the macro is kept here with its cause and fix.
The figures come from ``signoff sim`` runs of the block's own testbench at the
corner named, made while the block was sized, 30 mismatch samples where a
sigma or a mean minus 3 sigma is given. The figures after each fix are those
of sign-off run A in the README where that run covers them.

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

1.4 Pull-down sized for a check taken at the wrong time
    The 0.70 um pull-down of 1.1 was chosen to pass a state check that the
    write bench took with its wordline already open, where a read lifts the
    low node by design. Once every check was moved to a time with the
    wordlines closed, the pull-down went back to 0.30/0.13 um, chosen from
    30-sample runs of the snm and write benches before the cell was drawn
    (0.25 um gave 97 mV read SNM, a 0.13 um pull-up length lost the write
    margin target).

2 Sense amplifier
-----------------

2.1 Offset from the SR latch load
    The StrongARM outputs first drove the top device of each NAND stack, so
    their load depended on the latch state and the amplifier showed 63.5 mV of
    offset with no mismatch. The outputs now drive the foot of each stack,
    which leaves -0.9 mV.

2.2 Latch mismatch reaching the input
    With 1/0.5 um inputs, a 1 um tail and a 0.6/0.2 um NMOS latch, the input
    pair had a gain of about one with the bitlines near VDD, and the offset
    sigma was 31 mV at tt. Wide short inputs (4/0.13 um), a 0.4 um tail and a
    1.2/0.3 um NMOS latch brought it to 11.2 mV.

2.3 No decision at ss and -40 C
    Near the threshold both outputs hung at about 0.46 V for over 1 ns with a
    0.4/0.2 um PMOS latch. The PMOS latch was changed to 0.6/0.13 um and the
    bench's SAE high time from 2 to 3 ns in the same step, so either change
    may be the fix.

2.4 Slow resolution at ss
    The 0.3 um tail and the 0.15 um NAND pull-up made Q take 0.87 to 0.90 ns
    after SAE at ss. A 0.4 um tail and 0.4 um NAND PMOS bring it to 0.71 ns.

2.5 Sense reset kicking the bitlines
    SAE stayed high for the whole low clock phase and fell at the rising edge,
    where precharge is released. The StrongARM's internal nodes then reset
    through the input pair's gate capacitance onto floating bitlines, which
    rose 330.6 mV above VDD before the next wordline opened (run D2). SAE
    is now a pulse that ends one delay cell after precharge is back on, which
    leaves 27.1 mV (run D1).

2.6 Sense energy held by the offset target
    The sense path took 0.844 pJ of a 1.921 pJ read at tt on the extracted
    array (run D4). A narrower tail, smaller set and clear stages and output
    inverter, and an input pair in four fingers saved about 9 % a column, to
    0.748 pJ (run D7), and moved the decision at ss from 0.65 to 0.71 ns
    after SAE to 0.76 to 0.88 ns in the sense bench. In scratch decks of the
    amplifier alone, the drain-node reset of the input pair took 20 to 23 fJ
    of each decision, and halving the input pair's area saved about 10 fJ
    but left the pair alone at about 10.8 mV of offset sigma, with the latch
    adding about 9 mV. In a copy with the input pair at 3/0.13 um in three
    fingers, the read fell from 1.793 to 1.717 pJ at tt but the offset sigma
    at fs rose from 11.8 to 14.4 mV, against the 15 mV limit (run D19), so
    the pair stays at 4 um. The 1.6 pJ aim for the read therefore needs
    another sense circuit or a self-timed wordline, and is left open.

2.7 Reset kick under precharge
    With the pulsed SAE the bitlines are restored to VDD before the sense
    amplifiers reset, but the 0.3/0.13 um reset PMOS pulled the StrongARM's
    drains and tail up within about 0.1 ns, and the input pair's channel
    charge left through its gates faster than the 0.6 um precharge devices
    could hold the bitlines. They rose 106 mV above VDD at ff, 1.32 V and
    -40 C (run D12), and one more delay cell before SAE fell gave 111 mV.
    The four reset PMOS are now 0.15/0.26 um, the same gate area on SAE, so
    the reset takes about 0.5 ns and the largest excursion is 47 mV there
    (run D14) and at most 54 mV at any corner at 1.32 V (run D15). The
    offset sigma rose by at most 0.4 mV, to 11.8 mV at fs (run D16).

3 Controller
------------

3.1 Late precharge release
    The first phase logic (AND clock gate, OR2, buffer) released PRE_B 0.49 ns
    after the clock edge and turned precharge back on at 6.43 ns at ss. The
    phases were rebuilt in inverted form with PRE_B two gates from CLK, giving
    0.33 and 6.28 ns.

3.2 Predecoder stand-in too fast
    The phase testbench first loaded its kit-gate predecoder stand-in with
    12 fF, which settled in 0.26 ns at ss and made the address margin look
    larger than the 0.6 ns predecoder budget allows. Its load was raised to
    85 fF so that it takes 0.6 ns at ss and -40 C.

3.3 False idle alarm
    The idle check of the phase testbench flagged SAE, which correctly stays
    high after a read until the next rising edge. The SAE window of the check
    now starts after the idle cycle's edge.

3.4 Wordline pulse that saved no energy
    To cut the read energy, the wordline was closed four delay cells after
    it opened instead of at the falling edge, in a copy of the project. At
    tt the read rose from 1.810 to 2.024 pJ (run D18). The bitlines swing
    rail to rail within 0.75 ns of the wordline's rise at tt, so the shorter
    window saved 8 fJ in the array, while each sg13g2_dlygate4sd3_1 cell
    took about 50 fJ a read. The three delay cells of the phase chain take
    about a quarter of the controller's 0.56 pJ. A wordline that closes once
    the split is enough needs a replica bitline, and was not built.

3.5 Data register outputs late after routing
    Through the stock flow with the tree builder's H-tree on the gated data
    clock (a root buffer and a leaf level behind u_data_clock_buf) and a
    buffer on every output port, D_R reached its port 1.19 ns after CLK at
    the slow Liberty corner, 0.19 ns past its 1.2 ns window less the clock
    uncertainty. That flow run's folder was not kept. The data clock is now
    split by hand ahead of the tree builder, which then builds nothing, into
    two sg13g2_buf_4 leaves of eight registers each, and outputs are driven
    by their registers directly. Worst setup slack is now 0.079 ns, at
    D_R[12] at the slow corner (runs F1 and F2).

3.6 Registers left on the clock by name
    The first clock split named its loads for get_pins, which cannot find a
    register whose name holds escaped brackets (``A_R\[3\]$_DFF_PN0_``). The
    four A_R registers stayed on CLK with only a warning, while the split
    reported six loads moved. The loads are now taken as pin objects from
    the net, and each new clock net is counted after the split.

3.7 Zero setup slack from a borrowing latch
    Worst setup slack read 0.000 ns at both corners. The paths from CE and
    WE into the two clock-gate latches arrive 6 ns after the rising edge,
    while the latches are transparent, and OpenSTA reports a path that
    borrows as met with zero slack. The flow figure judges such a path by
    what is left of its largest borrow (3.4 ns at the slow corner), and takes
    every other path's slack as reported.

3.8 Address late behind a register clock buffer
    The first clock split also gave the six registers clocked every cycle an
    sg13g2_buf_4 of their own, while the phase gates stayed on CLK. The
    phase testbench, rerun on the routed netlist of that flow run, found A_R
    valid 0.07 ns later than on the synthesised netlist at ff, -40 C, and the
    address margin fell from 0.232 to 0.172 ns against its 0.2 ns limit. That
    run's folder was not kept. These registers are now clocked from the CLK
    port directly, as synthesised, and the margin is 0.241 ns there (run F5).
    The flow's final report counts the port's 11 loads as one max-fanout
    violation against the Liberty default of 8 for the driver that the
    constraints assume. Its slew is 0.09 ns at the slow corner, and no slew
    or capacitance limit is broken (run F1).

4 Testbenches
-------------

4.1 Interpolated output off the rails
    With .options interp, ngspice 45 wrote clock and bitline samples tens of
    volts outside the rails on the whole macro, and the first bitline run
    measured a split before the clock edge. The option was removed from every
    whole-macro deck.

4.2 Clock threshold in a control section
    A measure written as ``when v(clk)={vdd/2}`` inside ``.control`` is not
    evaluated as a parameter and found the wrong edge. The threshold is now
    taken from the simulated supply vector.

4.3 Device draws moved by a model switch
    Setting mm_ok=0 on some kit devices to attribute offset changed the random
    draws of every other device. Offset is attributed with fixed gate-offset
    sources instead.

4.4 Sense ordering judged at Q
    The first cut of the sense ordering row measured the last Q bit at 50 %
    against the fall of PRE_B. At ss, 1.08 V and -40 C, Q followed 1 ps after
    precharge turned back on (runs E3 and E4), although every read was
    correct. Q comes from the set-reset latch behind the StrongARM stage, and
    that latch holds once the StrongARM outputs have split, whatever the
    bitlines do next. The row now measures the StrongARM outputs split by
    VDD/2 against the fall of PRE_B, 0.38 ns ahead at that corner (run E5).

4.5 Reads checked against the next word
    The first logic testbench around the model reported every read after the
    first with the previous word's data. Its check ran in a ``fork ...
    join_none`` inside an automatic task, and Icarus handed the forked process
    the arguments of the next call. The expected word is now held in module
    variables until a checker samples Q. The model had read every word right.

4.6 Unwritten cells counted as open
    Icarus's ``$countones`` counts X bits, so the model's columns drew read
    current from cells that had never been written (X) and pulled both
    bitlines of a write low. Open cells are now counted bit by bit with
    ``=== 1'b1``.

4.7 Register push-out hidden by a later phase
    The first input timing search held each test to the latest crossing among
    its own registers and the phase outputs that every test shares. The
    wordline enable crosses well after the registers, so a register that
    captured late but inside that time passed. Each register and phase output
    is now held to 1.1 times its own crossing at the relaxed end.

4.8 Negative entries of a compose table
    compose reads ``0 -0.1`` as one difference, so a table of bisection
    windows came out one entry short, with the entries after it shifted. A
    negative entry is now written in brackets, and a test checks the length
    and form of every window table.

4.9 Pattern runs past their limit
    In run G, the first CI run on the routed controller, the five pattern
    runs were stopped at their 30-minute limit with no result, where run C had
    taken 17 minutes at most. Every run limit of the macro's sign-off is now
    tripled (patience = 3). In run H the same runs took 34 to 36 minutes with
    eight simulations on eight cores. How much of the increase the routed
    controller causes was not measured.

4.10 Shmoo points without a result
    Three pattern runs of the shmoo gave no error count (run E8). At ff and
    0.9 V ngspice stopped with a time step too small at 115.8 ns, 0.8 ns
    after the rising edge of the tenth cycle (a write) and before the
    wordline opened. It was not followed further. At ff and 1.08 V and at ss
    and 1.32 V the runs passed the 30-minute limit on a machine shared with
    five other simulations. These points stand as without a result.

4.11 CI stopped at its time limit
    Run H took 8412 s of wall time, and the CI run of the same work on
    commit 558c322 was stopped at the CI machine's limit of 7200 s while the
    planted faults ran. Three benches spent more than their figures need.
    The input timing testbench simulated the whole macro with the extracted
    array in each of its 24 runs, although every input is captured inside
    the controller and every judged node is a controller output; it now
    simulates the controller with the blocks that load it and lumped
    bitlines and wordlines, 7 minutes in place of 21 at ss and 85 C, with
    the same trials passed and failed (run J4). The phase testbench's time
    step followed its 5 ps print step; it is now limited to 10 ps, which
    moved no margin by more than 2.7 ps (runs J3 and J5). The planted sense
    fault ran both offset searches of 150 samples on two cores; the search
    after a Q = 1 decision is now the sense_q1 bench, so that the fault's
    run of sense_offset simulates the first search alone (run J6).

4.12 Registers still in reset at the first edge
    The input timing testbench released RST_N 1.0 ns ahead of the first rising
    edge, which only sets the registers before the edge under test. With its
    waveforms written at ss, 1.08 V and 85 C (run J8), the read and write
    registers stayed at 0 through that edge: the routed controller drives
    their reset from RST_N through three buffers, which released it about 0.9
    ns after the pin, too close to the edge for the flip-flops' recovery. A
    read in the first cycle then gave no SAE pulse and a write no WEN_COL
    pulse, while the address registers, whose reset comes one or two buffers
    after the pin, and the data registers, clocked about 0.3 ns after CLK,
    were set. No search judged that cycle, so no figure showed it. RST_N now
    rises 2.5 ns ahead of the first edge, as in the whole-macro decks, and the
    datasheet states that time as the reset recovery minimum (run J9).

4.13 Read path figures late at a loose tolerance
    The bitline, overshoot and clock-shape testbenches ran at reltol 1e-3
    with a 0.1 ns step limit. Against the same decks at reltol 1e-4 and a
    10 ps limit, the split at ss, 1.08 V and 85 C came out 81 ps late,
    falling CLK to Q 49 ps late and the sense margin 23 ps late, and at ff
    and -40 C the overshoot read 1.7 mV low and the reset kick 2.6 mV high
    (run K12). The step limit made no difference at that tolerance; the
    error came from the integration in the read cycles. The read path deck
    now runs each long read at reltol 1e-4, from 0.5 ns before its rising
    edge to the next edge, and the writes and short-clock cycles at 3e-3,
    which keeps every timed figure within 12 ps (0.6 %) of the reference.
    The old decks at reltol 1e-4 over their reads give the new figures
    (run K13), so the split of run I (2.01 ns) reads 1.94 ns today.

4.14 Resume past the stop time
    A read path deck whose last tight span reached the transient's stop
    time ran the whole transient a second time from zero at the loose
    tolerance when it was resumed, giving the loose figures for twice the
    CPU time. The deck generator now refuses a span that reaches the end of
    the run.

4.15 Pattern timing against a tight reference
    Over a ten-access sequence at ss, 1.08 V and -40 C, the pattern deck at
    reltol 1e-3 crossed its wordlines up to 79 ps, SAE up to 85 ps and Q up
    to 36 ps later than the same deck at reltol 1e-4 with a 10 ps step
    limit, before and after its inputs moved to the falling clock edge
    (run K16). The error comes from the truncation control on the small
    device charges of the controller's delay chains, not from the step
    limit. Settings that bring every crossing within about 10 ps cost at
    least 1.43 times the present run (trap at reltol 1e-4). The pattern
    rows count errors, and the timing rows are judged by decks at reltol
    1e-4, so the pattern deck keeps reltol 1e-3, and the accuracy stands
    open in the pending list.

4.16 Hold trial given the change into its edge
    The first generator of the input timing trials gave the input change
    that leads into a hold trial's edge to that edge's hold trial as well,
    and the first run at ss stopped with "pin ce is at its level of trial 2
    ahead of its source". Only a setup trial now takes the change into its
    edge. The same work met the control language's comparison: in let, >
    redirects the output to a file, so comparisons are written gt.

4.17 Offset search stops cleared by reset
    The offset searches now stop each step at its decision with ngspice's
    stop when. Stops set once before the loop never fired in the runs that
    followed a reset, and delete all, which clears them between steps, also
    clears the save list. Each step now sets its saves and its two stops after reset.

4.18 Controller loads of the model's columns
    The first cut of the model's controller testbench on flebit_column put
    each column on the fixed inputs of its sense amplifier, so the write
    drivers pulled against ideal sources instead of the precharge row's
    bitlines. The load that they put on WEN_COL changed with their drains
    held, and the WEN_COL fall arc came out 8.2 ps early, 10 % of its
    81.7 ps (runs W0 and W1 at tt). Each column now stands twice in that
    testbench, one copy driving the bitlines from D_R and WEN_COL and one
    reading the fixed inputs on SAE and RST_N, with the idle half of each
    held by fixed levels. Every arc then lies within 0.6 ps of the separate
    blocks (run W2).

4.19 Runs past their limits on a slower CI machine
    Run L5, a CI run of commit a560cf0 on 2026-12-27, failed with 16 rows
    of the macro without a value: four pattern runs passed their 28-minute
    limit, two bitline runs their 8 minutes and the model bench at tt its 6
    minutes. The project's CI of the same commit failed its macro sign-off
    as well. The limits were 1.5 times the slowest runs
    of L1, and this machine took 300 s for the block bench of run Z1
    against 189 s (run Z7). With the limits tripled in a clone, the same
    commit passed in 61.0 minutes and 24,196 CPU s (run L6), and each run
    limit is now 1.5 times its slowest run there.

5 Layout
--------

5.1 End ties below the pSD area
    The first Magic drawing of the array failed the kit's pSD.k (0.25 um2)
    at four places, the half substrate ties at both ends of both tap rows.
    Magic writes pSD 0.03 um around a tie's diffusion, which gave those half
    ties 0.23 um2, where the KLayout drawing had drawn pSD 0.13 um below the
    tie. The tie diffusion now reaches 0.10 um lower, which gives the ties
    exactly the pSD of the KLayout drawing and passes DRC (run S1).

5.2 Drains joined by Magic's reading of two vias
    In the first column layout the two straps that collect drain_bl and
    drain_blb in the gap of the input quad stood at the minimum Metal2
    spacing, with a Via1 cut of each in line 0.22 um apart. Magic reads Via1
    from GDS by growing the cuts and closing gaps of that size, so it took the
    two cuts as one via, and LVS found the two drains as one net (12 PMOS in
    the layout against 13 in the schematic, the two drain reset devices merged
    as parallel). The straps now stand 0.6 um apart, and no two cuts of
    different nets stand in line at the minimum spacing.

5.3 Latch well without a tie
    The well of the PMOS latch, the reset devices and the SR latch's PMOS row
    had no tie, and LVS found nine PMOS bodies on a well net of their own. Two
    ties now sit at the column edges beside the reset devices and reach
    VDD_SENSE through the Metal3 straps that join its two rails.

5.4 Unequal bitline capacitance
    The first extraction gave 5.30 fF of wiring on BL against 4.93 fF on BLB
    (7.6 %). Below the quad, the BL far strap crossed both tail strips and ran
    0.21 um beside the tail bar on Metal2, and MTAIL's gate was contacted on
    the BL side alone. Above the quad, where the BLB far strap is the turned
    image of the BL one, the tail strips had stopped at row 2. The tail bar
    moved to Metal1, the tail strips now run on past row 2's straps, both near
    straps reach across both tail strips, MTAIL's gate is contacted at both
    ends, and VSS shields stand beyond both far straps. The two bitlines now
    differ by 0.2 %.

5.5 set_n and clear_n seen by different neighbours
    The latch's two cross-coupling lines lie one above the other, the clear_n
    line next to the NMOS latch and the set_n line at the edge of the PMOS
    latch's well. set_n coupled 0.18 fF more to VDD_SENSE, clear_n more to
    both drains, and the extracted column showed 2.42 mV of offset without
    mismatch at tt against -0.86 mV on the schematic (runs N3). VSS
    shields now stand 0.41 um outside the pair of lines, and the PMOS latch
    stands 0.5 um further up. The two nodes differ by 0.5 % and the offset
    without mismatch is -0.08 mV (run N4).

5.6 SAE riser beside the drain risers
    SAE first reached the reset devices from MTAIL on a Metal3 line down the
    centre of the column, between the two drain risers, and coupled 1.09 fF
    to each drain. With the other wiring, this took the resolution time of
    the extracted column to 0.64 ns at tt against 0.47 ns on the schematic
    (runs N3).
    SAE is now drawn as two rails, one at MTAIL and one at the reset devices,
    which the row above the columns joins (``joined`` in the column's
    configuration), and the resolution time is 0.58 ns (run N4).

5.7 Narrow-pair fault not caught at 0.3 um a finger
    The planted fault of the narrow input pair first drew the quad's fingers
    at 0.3 um, 1.2 um a side in four fingers. The extracted column gave
    13.27 mV of offset sigma at fs over 30 samples (run N5), under 15 mV, so
    the fault was not caught. Beside the threshold shift, which scales with
    gate area, the kit's mismatch model draws each instance's length and width
    by a fixed 2 and 4 nm, and the four extracted fingers of a side are four
    instances. That part does not grow as the fingers narrow, so narrower
    fingers raise the sigma less than their gate area suggests, and a finger
    cannot be narrower than 0.3 um and still hold a contact. The fault now
    draws one row of the quad at 0.3 um a finger, 0.6 um a side in two
    fingers, the schematic likewise, and gives 16.61 mV (run N1).

5.8 Read slowed by the wiring of the SR latch
    On the extracted column the macro's slowest read took 1.469 ns from the
    falling clock to Q at ss, 1.08 V and -40 C against the 1.5 ns limit
    (run X1, 1.199 ns on the schematic column in run L1), and the sense
    bench resolved in 1.011 ns at ss against 0.801 ns on the schematic (run
    Y1). A copy of the sense deck that records the 50 % crossing of every
    stage split the 217 ps between them as 105 ps in the StrongARM's
    decision, 21 ps in the rise of state, 53 ps in the fall of state_n and
    37 ps in the Q buffer.
    Removing the wiring capacitors of one group of nets at a time won back
    161 ps on state and state_n (3.3 fF), 98 ps on the two drains (8.5 fF),
    65 ps on set_n and clear_n (4.7 fF), 23 ps on the tail and 12 ps on Q
    (run Y1). The SR latch, driven by 0.3 um devices, lost most for each
    femtofarad of wiring.
    Widening MSETP1, MCLRP1 and the whole NMOS row of the SR latch to 0.6 um
    brought the sense bench to 0.888 ns at ss (run Y3) and the macro to
    1.356 ns from clock to Q, but the feet of the NMOS row on set_n and
    clear_n delayed the StrongARM's decision by 4 ps, and
    phase_sense_decided_ss fell to 0.198 ns against its 0.2 ns minimum
    (run Y2). The NMOS row could not keep narrow feet under a wide stack,
    because the diffusion gaps between its gates (0.18 um) are too short for
    a step that Act.c allows. The NMOS row is back at 0.3 um, and MSETP1 and
    MCLRP1 stay at 0.6 um, which delay the decision by 1.8 ps. With the
    changes of 5.9 and 5.10 the decision takes as long as in run Y1, and the
    sense bench resolves in 0.969 ns at ss and 0.556 ns at tt (run Y5).

5.9 VDD_SENSE strap over state_n
    Of the two Metal3 straps that joined the Q buffer's VDD_SENSE rail to
    the rail over the PMOS latch, the right one ran above the state_n wiring
    from the SR latch's PMOS row to the cross-coupling line. Erasing it from
    a copy of the layout took 0.165 fF off state_n and 7.6 ps off the read
    at ss (run Y1). The left strap now joins the two rails alone.

5.10 set_n and clear_n over the partner's gate line
    From the NMOS latch to the cross-coupling lines, the Metal1 of set_n ran
    over the poly of clear_n's gate line, where it steps out to the PMOS
    latch, and clear_n over set_n's likewise. The two nodes coupled
    0.588 fF to each other, and removing that capacitor alone took 18 ps off
    the decision at ss (run Y3). The edge runs now stand 0.085 um outside the
    gate lines, with the vias to the cross-coupling lines moved out to
    0.27 um from the edges, and the coupling is 0.524 fF (run Y5).

5.11 Read energy over its limit on the extracted column
    With the extracted column in every macro testbench, read_energy came to
    2.171 pJ at tt against its limit of 2 pJ (run L3, 1.834 pJ on the
    schematic column in run L2). The sense amplifiers drew 0.16 pJ more a
    read and the controller 0.05 pJ more, for the column's 38.6 fF of
    wiring (8.5 fF on the two drains, 4.7 fF on set_n and clear_n, 3.2 fF
    on state and state_n, 2.6 fF on SAE) and the 0.6 um set and clear PMOS
    of 5.8. The same run showed the model block bench at fs over its
    4-minute run limit, which had been set on the separate blocks, so its
    limit is now taken from its time with the column (run Z1). The macro's
    configuration simulates the column's schematic until the column is
    redrawn with less switched wiring, and the extracted column stands in
    the pending list.

5.12 Pattern run at ss stopped by the faster SR latch
    With the 0.6 um set and clear PMOS of 5.8 in the schematic, the pattern
    run at ss on the column's schematic stopped at 40.9 ns with ngspice's
    timestep too small at node clk (run L4), where the same deck had passed
    with the first column (run L2) and on the extracted column (run L3).
    The changes of 5.8 to 5.10 were taken back, in the schematic and in the
    layout script together, and the column is its first layout again (run
    N1). Its read time on the extracted column stands in the pending list
    with the read energy.
