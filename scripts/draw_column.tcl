# ==============================================================================
# draw_column.tcl  column write driver and sense amplifier layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Output paths
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "draw_column.tcl: $message"
    exit 1
}

proc output_path {variable default} {
    global env
    set path $default
    if {[info exists env($variable)]} {
        set path $env($variable)
    }
    if {[file extension $path] ne ".gds"} {
        fail "$variable is '$path', not a .gds file name"
    }
    set folder [file dirname $path]
    if {![file isdirectory $folder]} {
        fail "$variable names $path, but the folder $folder does not exist"
    }
    if {![file writable $folder]} {
        fail "$variable names $path, but the folder $folder is not writable"
    }
    return $path
}

set column_gds    [output_path COLUMN_GDS build/layout/flebit_column.gds]
set periphery_gds [output_path PERIPHERY_GDS build/layout/flebit_periphery.gds]

# ------------------------------------------------------------------------------
# Sizes a planted fault may change (um)
# ------------------------------------------------------------------------------

# MINL and MINR: finger width, and rows of the quad (two, or one alone)
set input_finger_width  1.00
set input_rows          2
# MLATNR gate length
set latch_right_length  0.30

if {$input_finger_width < 0.30} {
    fail "input_finger_width $input_finger_width is under 0.30 um, too narrow for a contact"
}
if {$input_rows != 1 && $input_rows != 2} {
    fail "input_rows is $input_rows, not 1 or 2"
}
if {$latch_right_length < 0.13 || $latch_right_length > 0.30} {
    fail "latch_right_length $latch_right_length is outside 0.13 to 0.30 um"
}

# ------------------------------------------------------------------------------
# Pitch and tracks (um)
# ------------------------------------------------------------------------------

set pitch   3.28
set centre  1.64
set columns 16

# Metal3 tracks of the array's column, in the column's own x
set vss_x   0.00
set bl_x    0.45
set blb_x   [expr {$pitch - $bl_x}]

# Metal4 data tracks above the write driver's data gates
set db_x    1.385
set d_x     [expr {$pitch - $db_x}]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {type x0 y0 x1 y1} {
    box values [fmt [expr {min($x0, $x1)}]] [fmt [expr {min($y0, $y1)}]] \
               [fmt [expr {max($x0, $x1)}]] [fmt [expr {max($y0, $y1)}]]
    paint $type
}

# A rectangle and its mirror image about the column's centre line
proc pair {type x0 y0 x1 y1} {
    global pitch
    rect $type $x0 $y0 $x1 $y1
    rect $type [expr {$pitch - $x0}] $y0 [expr {$pitch - $x1}] $y1
}

