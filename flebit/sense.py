# ==============================================================================
# sense.py  sense amplifier offset decks
# ==============================================================================
"""Write the sense decks: python3 -m flebit.sense deck benches/sense.sp
                         python3 -m flebit.sense q1 benches/sense_q1.sp

Both decks search the offset of one column's sense amplifier with mismatch by
bisection over the split. The sense deck searches from reset with Q = 0 and
then checks the reads at 100 mV (resolution time, Q hold, kickback and
energy). The sense_q1 deck searches after a read that set Q = 1 (R13). The two
searches were one deck until run H. They are two benches so that a run of the
sense_offset row alone simulates only the first search.

Each deck instantiates the whole column, so that the write driver's idle
drains load the bitlines, and signoff/flebit_column.toml runs the same deck on
the extracted column. Every probe inside the column is written out in full, in
the dotted form, which signoff renames to the extracted column's flat names.
"""

import sys

from flebit import stimulus

# Deck text below the title, up to the control section
NETLIST = """\
.include ../spice/flebit_column.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* split1 to split5 are V(BL) - V(BLB) for the five reads of a run, around a
* common level 50 mV under the supply as in a read with a 100 mV split.
.param split1 = 0
.param split2 = 0
.param split3 = 0
.param split4 = 0
.param split5 = 0
.param common = {vdd - 0.05}
.csparam supply = {vdd}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdut  vdut  0  {vdd}

* ------------------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------------------
* Reads start every 5 ns. The split moves 0.3 ns after each SAE fall, while
* the StrongARM is in reset. The offset search with a Q = 1 history uses the
* first two reads.
Vbl   bl_src   0  PWL(0 {common + split1/2}  4.3n {common + split1/2}
+                     4.4n {common + split2/2}  9.3n {common + split2/2}
+                     9.4n {common + split3/2}  14.3n {common + split3/2}
+                     14.4n {common + split4/2}  19.3n {common + split4/2}
+                     19.4n {common + split5/2})
Vblb  blb_src  0  PWL(0 {common - split1/2}  4.3n {common - split1/2}
+                     4.4n {common - split2/2}  9.3n {common - split2/2}
+                     9.4n {common - split3/2}  14.3n {common - split3/2}
+                     14.4n {common - split4/2}  19.3n {common - split4/2}
+                     19.4n {common - split5/2})
Rbl   bl_src   bl   5k
Rblb  blb_src  blb  5k
Cbl   bl   0  15f
Cblb  blb  0  15f

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* SAE is high from 1.0 ns to 4.0 ns of every 5 ns. RST_N is low at the start
* and again from 9.5 ns to 10.0 ns, between the second and third reads.
Vsae  sae_in   0  PULSE(0 {vdd} 1n 80p 80p 2.92n 5n)
Vrst  rst_in   0  PWL(0 0  0.3n 0  0.38n {vdd}  9.5n {vdd}  9.58n 0  10n 0  10.08n {vdd})
Xsae  sae   sae_in  vdd 0  sg13g2_buf_2
Xrst  rst_n rst_in  vdd 0  sg13g2_buf_2

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The write driver idles with D and WEN_COL low and its own supply on vdd, so
* vdut carries the sense amplifier's current alone.
Xdut  bl blb 0 0 sae rst_n q vdd vdut 0  flebit_column
Cq    q  0  10f

* StrongARM in reset, latch holding Q = 0
.ic v(xdut.xsense.set_n)={vdd} v(xdut.xsense.clear_n)={vdd} v(xdut.xsense.drain_bl)={vdd}
+   v(xdut.xsense.drain_blb)={vdd} v(xdut.xsense.state)=0 v(xdut.xsense.state_n)={vdd} v(q)=0

.save v(q) v(sae) v(bl) v(xdut.xsense.set_n) v(xdut.xsense.clear_n) i(vdut)
"""

# Comment at the head of each search
SEARCH_INTRO = """\
* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Each step is one run from reset. Steps 0 to 9 bisect the split from -80 to
* +80 mV. An end of that range that no step has moved is then run to show that
* it decides its own way, and two steps repeat the decision 0.5 mV either side
* of the result, which also shows that the mismatch draw held through every
* reset. A step counts once one StrongARM output is below 10 % and the other
* above 90 % of the supply with Q agreeing, and the run stops there. A step that
* has not decided when SAE is about to fall stops the search.
"""

