# ==============================================================================
# clock_split.tcl  Clock buffers placed by hand ahead of the tree builder
# ==============================================================================

# The tree builder ran the phase gates and the registers as two trees with
# different depths, so the gating latches closed 0.4 ns after their gates saw
# CLK rise. CLK is left as synthesised, with the phase gates and the six
# registers clocked every cycle on the port itself, because a register buffer
# made A_R late against WL_EN. The data clock gets two leaf buffers of eight
# registers each, one level less than the tree builder's H-tree, which left
# D_R 0.19 ns late at the slow corner. The tree builder then skips both nets.
set phase_instances {
    u_access_gate_latch u_access_gate_nand u_data_gate_latch u_data_gate_and u_sense_nor
}

set block [ord::get_db_block]
foreach name {CLK data_clock} {
    if {[$block findNet $name] eq "NULL"} {
        error "clock split: net $name is missing"
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Pins are kept as STA objects, because get_pins cannot find a register
# whose name holds escaped brackets (A_R\[3\]$_DFF_PN0_).
proc clock_loads {net} {
    set loads {}
    foreach pin [get_pins -of_objects [get_nets $net] -filter "direction == input"] {
        set inst [[sta::sta_to_db_pin $pin] getInst]
        set box  [$inst getBBox]
        lappend loads [list $pin [$inst getName] \
            [expr {([$box xMin] + [$box xMax]) / 2.0}] [expr {([$box yMin] + [$box yMax]) / 2.0}]]
    }
    return $loads
}

proc split_buffer {net name loads} {
    set micron [[ord::get_db_block] getDbUnitsPerMicron]
    set count [llength $loads]
    if {$count == 0 || $count > 8} {
        error "clock split: $name would drive $count loads"
    }
    set x 0.0
    set y 0.0
    set pins {}
    foreach load $loads {
        lappend pins [lindex $load 0]
        set x [expr {$x + [lindex $load 2]}]
        set y [expr {$y + [lindex $load 3]}]
    }
    set x [expr {$x / $count / $micron}]
    set y [expr {$y / $count / $micron}]
    set buffer [insert_buffer -buffer_cell sg13g2_buf_4 -net $net -load_pins $pins \
        -location [list $x $y] -buffer_name clkbuf_$name -net_name clknet_$name]

    # insert_buffer appends a number to both names, which the flow script
    # looks up afterwards, so they are set back.
    set inst [sta::sta_to_db_inst $buffer]
    set out  [[$inst findITerm X] getNet]
    $inst rename clkbuf_$name
    $out rename clknet_$name
    $out setDoNotTouch 1

    set left [llength [get_pins -of_objects [get_nets clknet_$name] -filter "direction == input"]]
    if {$left != $count} {
        error "clock split: clknet_$name has $left loads, expected $count"
    }
    puts "clock split: clkbuf_$name drives $count loads"
}

# ------------------------------------------------------------------------------
# CLK
# ------------------------------------------------------------------------------

set phase 0
set registers 0
foreach load [clock_loads CLK] {
    if {[lsearch -exact $phase_instances [lindex $load 1]] >= 0} {
        incr phase
    } else {
        incr registers
    }
}
if {$phase != [llength $phase_instances]} {
    error "clock split: expected [llength $phase_instances] phase gates on CLK, found $phase"
}
puts "clock split: CLK drives $phase phase gates and $registers registers directly"
[$block findNet CLK] setDoNotTouch 1

# ------------------------------------------------------------------------------
# Data clock
# ------------------------------------------------------------------------------

set data [lsort -real -index 2 [clock_loads data_clock]]
set half [expr {[llength $data] / 2}]
split_buffer data_clock data_0 [lrange $data 0 [expr {$half - 1}]]
split_buffer data_clock data_1 [lrange $data $half end]
[$block findNet data_clock] setDoNotTouch 1