proc square {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal around a cut: all sides by low, and by high more along one axis
proc enclose {type x y size low high axis} {
    set half [expr {$size / 2.0 + $low}]
    if {$axis eq "x"} {
        rect $type [expr {$x - $half - $high}] [expr {$y - $half}] [expr {$x + $half + $high}] [expr {$y + $half}]
    } else {
        rect $type [expr {$x - $half}] [expr {$y - $half - $high}] [expr {$x + $half}] [expr {$y + $half + $high}]
    }
}

# Magic's via tiles are 0.2 um, the cut and its 5 nm border
proc via1 {x y {lower y} {upper y}} {
    enclose m1 $x $y 0.2 0.005 0.04 $lower
    enclose m2 $x $y 0.2 0.0 0.045 $upper
    square via1 $x $y 0.2
}

proc via2 {x y {lower y} {upper y}} {
    enclose m2 $x $y 0.2 0.0 0.045 $lower
    enclose m3 $x $y 0.2 0.0 0.045 $upper
    square via2 $x $y 0.2
}

proc via3 {x y {lower y} {upper y}} {
    enclose m3 $x $y 0.2 0.0 0.045 $lower
    enclose m4 $x $y 0.2 0.0 0.045 $upper
    square via3 $x $y 0.2
}

# Gate contact: poly pad and a Metal1 pad longer along axis
proc gate_contact {x y {axis x}} {
    square poly $x $y 0.30
    enclose m1 $x $y 0.16 0.0 0.05 $axis
    square pc $x $y 0.16
}

# Diffusion contact strip of type from y0 to y1, Metal1 longer along y
proc strip_contact {type x y0 y1} {
    rect m1 [expr {$x - 0.08}] [expr {$y0 - 0.05}] [expr {$x + 0.08}] [expr {$y1 + 0.05}]
    rect $type [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

drc off
load flebit_column -silent

# A rectangle and its image turned 180 degrees about the input quad's centre
proc turn {type x0 y0 x1 y1} {
    global pitch quad_y
    rect $type $x0 $y0 $x1 $y1
    rect $type [expr {$pitch - $x0}] [expr {2 * $quad_y - $y0}] [expr {$pitch - $x1}] [expr {2 * $quad_y - $y1}]
}

proc turn_point {x y} {
    global pitch quad_y
    return [list [expr {$pitch - $x}] [expr {2 * $quad_y - $y}]]
}

# ==============================================================================
# Substrate ties and supply rails
# ==============================================================================

# Full-width tap and rail; the mirrored neighbour's copy merges with it
proc tap_row {y} {
    global pitch vss_x
    rect psd 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    rect m1 0 [expr {$y - 0.105}] $pitch [expr {$y + 0.105}]
    rect m2 [expr {-0.10}] [expr {$y - 0.12}] [expr {$pitch + 0.10}] [expr {$y + 0.12}]
    rect psc 0.30 [expr {$y - 0.08}] [expr {$pitch - 0.30}] [expr {$y + 0.08}]
    foreach x {0.82 1.64 2.46} {
        via1 $x $y x x
    }
    foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
        via2 $x $y x y
    }
}

proc rail {type y0 y1} {
    global pitch
    rect $type 0 $y0 $pitch $y1
}

tap_row 0.46

# ==============================================================================
# Write driver
# ==============================================================================
# One diffusion, mirrored: BL, WEN_COL gate, NL, DB gate, VSS, D gate, NR,
# WEN_COL gate, BLB. Both pull-down stacks share the VSS contact.

set wd_bottom 1.42
set wd_top    3.42

# Pull-down stacks W 2.0 L 0.13: two in series still hold a written bitline
# at 60 mV against a 3-sigma cell at sf and ss
rect ndiff 0.67 $wd_bottom 2.61 $wd_top
pair poly 1.01 1.24 1.14 3.755
pair poly 1.32 0.785 1.45 [expr {$wd_top + 0.18}]

# DB and D gates from the data tracks, through a stack from Metal1 to Metal4
foreach x [list $db_x $d_x] {
    gate_contact $x 0.935 x
    via1 $x 0.935 x y
    rect m1 [expr {$x - 0.145}] 0.775 [expr {$x + 0.145}] 1.095
    rect m2 [expr {$x - 0.10}] 0.79 [expr {$x + 0.10}] 1.51
    rect m3 [expr {$x - 0.10}] 0.79 [expr {$x + 0.10}] 1.51
    via2 $x 0.935 y y
    via3 $x 0.935 y y
}

# WEN_COL gates to their rail
rail m2 3.78 4.03
foreach x {1.075 2.205} {
    gate_contact $x 3.905 x
    via1 $x 3.905 x x
    rect m1 [expr {$x - 0.145}] 3.75 [expr {$x + 0.145}] 4.07
}

# Bitline drains to the Metal3 tracks, VSS up to the tap row
foreach x {0.82 2.46} {
    strip_contact ndc $x [expr {$wd_bottom + 0.07}] [expr {$wd_top - 0.07}]
}
strip_contact ndc $centre [expr {$wd_bottom + 0.07}] [expr {$wd_top - 0.07}]
rect m1 1.56 3.40 1.72 4.30
pair m2 0.305 2.30 0.965 2.54
pair via1 0.72 2.32 0.92 2.52
pair m1 0.715 2.275 0.925 2.565
via2 $bl_x 2.42 x y
via2 $blb_x 2.42 x y

tap_row 4.39

# ==============================================================================
# Sense amplifier tail
# ==============================================================================
# MTAIL W 0.25 L 0.13, narrow so that the pair builds its split before the
# NMOS latch conducts. Its gate crosses a neck between contact heads of 0.30,
# each 0.07 from the gate's poly. SAE is contacted at
# both ends, so that BL and BLB see the same SAE wiring.

rail m2 4.79 5.01
rect ndiff 1.49 4.76 1.79 5.06
rect ndiff 1.515 5.06 1.765 5.33
rect ndiff 1.49 5.33 1.79 5.63
rect poly 0.55 5.13 [expr {$pitch - 0.55}] 5.26
foreach x [list 0.70 [expr {$pitch - 0.70}]] {
    gate_contact $x 5.195 y
    rect m1 [expr {$x - 0.08}] 4.90 [expr {$x + 0.08}] 5.20
    via1 $x 4.90 y x
}
square ndc $centre 4.91 0.16
rect m1 1.56 4.49 1.72 5.04
strip_contact ndc $centre 5.40 5.56

# ==============================================================================
# Input quad
# ==============================================================================
# Two rows of four fingers, MINL (A) and MINR (B): A B B A in row 1 over
# B A A B in row 2, which is row 1 turned 180 degrees about the quad's centre.
# Every shape below is drawn with its turned image, which carries each net of
# the BL side onto its BLB partner, so that both see the same wiring.
# Along a row: drain, gate, tail, gate, drain, gate, tail, gate, drain.

set row1   7.00
set gap    1.77
set row2   [expr {$row1 + $input_finger_width + $gap}]
set quad_y [expr {($row1 + $row2 + $input_finger_width) / 2.0}]
set gap_bottom [expr {$row1 + $input_finger_width}]

set finger_contacts {0.62 1.13 1.64 2.15 2.66}

# Diffusion of the rows drawn, row 2 being row 1 turned
proc quad_row {type x0 y0 x1 y1} {
    global input_rows
    if {$input_rows == 2} {
        turn $type $x0 $y0 $x1 $y1
    } else {
        rect $type $x0 $y0 $x1 $y1
    }
}

# Rows and gates: fingers of 1.0 by 0.13 um give each side 0.52 um2 for the
# offset at the minimum length
quad_row ndiff 0.47 $row1 2.81 $gap_bottom
foreach x {0.81 2.34} {
    turn poly $x [expr {$row1 - 0.55}] [expr {$x + 0.13}] [expr {$gap_bottom + 0.18}]
}
foreach x {1.32 1.83} {
    turn poly $x [expr {$row1 - 0.31}] [expr {$x + 0.13}] [expr {$gap_bottom + 0.18}]
}

# Dummy gates: poly 0.07 beyond each row's ends, tied to the VSS shield past
# the straps. The pitch forced them off the diffusion, because a dummy gate on
# it with a contacted end of its own would take the row to 3.36 um.
set shield_y [expr {$row1 - 1.32}]
foreach x {0.27 2.88} {
    turn poly $x [expr {$shield_y - 0.10}] [expr {$x + 0.13}] [expr {$gap_bottom + 0.18}]
    set px [expr {$x + 0.065}]
    foreach {cx cy} [list $px $shield_y {*}[turn_point $px $shield_y]] {
        gate_contact $cx $cy y
        via1 $cx $cy y x
        square m1 $cx $cy 0.30
    }
}
foreach x $finger_contacts {
    if {$x == 1.13 || $x == 2.15} {
        continue
    }
    quad_row ndc [expr {$x - 0.08}] [expr {$row1 + 0.07}] [expr {$x + 0.08}] [expr {$gap_bottom - 0.07}]
    turn m1 [expr {$x - 0.08}] [expr {$row1 + 0.02}] [expr {$x + 0.08}] [expr {$gap_bottom - 0.02}]
}

# Tail contacts of both rows on one Metal1 strip a side, down to MTAIL. Above
# row 2 the strips run on past the gate straps as row 1's run below, so that
# each strap crosses both.
set tail_stub [expr {$row2 + $input_finger_width + 0.96}]
foreach x {1.13 2.15} {
    foreach y [lrange [list $row1 $row2] 0 [expr {$input_rows - 1}]] {
        rect ndc [expr {$x - 0.08}] [expr {$y + 0.07}] [expr {$x + 0.08}] [expr {$y + $input_finger_width - 0.07}]
    }
    rect m1 [expr {$x - 0.08}] 5.40 [expr {$x + 0.08}] $tail_stub
}
rect m1 1.05 5.40 2.23 5.56

# Gate contacts of row 1 below it: the inner pair on a poly bar, the outer
# ones offset outward to clear the tail strips
turn poly 1.32 [expr {$row1 - 0.31}] 1.96 [expr {$row1 - 0.18}]
set pad_y [expr {$row1 - 0.40}]
set far_y [expr {$row1 - 0.81}]
foreach x {0.765 1.64 2.515} {
    set turned [turn_point $x $pad_y]
    foreach {px py} [list $x $pad_y {*}$turned] {
        gate_contact $px $py [expr {$x == 1.64 ? "x" : "y"}]
    }
}
foreach x {0.765 2.515} {
    turn m1 [expr {$x - 0.08}] $far_y [expr {$x + 0.08}] $pad_y
}
turn m1 1.495 [expr {$pad_y - 0.31}] 1.785 [expr {$pad_y + 0.005}]

# Near strap on the inner pair, far strap on the outer pair, each to its track
foreach {x y lower} [list 1.64 $pad_y x 0.765 $far_y y 2.515 $far_y y] {
    foreach {px py} [list $x $y {*}[turn_point $x $y]] {
        via1 $px $py $lower x
    }
}
turn m2 0.88 [expr {$pad_y - 0.10}] 2.975 [expr {$pad_y + 0.10}]
turn m2 0.305 [expr {$far_y - 0.10}] 2.66 [expr {$far_y + 0.10}]
foreach {x y} [list $blb_x $pad_y $bl_x $far_y] {
    foreach {px py} [list $x $y {*}[turn_point $x $y]] {
        via2 $px $py x y
    }
}

# VSS shields beyond the far straps: below, they keep MTAIL's SAE wiring off
# the BL far strap, above, the NMOS latch off the BLB far strap
foreach y [list $shield_y [expr {2 * $quad_y - $shield_y}]] {
    rect m2 -0.10 [expr {$y - 0.10}] [expr {$pitch + 0.10}] [expr {$y + 0.10}]
    foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
        via2 $x $y x y
    }
}

# Drains in the gap: drain_bl (row 1 ends, row 2 centre) on the upper strap,
# drain_blb (row 1 centre, row 2 ends) on the lower. The row 1 end jogs outward
# past the row 2 end coming down. The straps stand 0.6 um apart, not 0.21, to
# halve the coupling between the two drains. Magic reads two Via1 cuts in line
# at the minimum spacing as one via, so different nets never stand so close.
set low_y  [expr {$gap_bottom + 0.485}]
set high_y [expr {$gap_bottom + 1.285}]

turn m1 0.15 [expr {$gap_bottom - 0.04}] 0.70 [expr {$gap_bottom + 0.16}]
turn m1 0.15 [expr {$gap_bottom - 0.04}] 0.36 $high_y
turn m1 0.54 $low_y 0.70 [expr {$row2 + 0.04}]
turn m1 1.56 [expr {$gap_bottom - 0.04}] 1.72 $low_y
foreach {x y lower} [list 0.255 $high_y y 0.67 $low_y y 1.64 $low_y x] {
    foreach {px py} [list $x $y {*}[turn_point $x $y]] {
        via1 $px $py $lower x
    }
}
turn m2 0.11 [expr {$high_y - 0.10}] 2.755 [expr {$high_y + 0.10}]

# ==============================================================================
# StrongARM latch
# ==============================================================================
# Mirrored about the centre line: set_n and clear_n at the outer edges,
# drain_bl and drain_blb inside. The drains reach the NMOS latch and their
# reset devices on Metal3 from the straps in the quad's gap, both risers
# starting at the lower strap so that they are of one length.

set quad_top  [expr {$row2 + $input_finger_width}]
set nlatch    [expr {$quad_top + 1.80}]
set nlatch_top [expr {$nlatch + 1.20}]
set cross_a   [expr {$nlatch_top + 0.35}]
set cross_b   [expr {$cross_a + 0.61}]
set platch    [expr {$cross_b + 0.85}]
set platch_top [expr {$platch + 0.60}]
set sae_gate  [expr {$platch_top + 0.36}]
set heads     [expr {$sae_gate + 0.26 + 0.25}]
set heads_top [expr {$heads + 0.30}]

# NMOS latch W 1.2 L 0.3, 0.36 um2 because its offset reaches the input almost
# unscaled
pair ndiff 0.30 $nlatch 1.28 $nlatch_top
rect poly 0.64 [expr {$nlatch - 0.18}] 0.94 [expr {$cross_a + 0.15}]
set right_half [expr {$latch_right_length / 2.0}]
rect poly [expr {$pitch - 0.79 - $right_half}] [expr {$nlatch - 0.18}] \
          [expr {$pitch - 0.79 + $right_half}] [expr {$cross_b + 0.15}]
foreach x {0.45 1.13} {
    foreach px [list $x [expr {$pitch - $x}]] {
        strip_contact ndc $px [expr {$nlatch + 0.07}] [expr {$nlatch_top - 0.07}]
    }
}

# Drain risers: via stacks on the gap straps and on the NMOS latch
foreach {x y} [list 1.13 $high_y 2.15 $low_y] {
    via2 $x $y x y
    rect m3 [expr {$x - 0.10}] [expr {$low_y - 0.145}] [expr {$x + 0.10}] [expr {$heads + 0.30}]
}
foreach x {1.13 2.15} {
    set y [expr {$nlatch + 0.40}]
    rect m2 [expr {$x - 0.20}] [expr {$y - 0.18}] [expr {$x + 0.20}] [expr {$y + 0.18}]
    via1 $x $y y y
    via2 $x $y y y
}

# Cross-coupling on Metal2 between the rows: the left gate to clear_n on the
# lower line, the right gate to set_n on the upper
gate_contact 0.82 $cross_a y
via1 0.82 $cross_a y x
rect m1 0.715 [expr {$cross_a - 0.145}] 1.03 [expr {$cross_a + 0.145}]
gate_contact [expr {$pitch - 0.82}] $cross_b y
via1 [expr {$pitch - 0.82}] $cross_b y x
rect m1 [expr {$pitch - 1.03}] [expr {$cross_b - 0.145}] [expr {$pitch - 0.715}] [expr {$cross_b + 0.145}]
rect m2 0.675 [expr {$cross_a - 0.10}] [expr {$pitch - 0.305}] [expr {$cross_a + 0.10}]
rect m2 0.305 [expr {$cross_b - 0.10}] [expr {$pitch - 0.675}] [expr {$cross_b + 0.10}]
via1 [expr {$pitch - 0.45}] $cross_a y x
via1 0.45 $cross_b y x

# VSS shields outside the pair of lines, so that each line sees a shield on
# one side and its partner on the other, not the NMOS latch or the PMOS latch
foreach y [list [expr {$cross_a - 0.61}] [expr {$cross_b + 0.61}]] {
    rect m2 -0.10 [expr {$y - 0.10}] [expr {$pitch + 0.10}] [expr {$y + 0.10}]
    foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
        via2 $x $y x y
    }
}