# Bisections, then the untested ends and the two repeats
BISECTIONS = 10
LAST_STEP = BISECTIONS + 4

# One pass of the search, up to the run of a trial
SEARCH_START = f"""\
set low = -0.08
set high = 0.08
let low_moved = 0
let high_moved = 0
let step = 0
while step < {LAST_STEP}
  let expected = -1
  let skip = 0
  if step < {BISECTIONS}
    let middle = ($low + $high) / 2
    set trial = "$&middle"
  end
  if step = {BISECTIONS}
    set trial = $low
    let expected = 0
    let skip = low_moved
  end
  if step = {BISECTIONS + 1}
    set trial = $high
    let expected = 1
    let skip = high_moved
  end
  if step = {BISECTIONS + 2}
    let below = ($low + $high) / 2 - 0.0005
    set trial = "$&below"
    let expected = 0
  end
  if step = {BISECTIONS + 3}
    let above = ($low + $high) / 2 + 0.0005
    set trial = "$&above"
    let expected = 1
  end
  let this_step = step
  let step = step + 1
  if skip > 0
    continue
  end

  * The search steps are limited to 7.5 ps. A 5 ps limit moved no offset by
  * more than 0.08 mV over 30 samples at fs and at ss, and a 10 ps limit by up
  * to 0.12 mV.
"""

# Steps stop at the decision, so each needs its probes saved and its stops set
# again after reset, which clears both.
STOPS = [
    'delete all',
    'save v(q) v(xdut.xsense.set_n) v(xdut.xsense.clear_n)',
    'stop{after} when v(q) > $high_v when v(xdut.xsense.clear_n) > $high_v when v(xdut.xsense.set_n) < $low_v',
    'stop{after} when v(q) < $low_v when v(xdut.xsense.set_n) > $high_v when v(xdut.xsense.clear_n) < $low_v',
]

# The run of a trial: from reset (history 0), or after a read of Q = 1 (history 1),
# each ending 0.1 ns before its SAE falls
TRIAL_RUN = {
    0: [
        'alterparam split1 = $trial',
        'reset',
        *[line.format(after='') for line in STOPS],
        'tran 5p 3.9n 0 7.5p',
    ],
    1: [
        'alterparam split1 = 0.1',
        'alterparam split2 = $trial',
        'reset',
        *[line.format(after=' when time > 5.9e-9') for line in STOPS],
        'tran 5p 8.9n 0 7.5p',
        'let first_read = time lt 5.9e-9',
        'let q_first = v(q)[mean(first_read) * length(time)]',
        'if q_first < high_rail',
        '  echo "sense: the first read left Q at $&q_first V, no Q = 1 history"',
        '  quit 1',
        'end',
    ],
}

# Decision of a trial and the bisection, to the end of the search
SEARCH_END = """\
  let last = length(time) - 1
  let set_level = v(xdut.xsense.set_n)[last]
  let clear_level = v(xdut.xsense.clear_n)[last]
  let q_level = v(q)[last]

  let decision = -1
  if set_level < low_rail
    if clear_level > high_rail
      if q_level > high_rail
        let decision = 1
      end
    end
  end
  if clear_level < low_rail
    if set_level > high_rail
      if q_level < low_rail
        let decision = 0
      end
    end
  end
  if decision < 0
    echo "sense: no decision at split $trial V after Q = $&history before SAE fell (set_n $&set_level, clear_n $&clear_level, Q $&q_level)"
    quit 1
  end
  if expected > -1
    if decision <> expected
      echo "sense: step $&this_step decided $&decision at split $trial V after Q = $&history, expected $&expected"
      quit 1
    end
  end

  if this_step < {bisections}
    if decision > 0
      set high = $trial
      let high_moved = 1
    else
      set low = $trial
      let low_moved = 1
    end
  end
  destroy all
end
""".replace("{bisections}", str(BISECTIONS))

