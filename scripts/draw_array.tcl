# ==============================================================================
# draw_array.tcl  flebit bitcell array and precharge row in Magic
# ==============================================================================

proc fail {message} {
    puts stderr "draw_array.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Output file
# ------------------------------------------------------------------------------

if {![info exists env(ARRAY_GDS)] || $env(ARRAY_GDS) eq ""} {
    fail "set ARRAY_GDS to the GDS file to write"
}
set gds_file $env(ARRAY_GDS)
if {[file extension $gds_file] ne ".gds"} {
    fail "$gds_file is not a .gds file name"
}
set gds_folder [file dirname $gds_file]
if {![file isdirectory $gds_folder] || ![file writable $gds_folder]} {
    fail "cannot write into $gds_folder"
}
if {[tech name] ne "ihp-sg13g2"} {
    fail "Magic has technology [tech name], not ihp-sg13g2 (start it with the kit's magicrc)"
}

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------

set rows          16
set columns       16

set cell_width    3.28
set cell_height   1.50
set tap_height    1.30
set pre_height    2.80
set cut           0.16
set via           0.20    ;# Magic's via1 and via2 keep 0.005 inside, leaving the 0.19 cut
set pad           0.40

# Metal3 tracks of one column, in its own x
set vss_x         0.0
set bl_x          0.45
set vdd_x         [expr {$cell_width / 2}]
set blb_x         [expr {$cell_width - $bl_x}]

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# Magic rounds an edge that lies off its 0.005 um grid without a word, so such
# an edge is refused here. Float noise (3.28 - 0.91) is rounded away.

proc grid {value} {
    set steps [expr {$value * 200.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "$value um is off the 0.005 um grid"
    }
    return [format %.3f [expr {round($steps) / 200.0}]]
}

proc rect_box {x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
               [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
}

proc square_box {x y size} {
    set half [expr {$size / 2.0}]
    rect_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rect {type x0 y0 x1 y1} {
    rect_box $x0 $y0 $x1 $y1
    paint $type
}

proc square {type x y size} {
    square_box $x $y $size
    paint $type
}

# Via1 on the Metal1 below, a Metal2 pad and Via2 up to Metal3
proc via_stack {x y} {
    global via pad
    square m2 $x $y $pad
    square via1 $x $y $via
    square via2 $x $y $via
}

# A shape and its copy turned by 180 degrees about the centre of the cell
proc turn {x y} {
    global turn_width turn_height
    return [list [expr {$turn_width - $x}] [expr {$turn_height - $y}]]
}

proc turned_rect {type x0 y0 x1 y1} {
    rect $type $x0 $y0 $x1 $y1
    rect $type {*}[turn $x0 $y0] {*}[turn $x1 $y1]
}

proc turned_square {type x y size} {
    square $type $x $y $size
    square $type {*}[turn $x $y] $size
}

proc turned_stack {x y} {
    via_stack $x $y
    via_stack {*}[turn $x $y]
}

proc new_cell {name} {
    cellname create $name
    load $name
}

# ==============================================================================
# Bitcell
# ==============================================================================
# Left half from the cell edge: wordline contact, NMOS column (BL contact at
# y = 0, access gate, Q, pull-down gate, VSS contact at y = H), PMOS column (Q,
# pull-up gate, VDD contact at y = H). The right half is the left turned by 180
# degrees, and contacts on the cell edges are shared with mirrored neighbours.

proc draw_bitcell {} {
    global cell_width cell_height cut via vss_x bl_x vdd_x turn_width turn_height
    set width $cell_width
    set height $cell_height
    set turn_width $width
    set turn_height $height
    new_cell flebit_bitcell

    # Well. Magic writes pSD itself, 0.18 um around p+ diffusion and 0.30 um
    # around PMOS gates, so none is drawn.
    rect nwell 0.91 0.0 [expr {$width - 0.91}] $height

    # NMOS column
    turned_rect ndiff 0.30 -0.15 0.60 0.15
    # access: W 0.15 at minimum size, about 40 uA of read current at ss, -40 C
    turned_rect ndiff 0.30 0.15 0.45 0.42
    # pull-down: W 0.30, twice the access width for read SNM
    turned_rect ndiff 0.30 0.42 0.60 [expr {$height + 0.15}]

    # PMOS column
    turned_rect pdiff 1.22 0.42 1.52 0.72
    # pull-up: W 0.15 at minimum, weak against the access device in a write
    turned_rect pdiff 1.22 0.72 1.37 1.35
    turned_rect pdiff 1.22 1.35 1.52 [expr {$height + 0.15}]

    # Wordline gate: L 0.13 on the access device, contacted on the column edge
    turned_rect poly -0.15 0.22 0.63 0.35
    turned_rect poly -0.15 0.135 0.15 0.435

    # Inverter gate: L 0.13 on the pull-down, 0.18 on the pull-up for write margin
    turned_rect poly 0.12 0.79 0.76 0.92
    turned_rect poly 0.76 0.78 1.06 1.08
    turned_rect poly 1.06 0.79 1.55 0.97

    # Storage node strap to the far gate, bitline pad, supply stubs, wordline riser
    turned_rect m1 0.32 0.49 [expr {$width - 0.78}] 0.65
    turned_rect m1 0.305 -0.16 0.595 0.16
    turned_rect m1 -0.145 [expr {$height - 0.105}] 0.58 [expr {$height + 0.105}]
    turned_rect m1 1.24 [expr {$height - 0.105}] [expr {$vdd_x + 0.145}] [expr {$height + 0.105}]
    turned_rect m1 -0.105 0.155 0.105 0.895

    # Wordline
    rect m2 -0.145 [expr {$height / 2 - 0.10}] [expr {$width + 0.145}] [expr {$height / 2 + 0.10}]

    # Metal3 columns: VSS, BL, VDD, BLB, VSS
    foreach x [list $vss_x $bl_x] {
        turned_rect m3 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] $height
    }
    rect m3 [expr {$vdd_x - 0.10}] 0.0 [expr {$vdd_x + 0.10}] $height

    # Contacts
    turned_square pc 0.0 0.285 $cut
    turned_square pc 0.91 0.93 $cut
    turned_square ndc 0.45 0.0 $cut
    turned_square ndc 0.45 0.57 $cut
    turned_square ndc 0.45 $height $cut
    turned_square pdc 1.37 0.57 $cut
    turned_square pdc 1.37 $height $cut

    # Stacks to Metal3 and the wordline via
    turned_stack $bl_x 0.0
    turned_stack $vss_x $height
    turned_stack $vdd_x $height
    turned_square via1 0.0 [expr {$height / 2}] $via
}

# ==============================================================================
# Tap row
# ==============================================================================
# Substrate ties between the NWell columns and an NWell tie in each column,
# below y = 0. Each half of a substrate tie is shared with the neighbour.

proc draw_tap {} {
    global cell_width tap_height cut via vss_x bl_x vdd_x blb_x
    set width $cell_width
    set bottom [expr {-$tap_height}]
    new_cell flebit_tap

    rect nwell 0.91 $bottom [expr {$width - 0.91}] 0.0

    # Substrate ties. Magic derives pSD from the tie diffusion with a 0.03 um
    # margin, so the diffusion reaches 0.10 um lower than the 0.30 um tie it
    # carries: the half ties at the array's ends then keep pSD at 0.29 um2,
    # above pSD.k's 0.25 um2.
    rect psd 0.0 -0.90 0.57 -0.50
    rect psd [expr {$width - 0.57}] -0.90 $width -0.50
    rect m1 -0.145 -0.755 0.43 -0.545
    rect m1 [expr {$width - 0.43}] -0.755 [expr {$width + 0.145}] -0.545

    # NWell tie
    rect nsd 1.15 -0.80 [expr {$width - 1.15}] -0.50
    rect m1 1.17 -0.755 [expr {$width - 1.17}] -0.545
    rect m1 [expr {$vdd_x - 0.105}] -1.215 [expr {$vdd_x + 0.105}] -0.545

    # Supply rails on Metal2 join the Metal3 columns, which the wells alone would join
    rect m2 -0.145 -0.75 [expr {$width + 0.145}] -0.55
    rect m2 -0.145 -1.17 [expr {$width + 0.145}] -0.97

    foreach x [list $vss_x $bl_x $vdd_x $blb_x [expr {$width - $vss_x}]] {
        rect m3 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] 0.0
    }

    # Contacts and vias
    square psc 0.30 -0.65 $cut
    square psc [expr {$width - 0.30}] -0.65 $cut
    foreach x [list 1.30 $vdd_x [expr {$width - 1.30}]] {
        square nsc $x -0.65 $cut
    }
    foreach x [list $vss_x [expr {$width - $vss_x}]] {
        square via1 $x -0.65 $via
        square via2 $x -0.65 $via
    }
    square via1 $vdd_x -1.07 $via
    square via2 $vdd_x -1.07 $via
}

# ==============================================================================
# Precharge and equalize
# ==============================================================================
# MPBL and MPBLB share one diffusion with VDD in the middle, and MPEQ has its
# own diffusion above.

proc draw_precharge {} {
    global cell_width pre_height cut via bl_x vdd_x blb_x
    set width $cell_width
    new_cell flebit_precharge

    rect nwell -0.31 0.0 [expr {$width + 0.31}] $pre_height

    # MPBL, MPBLB: W 0.60, restore a full written swing within 10 mV in the low clock phase at ss
    rect pdiff 0.30 0.35 [expr {$width - 0.30}] 0.95
    # MPEQ: W 0.30, half width, as it only cancels the split the pull-ups leave
    rect pdiff 0.30 1.22 [expr {$width - 0.30}] 1.52

    # Gates, L 0.13, joined by a bar, PRE_B contact above the equalizer
    foreach {x0 x1} [list 0.94 1.07 [expr {$width - 1.07}] [expr {$width - 0.94}]] {
        rect poly $x0 0.17 $x1 1.15
    }
    rect poly 0.94 1.02 [expr {$width - 0.94}] 1.15
    rect poly [expr {$vdd_x - 0.065}] 1.02 [expr {$vdd_x + 0.065}] 1.70
    rect poly [expr {$vdd_x - 0.15}] 1.70 [expr {$vdd_x + 0.15}] 2.00
    rect m1 [expr {$vdd_x - 0.20}] 1.72 [expr {$vdd_x + 0.20}] 1.98
    rect m2 0.0 1.75 $width 1.95

    # Bitline drains of both devices, joined on Metal1
    foreach x [list $bl_x $blb_x] {
        rect m1 [expr {$x - 0.11}] 0.52 [expr {$x + 0.11}] 1.50
        rect m3 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] 1.25
    }

    # Shared VDD source
    rect m1 [expr {$vdd_x - 0.15}] 0.48 [expr {$vdd_x + 0.15}] 0.82

    # NWell tie along the top
    rect nsd 0.24 2.25 [expr {$width - 0.24}] 2.55
    rect m1 1.17 2.295 [expr {$width - 1.17}] 2.505
    rect m3 [expr {$vdd_x - 0.10}] 0.0 [expr {$vdd_x + 0.10}] 2.65

    # Contacts and vias
    square pc $vdd_x 1.85 $cut
    square via1 $vdd_x 1.85 $via
    foreach x [list $bl_x $blb_x] {
        square pdc $x 0.65 $cut
        square pdc $x 1.37 $cut
        via_stack $x 1.0
    }
    square pdc $vdd_x 0.65 $cut
    via_stack $vdd_x 0.65
    foreach x [list 1.30 $vdd_x [expr {$width - 1.30}]] {
        square nsc $x 2.40 $cut
    }
    via_stack $vdd_x 2.40
}

# ==============================================================================
# Array
# ==============================================================================

# Odd columns are mirrored in x, and flip mirrors the cell in y
proc place {cell column y {flip 0}} {
    global cell_width
    set mirror [expr {$column % 2 == 1}]
    set x [expr {($mirror ? $column + 1 : $column) * $cell_width}]
    if {$mirror && $flip} {
        set orientation 180
    } elseif {$mirror} {
        set orientation h
    } elseif {$flip} {
        set orientation v
    } else {
        set orientation 0
    }
    getcell $cell child 0 0 parent [grid $x] [grid $y] $orientation
}

# Pin and text on one metal of the top cell
proc port_label {name type x y} {
    square_box $x $y 0.18
    label $name c $type
    port make
}

proc bitline_x {column offset} {
    global cell_width
    if {$column % 2} {
        return [expr {($column + 1) * $cell_width - $offset}]
    }
    return [expr {$column * $cell_width + $offset}]
}

proc draw_array {} {
    global rows columns cell_height tap_height vss_x bl_x vdd_x blb_x
    new_cell flebit_array
    set array_top [expr {$rows * $cell_height}]
    set pre_bottom [expr {$array_top + $tap_height}]

    for {set column 0} {$column < $columns} {incr column} {
        place flebit_tap $column 0.0
        place flebit_tap $column $array_top 1
        place flebit_precharge $column $pre_bottom
        for {set row 0} {$row < $rows} {incr row} {
            if {$row % 2} {
                place flebit_bitcell $column [expr {($row + 1) * $cell_height}] 1
            } else {
                place flebit_bitcell $column [expr {$row * $cell_height}]
            }
        }
    }

    # Bitlines and supplies on Metal3 in the precharge row, wordlines and PRE_B
    # on Metal2. The top cell has no paint of its own, and Magic keeps the
    # layer of such a label only where its box has an area, so every pin is a
    # 0.18 um square.
    for {set column 0} {$column < $columns} {incr column} {
        port_label BL$column m3 [bitline_x $column $bl_x] [expr {$pre_bottom + 0.30}]
        port_label BLB$column m3 [bitline_x $column $blb_x] [expr {$pre_bottom + 0.30}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        port_label WL$row m2 0.30 [expr {$row * $cell_height + $cell_height / 2}]
    }
    port_label PRE_B m2 0.30 [expr {$pre_bottom + 1.85}]
    port_label VDD m3 $vdd_x [expr {$pre_bottom + 2.40}]
    port_label VSS m3 $vss_x -0.30
}

# ==============================================================================
# Run
# ==============================================================================

drc off

if {[catch {
    draw_bitcell
    draw_tap
    draw_precharge
    draw_array
    file delete -force $gds_file
    gds write $gds_file
} message]} {
    fail $message
}
if {![file exists $gds_file] || [file size $gds_file] == 0} {
    fail "Magic wrote no $gds_file"
}

# A contact area too small for its cut is written without the cut and noted
# only as feedback, so any feedback fails the drawing.
if {[feedback count] > 0} {
    feedback find 1
    fail "[feedback count] problems in the GDS output, the first: [feedback why]"
}
quit -noprompt