# Gate lines step out to the PMOS latch's gates, which stand outside its
# shared VDD diffusion so that the four reset devices fit on top of it
rect poly 0.46 [expr {$cross_a - 0.065}] 0.94 [expr {$cross_a + 0.15}]
rect poly 0.46 [expr {$cross_a - 0.065}] 0.59 [expr {$platch_top + 0.18}]
rect poly [expr {$pitch - 0.79 - $right_half}] [expr {$cross_b - 0.065}] [expr {$pitch - 0.46}] [expr {$cross_b + 0.15}]
rect poly [expr {$pitch - 0.59}] [expr {$cross_b - 0.065}] [expr {$pitch - 0.46}] [expr {$platch_top + 0.18}]

# PMOS latch W 0.6 L 0.13, at the minimum length for fast regeneration at
# 1.08 V and -40 C, on one diffusion: set_n, gate, VDD, gate, clear_n
rect nwell -0.20 [expr {$platch - 0.31}] [expr {$pitch + 0.20}] [expr {$heads_top + 0.31}]
rect pdiff 0.12 $platch 3.16 $platch_top
pair pdc 0.19 [expr {$platch + 0.07}] 0.35 [expr {$platch_top - 0.07}]
rect m1 1.56 [expr {$platch + 0.02}] 1.72 [expr {$platch_top - 0.02}]
rect pdc 1.56 [expr {$platch + 0.07}] 1.72 [expr {$platch_top - 0.07}]