# The figure of each search
FIGURE = {
    0: ['let offset = 500 * ($low + $high)', 'echo "offset_mv = $&offset"'],
    1: ['let offset_q1 = 500 * ($low + $high)', 'echo "offset_q1_mv = $&offset_q1"'],
}

# Reads at 100 mV after the search of the sense deck
READS = """\
* ------------------------------------------------------------------------------
* Reads at 100 mV
* ------------------------------------------------------------------------------
* Q rises, holds 1, is cleared by RST_N, holds 0, rises and falls. The holds
* are read against the opposite split, so the dip of the losing StrongARM
* output has to stay away from the latch.
delete all
save v(q) v(sae) v(bl) i(vdut)
alterparam split1 = 0.1
alterparam split2 = 0.1
alterparam split3 = -0.1
alterparam split4 = 0.1
alterparam split5 = -0.1
reset
tran 5p 25.6n

let half_supply = 0.5 * supply
meas tran rise_delay trig v(sae) val=$&half_supply rise=4 targ v(q) val=$&half_supply rise=2
meas tran fall_delay trig v(sae) val=$&half_supply rise=5 targ v(q) val=$&half_supply fall=2

let cleared = time lt 10.6e-9
let q_cleared = v(q)[mean(cleared) * length(time)]
if q_cleared > low_rail
  echo "sense: RST_N left Q at $&q_cleared V"
  quit 1
end

let hold_one = (time gt 3e-9) * (time lt 9.5e-9)
let hold_zero = (time gt 10.6e-9) * (time lt 15.6e-9)
let droop = supply - vecmin(v(q) * hold_one + supply * (1 - hold_one))
let bump = vecmax(v(q) * hold_zero)
let glitch = 1000 * max(droop, bump)

let before_sae = time lt 1e-9
let bl_rest = v(bl)[mean(before_sae) * length(time)]
let first_read = (time gt 1e-9) * (time lt 4e-9)
let kickback = 1000 * (bl_rest - vecmin(v(bl) * first_read + supply * (1 - first_read)))

let charge = integ(i(vdut))
let window_start = time lt 15.6e-9
let start_index = mean(window_start) * length(time)
let energy = -0.5e15 * supply * (charge[length(time) - 1] - charge[start_index])

let resolve = 1e9 * max(rise_delay, fall_delay)
echo "resolve_ns = $&resolve"
echo "q_glitch_mv = $&glitch"
echo "kickback_mv = $&kickback"
echo "energy_fj = $&energy"
"""

TITLES = {
    0: ("flebit sense amplifier offset and resolution",
        "sense.sp  sense amplifier offset search from Q = 0 and resolution time"),
    1: ("flebit sense amplifier offset after Q = 1",
        "sense_q1.sp  sense amplifier offset search after a read of Q = 1"),
}

HISTORY_NOTE = {
    0: ["* Each step starts from reset, with the latch holding Q = 0."],
    1: ["* Each step is the second read of a run whose first read decides a 100 mV",
        "* split to Q = 1, so the trial meets the latch and the StrongARM after a",
        "* Q = 1 history."],
}


def deck_text(history=0):
    if history not in TITLES:
        raise ValueError(f"sense: history must be 0 or 1, not {history}")
    title, banner = TITLES[history]
    lines = [f"* {title}", stimulus.BANNER, f"* {banner}", stimulus.BANNER,
             "* Generated by the flebit package (flebit/sense.py); edit the generator, not this file.",
             "", NETLIST.rstrip(), "", ".control", SEARCH_INTRO.rstrip(), "*", *HISTORY_NOTE[history],
             "let low_rail = 0.1 * supply", "let high_rail = 0.9 * supply", f"let history = {history}",
             'set low_v = "$&low_rail"', 'set high_v = "$&high_rail"',
             SEARCH_START.rstrip(), *stimulus.indented(TRIAL_RUN[history]), "", SEARCH_END.rstrip(), "",
             *FIGURE[history]]
    if history == 0:
        lines += ["", READS.rstrip()]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "q1":
        with open(argv[1], "w") as stream:
            stream.write(deck_text(1))
        return 0
    return stimulus.command(argv, __doc__, deck_text)


if __name__ == "__main__":
    sys.exit(main())