# set_n and clear_n on Metal1 along the outer edges, from the NMOS latch up
# to the PMOS latch, then inward over it to their reset devices' necks
pair m1 0.37 [expr {$nlatch_top - 0.05}] 0.53 $cross_b
pair m1 0.19 [expr {$cross_b - 0.08}] 0.53 [expr {$cross_b + 0.08}]
pair m1 0.19 [expr {$cross_b - 0.08}] 0.35 [expr {$platch + 0.10}]
pair m1 0.19 [expr {$platch_top - 0.18}] 0.89 [expr {$platch_top - 0.02}]
pair m1 0.73 [expr {$platch_top - 0.18}] 0.89 [expr {$heads + 0.28}]

# Supply rail over the PMOS latch's far side
set sense_low [expr {$platch + 0.45}]
rail m2 [expr {$sense_low - 0.10}] [expr {$sense_low + 0.10}]
via1 $centre $sense_low y x

# Well ties at both edges, beside the reset devices, up to the VDD straps
set latch_tap [expr {$heads + 0.15}]
pair nsd 0.105 [expr {$latch_tap - 0.205}] 0.405 [expr {$latch_tap + 0.205}]
pair m1 0.15 [expr {$latch_tap - 0.22}] 0.36 [expr {$latch_tap + 0.22}]
pair nsc 0.175 [expr {$latch_tap - 0.08}] 0.335 [expr {$latch_tap + 0.08}]
foreach x [list 0.255 [expr {$pitch - 0.255}]] {
    via1 $x $latch_tap y x
}
pair m2 0.11 [expr {$latch_tap - 0.13}] 0.705 [expr {$latch_tap + 0.13}]
foreach x {0.56 2.72} {
    via2 $x $latch_tap x y
}

# Reset devices W 0.15 L 0.26, weak so that precharge holds the bitlines while
# the pair's channel charge leaves: narrow necks rising from the VDD diffusion
# through one SAE gate, with drain heads on top
set reset_x {0.81 1.32}
foreach x $reset_x {
    pair pdiff [expr {$x - 0.075}] $platch_top [expr {$x + 0.075}] $heads
    pair pdiff [expr {$x - 0.15}] $heads [expr {$x + 0.15}] $heads_top
    pair pdc [expr {$x - 0.08}] [expr {$heads + 0.07}] [expr {$x + 0.08}] [expr {$heads + 0.23}]
    pair m1 [expr {$x - 0.08}] [expr {$heads + 0.02}] [expr {$x + 0.08}] [expr {$heads + 0.28}]
}
rect poly 0.555 $sae_gate [expr {$pitch - 0.555}] [expr {$sae_gate + 0.26}]
set sae_y [expr {$sae_gate + 0.13}]
gate_contact $centre $sae_y y
rail m2 [expr {$sae_y - 0.10}] [expr {$sae_y + 0.10}]
via1 $centre $sae_y y x
rect m1 1.47 [expr {$sae_y - 0.145}] 1.81 [expr {$sae_y + 0.145}]

# Drain heads to the risers
foreach {head riser} {1.32 1.13} {
    set y [expr {$heads + 0.15}]
    pair m2 [expr {$riser - 0.10}] [expr {$heads + 0.005}] [expr {$head + 0.10}] [expr {$heads + 0.38}]
    pair m1 [expr {$head - 0.21}] [expr {$heads + 0.005}] [expr {$head + 0.105}] [expr {$heads + 0.295}]
    foreach {x1 x2} [list $head $riser [expr {$pitch - $head}] [expr {$pitch - $riser}]] {
        via1 $x1 $y y y
        via2 $x2 $y y y
    }
}

# ==============================================================================
# SR latch
# ==============================================================================
# The set and clear devices, MSETP1 and MSETN1 on set_n, MCLRP1 and MCLRN1 on
# clear_n, are mirror images on the two inner gate lines, so that both inputs
# see the same gates and the same wiring. NAND2 on the left, NAND3 on the
# right. MCLRP3 sits with the Q buffer above, because a fifth gate in the
# PMOS row does not fit the pitch with the set and clear devices mirrored.

set sr_contact [expr {$heads_top + 0.26}]
set sr_p       [expr {$sr_contact + 0.32}]
set sr_p_top   [expr {$sr_p + 0.30}]
set sr_n       [expr {$sr_p_top + 0.80}]
set sr_n_top   [expr {$sr_n + 0.30}]

# set_n and clear_n from the outer edges to the inner gate lines
pair m1 0.73 [expr {$heads + 0.02}] 0.89 [expr {$sr_contact + 0.08}]
pair m1 0.73 [expr {$sr_contact - 0.08}] 1.465 [expr {$sr_contact + 0.08}]
foreach x {1.385 1.895} {
    gate_contact $x $sr_contact x
}
pair poly 1.32 [expr {$sr_contact - 0.15}] 1.45 [expr {$sr_n_top + 0.18}]

# PMOS row: VDD, MSETP2 (W 0.15 on a neck), state, MSETP1, VDD, MCLRP1,
# state_n, MCLRP2 (W 0.15 on a neck), VDD. MSETP1 and MCLRP1 are 0.3 wide,
# since the rise of state is the slowest step to Q at ss, and the keepers
# 0.15, since they only hold. Each neck is 0.07 clear of its gate on both
# sides, so the heads stand 0.14 from the gate, not 0.11.
rect nwell -0.20 [expr {$heads_top + 0.31}] [expr {$pitch + 0.20}] [expr {$sr_p_top + 0.31}]
rect pdiff 0.98 $sr_p 2.30 $sr_p_top
pair pdiff 0.41 $sr_p 0.71 $sr_p_top
pair pdiff 0.71 $sr_p 0.98 [expr {$sr_p + 0.15}]
pair poly 0.78 [expr {$sr_p - 0.18}] 0.91 [expr {$sr_p_top + 0.23}]
foreach x {0.56 1.13 1.64} {
    foreach px [lsort -unique [list $x [expr {$pitch - $x}]]] {
        strip_contact pdc $px [expr {$sr_p + 0.07}] [expr {$sr_p + 0.23}]
    }
}

# VDD contacts to the Metal3 straps that drop to the rail over the PMOS latch
rect m2 0.455 [expr {$sr_p + 0.05}] [expr {$pitch - 0.455}] [expr {$sr_p + 0.25}]
foreach x {0.56 1.64 2.72} {
    via1 $x [expr {$sr_p + 0.15}] y x
    rect m1 [expr {$x - 0.16}] [expr {$sr_p + 0.005}] [expr {$x + 0.16}] [expr {$sr_p + 0.295}]
}
foreach x {0.56 2.72} {
    via2 $x [expr {$sr_p + 0.15}] x y
    via2 $x $sense_low x y
    rect m3 [expr {$x - 0.10}] [expr {$sense_low - 0.145}] [expr {$x + 0.10}] [expr {$sr_p + 0.295}]
}

# Poly steps between the rows: MSETN2's and MCLRN2's gates stand inward of
# their PMOS partners
set step [expr {$sr_p_top + 0.10}]
rect poly 0.78 $step 1.14 [expr {$step + 0.13}]
rect poly 1.01 $step 1.14 [expr {$sr_n_top + 1.14}]
rect poly 2.14 $step 2.50 [expr {$step + 0.13}]
rect poly 2.14 $step 2.27 [expr {$sr_n_top + 0.66}]

# state and state_n from the PMOS row to the NMOS row
rect m1 1.05 [expr {$sr_p + 0.25}] 1.21 [expr {$step + 0.30}]
rect m1 0.74 [expr {$step + 0.14}] 1.21 [expr {$step + 0.30}]
rect m1 0.74 [expr {$step + 0.14}] 0.90 [expr {$sr_n + 0.10}]
rect m1 2.07 [expr {$sr_p + 0.25}] 2.23 [expr {$step + 0.30}]
rect m1 2.07 [expr {$step + 0.14}] 2.85 [expr {$step + 0.30}]
rect m1 2.69 [expr {$step + 0.14}] 2.85 [expr {$sr_n + 0.10}]

# NMOS row W 0.3: state, MSETN2, set_mid, MSETN1, VSS, MCLRN1, clear_mid1,
# MCLRN2, clear_mid2, MCLRN3, state_n. The feet on set_n and clear_n are
# equal, because unequal loads on the two shifted the offset by 9 mV.
rect ndiff 0.67 $sr_n 2.92 $sr_n_top
rect poly 2.45 [expr {$sr_n - 0.18}] 2.58 [expr {$sr_n_top + 1.15}]
foreach x {0.82 1.64 2.77} {
    strip_contact ndc $x [expr {$sr_n + 0.07}] [expr {$sr_n + 0.23}]
}

# VSS of the NMOS row on a rail over it, joined to the edge tracks
set above_n $sr_n_top
rect m2 -0.10 [expr {$sr_n + 0.03}] [expr {$pitch + 0.10}] [expr {$sr_n + 0.27}]
via1 $centre [expr {$sr_n + 0.15}] y x
rect m1 1.48 [expr {$sr_n + 0.005}] 1.80 [expr {$sr_n + 0.295}]
foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
    via2 $x [expr {$sr_n + 0.15}] x y
}

# Cross-coupling above the NMOS row: state on Metal1 to MCLRN2's gate line,
# state_n on Metal2 to MSETN2's gate line
gate_contact 2.10 [expr {$above_n + 0.51}] y
rect m1 0.74 [expr {$sr_n + 0.25}] 0.90 [expr {$above_n + 0.59}]
rect m1 0.74 [expr {$above_n + 0.43}] 2.18 [expr {$above_n + 0.59}]
set cross_n [expr {$above_n + 0.99}]
gate_contact 1.18 $cross_n y
via1 1.18 $cross_n y x
rect m1 2.69 [expr {$sr_n + 0.25}] 2.85 $cross_n
via1 2.77 $cross_n y x
rect m2 1.035 [expr {$cross_n - 0.10}] 2.915 [expr {$cross_n + 0.10}]

# RST_N rail, MCLRN3's gate to it
set rst_y [expr {$above_n + 1.55}]
rail m2 [expr {$rst_y - 0.10}] [expr {$rst_y + 0.10}]
gate_contact 2.40 [expr {$above_n + 1.00}] y
rect m1 2.32 [expr {$above_n + 1.00}] 2.48 $rst_y
via1 2.40 $rst_y y x

# ==============================================================================
# Q buffer and data inverter
# ==============================================================================
# MOUTP with MCLRP3 (W 0.15 on a neck) in a second VDD_SENSE well, MOUTN
# with MNINV, then MPINV in the VDD_WRITE well at the top edge.

set q_p     [expr {$rst_y + 0.35}]
set q_p_top [expr {$q_p + 0.60}]
set sense_rail [expr {$q_p + 0.94}]
set q_tap   [expr {$q_p + 0.94}]
set q_n     [expr {$q_tap + 0.15 + 0.24 + 0.31}]
set q_n_top [expr {$q_n + 0.30}]
set d_tap   [expr {$q_n_top + 0.50}]
set write_tap [expr {$d_tap + 0.78}]
set d_p     [expr {$write_tap + 0.50}]
set d_p_top [expr {$d_p + 0.60}]
set d_gate  [expr {$d_p_top + 0.36}]
set height  [expr {$d_gate + 0.40}]

# Gate lines: MOUTP and MOUTN on state_n, MCLRP3 on RST_N
rect poly 1.32 [expr {$rst_y - 0.15}] 1.45 [expr {$q_n_top + 0.18}]
rect poly 1.90 [expr {$rst_y - 0.15}] 2.03 [expr {$q_p + 0.33}]
gate_contact 1.385 $rst_y y
rect m1 1.305 $cross_n 1.465 $rst_y
rect m1 1.075 [expr {$cross_n - 0.145}] 1.465 [expr {$cross_n + 0.145}]
gate_contact 1.965 $rst_y y
via1 1.965 $rst_y y x
rect m1 1.795 [expr {$rst_y - 0.145}] 2.115 [expr {$rst_y + 0.145}]

# MOUTP W 0.6, twice MOUTN for even edges into 10 fF, and MCLRP3 W 0.15, as
# RST_N is held long, sharing VDD_SENSE
rect nwell -0.20 [expr {$q_p - 0.31}] [expr {$pitch + 0.20}] [expr {$q_tap + 0.15 + 0.24}]
rect pdiff 0.98 $q_p 1.83 $q_p_top
rect pdiff 1.83 $q_p 2.10 [expr {$q_p + 0.15}]
rect pdiff 2.10 $q_p 2.40 [expr {$q_p + 0.30}]
strip_contact pdc 1.13 [expr {$q_p + 0.07}] [expr {$q_p_top - 0.07}]
strip_contact pdc $centre [expr {$q_p + 0.07}] [expr {$q_p_top - 0.07}]
strip_contact pdc 2.25 [expr {$q_p + 0.07}] [expr {$q_p + 0.23}]

# MCLRP3's drain to state_n on Metal3
rect m2 2.05 [expr {$q_p - 0.03}] 2.45 [expr {$q_p + 0.33}]
via1 2.25 [expr {$q_p + 0.15}] y y
rect m1 2.09 [expr {$q_p + 0.005}] 2.41 [expr {$q_p + 0.295}]
via2 2.25 [expr {$q_p + 0.15}] y y
rect m3 2.15 [expr {$cross_n - 0.145}] 2.35 [expr {$q_p + 0.295}]
via2 2.25 $cross_n x y

# Second VDD_SENSE rail over the well tie, joined by the straps to the first
rect nsd 2.00 [expr {$q_tap - 0.15}] 2.98 [expr {$q_tap + 0.15}]
rect m1 2.00 [expr {$q_tap - 0.105}] 2.98 [expr {$q_tap + 0.105}]
rect nsc 2.10 [expr {$q_tap - 0.08}] 2.88 [expr {$q_tap + 0.08}]
rail m2 [expr {$sense_rail - 0.19}] [expr {$sense_rail + 0.19}]
rect m1 1.56 [expr {$q_p + 0.30}] 1.72 $sense_rail
via1 $centre $sense_rail y x
via1 2.50 $q_tap y x
foreach x {0.56 2.72} {
    rect m3 [expr {$x - 0.10}] [expr {$sr_p + 0.15}] [expr {$x + 0.10}] [expr {$sense_rail + 0.145}]
    via2 $x $sense_rail x y
}

# MOUTN W 0.3, which drives 10 fF well within 1 ns at ss, and MNINV W 0.3,
# half of MPINV, sharing VSS
rect ndiff 0.98 $q_n 2.30 $q_n_top
rect poly 1.83 [expr {$q_n - 0.18}] 1.96 [expr {$d_gate + 0.15}]
foreach x [list 1.13 $centre 2.15] {
    strip_contact ndc $x [expr {$q_n + 0.07}] [expr {$q_n + 0.23}]
}
rect m1 1.05 [expr {$q_p_top - 0.05}] 1.21 [expr {$q_n + 0.10}]

# Q to its Metal3 exit, DB to its Metal4 track across D on Metal3
set q_y [expr {$q_n + 0.15}]
via1 1.13 $q_y y x
rect m2 0.515 [expr {$q_y - 0.10}] 1.23 [expr {$q_y + 0.10}]
via2 0.56 $q_y x y
rect m3 0.46 [expr {$q_y - 0.145}] 0.66 $height
rect m2 1.95 [expr {$q_y - 0.18}] 2.35 [expr {$q_y + 0.18}]
via1 2.15 $q_y y y
via2 2.15 $q_y y x
rect m3 1.285 [expr {$q_y - 0.10}] 2.295 [expr {$q_y + 0.10}]
via3 $db_x $q_y x y

# VSS tie left of the data gate line, which must not cross it
rect psd 0.15 [expr {$d_tap - 0.15}] 1.69 [expr {$d_tap + 0.15}]
rect m1 0.10 [expr {$d_tap - 0.105}] 1.72 [expr {$d_tap + 0.105}]
rect psc 0.30 [expr {$d_tap - 0.08}] 1.54 [expr {$d_tap + 0.08}]
rect m2 -0.10 [expr {$d_tap - 0.12}] [expr {$pitch + 0.10}] [expr {$d_tap + 0.12}]
foreach x {0.60 1.20} {
    via1 $x $d_tap y x
}
foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
    via2 $x $d_tap x y
}
rect m1 1.56 [expr {$q_n + 0.25}] 1.72 $d_tap
rect m1 2.07 [expr {$q_n + 0.25}] 2.23 [expr {$d_p + 0.10}]

# MPINV W 0.6 in the VDD_WRITE well, its tie and rail below it; the data
# inverter drives one pull-down gate and settles long before WEN_COL
rect nwell -0.20 [expr {$d_tap + 0.39}] [expr {$pitch + 0.20}] [expr {$d_p_top + 0.31}]
rect nsd 0.30 [expr {$write_tap - 0.15}] 1.60 [expr {$write_tap + 0.15}]
rect m1 0.30 [expr {$write_tap - 0.105}] 1.72 [expr {$write_tap + 0.105}]
rect nsc 0.40 [expr {$write_tap - 0.08}] 1.46 [expr {$write_tap + 0.08}]
rail m2 [expr {$write_tap - 0.19}] [expr {$write_tap + 0.19}]
foreach x {0.60 1.20} {
    via1 $x $write_tap y x
}
rect pdiff 1.49 $d_p 2.30 $d_p_top
strip_contact pdc $centre [expr {$d_p + 0.07}] [expr {$d_p_top - 0.07}]
strip_contact pdc 2.15 [expr {$d_p + 0.07}] [expr {$d_p_top - 0.07}]
rect m1 1.56 $write_tap 1.72 [expr {$d_p + 0.10}]

# D from its Metal4 track to the inverter's gate
gate_contact $d_x $d_gate x
via1 $d_x $d_gate x y
rect m1 [expr {$d_x - 0.145}] [expr {$d_gate - 0.17}] [expr {$d_x + 0.145}] [expr {$d_gate + 0.17}]
rect m2 [expr {$d_x - 0.10}] [expr {$d_gate - 0.36}] [expr {$d_x + 0.10}] [expr {$d_gate + 0.36}]
rect m3 [expr {$d_x - 0.10}] [expr {$d_gate - 0.36}] [expr {$d_x + 0.10}] [expr {$d_gate + 0.36}]
via2 $d_x $d_gate y y
via3 $d_x $d_gate y y

# ==============================================================================
# Tracks and ports
# ==============================================================================

foreach x [list $vss_x [expr {$pitch - $vss_x}]] {
    rect m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height
}
set quad_tracks_top [expr {2 * $quad_y - $far_y + 0.145}]
foreach x [list $bl_x $blb_x] {
    rect m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $quad_tracks_top
}
rect m4 [expr {$db_x - 0.10}] 0.79 [expr {$db_x + 0.10}] [expr {$q_y + 0.145}]
rect m4 [expr {$d_x - 0.10}] 0.79 [expr {$d_x + 0.10}] $height

# Every port on metal, in the schematic's order
set top_y [expr {$height - 0.10}]
set ports [list \
    BL        m3 $bl_x                 0.10 \
    BLB       m3 $blb_x                0.10 \
    D         m4 $d_x                  $top_y \
    WEN_COL   m2 0.30                  3.905 \
    SAE       m2 0.30                  4.90 \
    SAE       m2 0.30                  $sae_y \
    RST_N     m2 0.30                  $rst_y \
    Q         m3 0.56                  $top_y \
    VDD_WRITE m2 0.30                  $write_tap \
    VDD_SENSE m2 0.30                  $sense_low \
    VSS       m2 0.30                  0.46]
set index 0
foreach {name layer x y} $ports {
    if {![info exists port_index($name)]} {
        set port_index($name) [incr index]
    }
    box values [fmt [expr {$x - 0.08}]] [fmt [expr {$y - 0.08}]] [fmt [expr {$x + 0.08}]] [fmt [expr {$y + 0.08}]]
    label $name c $layer
    port make $port_index($name)
}

# ==============================================================================
# Checks and output
# ==============================================================================
# Magic's own rules first; the kit's KLayout deck is signoff's.

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts stderr "draw_column.tcl: $why at [lindex $boxes 0]"
    }
    fail "flebit_column has $errors errors in Magic's rules"
}
drc off

if {[catch {gds write $column_gds} message]} {
    fail "cannot write $column_gds: $message"
}

# Row of 16 as the array meets it: odd columns mirrored about their own
# centre line, so that each BL lands on the array's BL of that column
load flebit_periphery -silent
for {set column 0} {$column < $columns} {incr column} {
    box values 0 0 0 0
    if {$column % 2} {
        getcell flebit_column child 0 0 parent [fmt [expr {($column + 1) * $pitch}]] 0 h
    } else {
        getcell flebit_column child 0 0 parent [fmt [expr {$column * $pitch}]] 0
    }
}
if {[catch {gds write $periphery_gds} message]} {
    fail "cannot write $periphery_gds: $message"
}
puts "draw_column.tcl: wrote $column_gds and $periphery_gds"
quit -noprompt
